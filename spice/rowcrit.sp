.subckt rowcrit BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WLIN LIFT VLIFT STBY STBY_N VGA ISO VDDP VDD VSS
XWL WL WLIN LIFT ISO VDDP VDD VSS wldrv
XCTL VS VSB WL LIFT VLIFT STBY STBY_N VGA VDDP VDD VSS rowctl

* CELLS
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
.ends
