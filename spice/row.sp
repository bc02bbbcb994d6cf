.subckt row BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL LIFT VLIFT STBY STBY_N VGA VDDP VDD VSS
XCTL VS VSB WL LIFT VLIFT STBY STBY_N VGA VDDP VDD VSS rowctl

* CELLS
* VS carries the N11 sources (lifted in a write), VSB the N12 sources (grounded in a write)
XC0 BL0 WL VS VSB VDD VSS bitcell
XC1 BL1 WL VS VSB VDD VSS bitcell
XC2 BL2 WL VS VSB VDD VSS bitcell
XC3 BL3 WL VS VSB VDD VSS bitcell
XC4 BL4 WL VS VSB VDD VSS bitcell
XC5 BL5 WL VS VSB VDD VSS bitcell
XC6 BL6 WL VS VSB VDD VSS bitcell
XC7 BL7 WL VS VSB VDD VSS bitcell
XC8 BL8 WL VS VSB VDD VSS bitcell
XC9 BL9 WL VS VSB VDD VSS bitcell
XC10 BL10 WL VS VSB VDD VSS bitcell
XC11 BL11 WL VS VSB VDD VSS bitcell
XC12 BL12 WL VS VSB VDD VSS bitcell
XC13 BL13 WL VS VSB VDD VSS bitcell
XC14 BL14 WL VS VSB VDD VSS bitcell
XC15 BL15 WL VS VSB VDD VSS bitcell

* WL, VS and VSB wiring is in the drawn cells' extracted netlists (about 2.6 fF more in the drawn row)
.ends
