.subckt column BL D Q PRE_N QLE WDEN DCAP ISO VDDP VDD VSS
XPRE BL PRE_N VDD prech
XSEN BL QLE ISO Q VDDP VDD VSS sense
XWD BL D DCAP WDEN ISO VDDP VDD VSS wdrv
* estimated BL wire, Metal2 over 16 cells and into the periphery (50 um)
XCBL BL VSS cparasitic C=10f
.ends
