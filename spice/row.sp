* row: one word of 16 five-transistor cells with its driver-source controller (rowctl).
* Ports: BL0..15 (bitlines) WL (from the row's wldrv) LIFT (global write-lift phase) VLIFT (shared
*   lift rail) STBY STBY_N (standby, from stbyctl) VDDP (switched rail) VDD (always on) VSS.
* VS carries the sixteen cells' INV1 sources (N11), VSB their INV2 sources (N12): split for the
* write lift (R1), joined by rowctl in standby so that one clamp holds both (R6).
.subckt row BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL LIFT VLIFT STBY STBY_N VGA VDDP VDD VSS
XCTL VS VSB WL LIFT VLIFT STBY STBY_N VGA VDDP VDD VSS rowctl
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
* estimated wire loads: WL in poly strapped with Metal1 across 16 cells (about 1.6 um wide each,
* 26 um, 0.2 fF/um plus the access gates' overlap in the cells' own netlists) -> 5 fF; VS and VSB
* in Metal1 along the row to rowctl (30 um) -> 6 fF each.
XCWL WL VSS cparasitic C=5f
XCVS VS VSS cparasitic C=6f
XCVSB VSB VSS cparasitic C=6f
.ends
