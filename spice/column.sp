* column: one bitline's periphery (precharge, single-ended sense with output latch, write driver)
* and the bitline's estimated wire load. The 16 cells on BL are in the array, not here.
* Ports: BL (to the 16 cells) D (write data in) Q (read data out) PRE_N (low = precharge)
*   QLE (high = Q latch transparent) WDEN (high = drive BL to D) DCAP (D latch: transparent while
*   low, holds while high; D sampled at DCAP rising) ISO (high = isolation: Q = 0, driver off)
*   VDDP (switched periphery rail) VDD (always on) VSS.
.subckt column BL D Q PRE_N QLE WDEN DCAP ISO VDDP VDD VSS
XPRE BL PRE_N VDD prech
XSEN BL QLE ISO Q VDDP VDD VSS sense
XWD BL D DCAP WDEN ISO VDDP VDD VSS wdrv
* BL wire: Metal2 over 16 cells (estimated 2.5 um cell height = 40 um) plus ~10 um into the
* periphery, ~0.2 fF/um with neighbours -> 10 fF. The cells' and periphery's junctions are in
* their own netlists.
XCBL BL VSS cparasitic C=10f
.ends
