.subckt column BL D Q PRE_N QLE WDEN DCAP ISO VDDP VDD VSS
XPRE BL PRE_N VDD prech
XSEN BL QLE ISO Q VDDP VDD VSS sense
XWD BL D DCAP WDEN ISO VDDP VDD VSS wdrv
* BL wiring is in the drawn cells' extracted netlists
.ends
