# Sequencer synthesis: rtl/seq.sv -> sg13g2_stdcell gates -> SPICE subckt `seq` (ports ..., VDD, VSS).
# Run by `make seq` as `yosys -c flow/synth.tcl` with TMPDIR=/tmp. Environment: LIB = the kit's typical
# Liberty; STUB = build/seq/cells_stub.v, blackbox modules written from the kit's SPICE .subckt lines, so
# that write_spice gives every instance's pins in the SPICE file's order, supplies included.
set lib $::env(LIB)
yosys read_liberty -lib $lib
yosys read_slang rtl/seq.sv --top seq
yosys hierarchy -check -top seq
yosys synth -top seq -flatten
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys tee -o build/seq/stat.txt stat -liberty $lib
# swap the Liberty views for the SPICE-ordered stubs, then tie every cell's VDD and VSS to the top's
yosys delete =A:blackbox
yosys read_verilog -lib -overwrite $::env(STUB)
yosys add -input VDD 1 seq
yosys add -input VSS 1 seq
yosys tee -q -o build/seq/cells.txt select -list seq/c:*
set f [open build/seq/cells.txt]
foreach c [split [read $f] "\n"] {
  if {$c eq ""} continue
  set c [lindex [split $c /] end]
  yosys connect -port $c VDD VDD
  yosys connect -port $c VSS VSS
}
close $f
yosys setattr -mod -unset top seq
yosys check -assert
yosys write_verilog -noattr build/seq/seq.v
yosys write_spice -neg VSS -pos VDD build/seq/seq.spice

# estimated wire loads on the internal nets, about 5 um each inside the block
set f [open build/seq/seq.spice]
set text [read $f]
close $f
set ports {}
set nets {}
foreach line [split $text "\n"] {
  if {[string match -nocase ".subckt seq *" $line]} { set ports [lrange $line 2 end] }
  if {[string match "X*" $line]} {
    foreach n [lrange $line 1 end-3] {
      if {[lsearch -exact $ports $n] < 0 && [lsearch -exact $nets $n] < 0} { lappend nets $n }
    }
  }
}
set loads ""
foreach n $nets { append loads "XCW_$n $n VSS cparasitic C=1f\n" }
regsub -nocase {\n\.ENDS seq} $text "\n$loads.ENDS seq" text
set f [open build/seq/seq.spice w]
puts -nonewline $f $text
close $f
