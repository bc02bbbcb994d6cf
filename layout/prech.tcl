# prech: one PMOS from VDD to BL
load prech -force
box 0 0 0 0
magic::gencell sg13g2::sg13_lv_pmos mp1 w 0.5 l 0.13 nf 1 guard 1
select cell mp1
writeall force
quit -noprompt
