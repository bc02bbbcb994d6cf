* WLEN enters next to each gate's output, so every WL stays low while the address settles.
.subckt decoder A0 A1 A2 A3 WLEN WLIN0 WLIN1 WLIN2 WLIN3 WLIN4 WLIN5 WLIN6 WLIN7
+ WLIN8 WLIN9 WLIN10 WLIN11 WLIN12 WLIN13 WLIN14 WLIN15 VDDP VSS
* address complements
XI0 A0 A0N VDDP VSS dec_inv
XI1 A1 A1N VDDP VSS dec_inv
XI2 A2 A2N VDDP VSS dec_inv
XI3 A3 A3N VDDP VSS dec_inv
* predecode group A (A1 A0) and group B (A3 A2), active low
XPA0 A0N A1N PA_N0 VDDP VSS dec_nand2
XPA1 A0 A1N PA_N1 VDDP VSS dec_nand2
XPA2 A0N A1 PA_N2 VDDP VSS dec_nand2
XPA3 A0 A1 PA_N3 VDDP VSS dec_nand2
XPB0 A2N A3N PB_N0 VDDP VSS dec_nand2
XPB1 A2 A3N PB_N1 VDDP VSS dec_nand2
XPB2 A2N A3 PB_N2 VDDP VSS dec_nand2
XPB3 A2 A3 PB_N3 VDDP VSS dec_nand2
* group A enabled by WLEN
XPAI0 PA_N0 PA0 VDDP VSS dec_inv
XPAE0 WLEN PA0 PAE_N0 VDDP VSS dec_nand2
XPAI1 PA_N1 PA1 VDDP VSS dec_inv
XPAE1 WLEN PA1 PAE_N1 VDDP VSS dec_nand2
XPAI2 PA_N2 PA2 VDDP VSS dec_inv
XPAE2 WLEN PA2 PAE_N2 VDDP VSS dec_nand2
XPAI3 PA_N3 PA3 VDDP VSS dec_inv
XPAE3 WLEN PA3 PAE_N3 VDDP VSS dec_nand2
* row NORs
XR0 PB_N0 PAE_N0 WLIN0 VDDP VSS dec_nor2
XR1 PB_N0 PAE_N1 WLIN1 VDDP VSS dec_nor2
XR2 PB_N0 PAE_N2 WLIN2 VDDP VSS dec_nor2
XR3 PB_N0 PAE_N3 WLIN3 VDDP VSS dec_nor2
XR4 PB_N1 PAE_N0 WLIN4 VDDP VSS dec_nor2
XR5 PB_N1 PAE_N1 WLIN5 VDDP VSS dec_nor2
XR6 PB_N1 PAE_N2 WLIN6 VDDP VSS dec_nor2
XR7 PB_N1 PAE_N3 WLIN7 VDDP VSS dec_nor2
XR8 PB_N2 PAE_N0 WLIN8 VDDP VSS dec_nor2
XR9 PB_N2 PAE_N1 WLIN9 VDDP VSS dec_nor2
XR10 PB_N2 PAE_N2 WLIN10 VDDP VSS dec_nor2
XR11 PB_N2 PAE_N3 WLIN11 VDDP VSS dec_nor2
XR12 PB_N3 PAE_N0 WLIN12 VDDP VSS dec_nor2
XR13 PB_N3 PAE_N1 WLIN13 VDDP VSS dec_nor2
XR14 PB_N3 PAE_N2 WLIN14 VDDP VSS dec_nor2
XR15 PB_N3 PAE_N3 WLIN15 VDDP VSS dec_nor2
* estimated wire loads, Metal2 at 0.2 fF/um
* PAE_N runs the array height (45 um), PB_N four rows (12 um), WLEN the four enable NANDs (15 um)
XCPAE0 PAE_N0 VSS cparasitic C=9f
XCPAE1 PAE_N1 VSS cparasitic C=9f
XCPAE2 PAE_N2 VSS cparasitic C=9f
XCPAE3 PAE_N3 VSS cparasitic C=9f
XCPB0 PB_N0 VSS cparasitic C=2.5f
XCPB1 PB_N1 VSS cparasitic C=2.5f
XCPB2 PB_N2 VSS cparasitic C=2.5f
XCPB3 PB_N3 VSS cparasitic C=2.5f
XCWLEN WLEN VSS cparasitic C=3f
.ends
