* decoder: 4-to-16 row decoder on VDDP, enabled by WLEN (R3: rows stay low while WLEN is low,
* whatever the address does, so the address settles with every WL low).
* A0..A3 are true levels from the always-on input latches; complements are made here.
* Stages: address -> dec_inv -> dec_nand2 (2-to-4 predecode, active low) ; group A (A1 A0) is
*   re-inverted and enabled: PAE_N[k] = NAND(WLEN, PA[k]) ; row r = 4j + k:
*   WLIN[r] = NOR(PAE_N[k], PB_N[j]) (high = row selected and enabled) -> wldrv IN.
* WLEN path: dec_nand2 (A input, next to the output) -> dec_nor2 (B input, next to the output).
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
* group A re-inverted and enabled by WLEN (WLEN on input A, next to the output)
XPAI0 PA_N0 PA0 VDDP VSS dec_inv
XPAE0 WLEN PA0 PAE_N0 VDDP VSS dec_nand2
XPAI1 PA_N1 PA1 VDDP VSS dec_inv
XPAE1 WLEN PA1 PAE_N1 VDDP VSS dec_nand2
XPAI2 PA_N2 PA2 VDDP VSS dec_inv
XPAE2 WLEN PA2 PAE_N2 VDDP VSS dec_nand2
XPAI3 PA_N3 PA3 VDDP VSS dec_inv
XPAE3 WLEN PA3 PAE_N3 VDDP VSS dec_nand2
* row NORs (enable on input B, next to the output)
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
* wire loads (estimated, Metal2 ~0.2 fF/um): PAE_N[k] runs the array height to rows k, k+4,
* k+8, k+12 (~45 um -> 9 fF); PB_N[j] spans its four adjacent rows (~12 um -> 2.5 fF); WLEN
* reaches the four enable NANDs (~15 um -> 3 fF).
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
