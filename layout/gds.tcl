load $env(CELL)
gds write $env(CELL).gds
quit -noprompt
