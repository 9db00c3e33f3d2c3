* ==========================================================================
* dorms_sq.spice  stacked-gate PMOS squarer with zero-input replica
* ==========================================================================
.subckt dorms_sq SQIN ISA V1 MID REP SQR IBIAS VDDA VSS

* main squarer
XM2   SQIN SQIN  VDDA VDDA sg13_hv_pmos w=60u  l=1u   ng=6   ; 60 um2 for the pedestal match, Vov near 0.35 V at 141 uA
XM1   ISA  V1    SQIN SQIN sg13_hv_pmos w=60u  l=1u   ng=6   ; matches M2, own well so body bias equals M4
XM3   ISA  SQIN  VDDA VDDA sg13_hv_pmos w=60u  l=1u   ng=6   ; copy of M2 into ISA, no cascode so its drain is the quiet ISA

* bias pair, sets VDDA - V1 to 2 VSG(Ib)
XM6   MID  MID   VDDA VDDA sg13_hv_pmos w=60u  l=1u   ng=6   ; matches M2, Ib copy point for the servo tail
XM4   V1   V1    MID  MID  sg13_hv_pmos w=60u  l=1u   ng=6   ; matches M1, Ib sunk at V1 by the array

* replica at zero input, carries the pedestal 2 Ib
XM2R  SQR  G2R   VDDA VDDA sg13_hv_pmos w=60u  l=1u   ng=6
XM1R  REP  V1R   SQR  SQR  sg13_hv_pmos w=60u  l=1u   ng=6
XM3R  REP  G2R   VDDA VDDA sg13_hv_pmos w=60u  l=1u   ng=6   ; drains at REP, which sits at the ISA level, so M3's Early error cancels

* low-level correction
* Both replica gates sit about 2 mV beyond their main counterparts. The extra
* pedestal grows as Vov falls and cancels the moderate-inversion excess of the
* law at 20 and 40 mV. The two halves shift SQR by equal and opposite amounts,
* so SQR stays at the zero-input level of SQIN.
XRC   V1   V1R   VSS       rppd         w=1u   l=5u        ; about 1.6 kohm
XRC2  SQR  G2R   VSS       rppd         w=1u   l=5u        ; as XRC
XNC1  NCP  IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u        ; bias unit, 5 uA
XPC1  NCP  NCP   VDDA VDDA sg13_hv_pmos w=8u   l=2u
XPC2  V1   NCP   VDDA VDDA sg13_hv_pmos w=2u   l=2u        ; 1.25 uA into V1
XNC2  V1R  IBIAS VSS  VSS  sg13_hv_nmos w=1.25u l=2u       ; 1.25 uA out of V1R, so the bias pair sees none
XPC3  SQR  NCP   VDDA VDDA sg13_hv_pmos w=2u   l=2u        ; 1.25 uA into SQR
XNC3  G2R  IBIAS VSS  VSS  sg13_hv_nmos w=1.25u l=2u       ; 1.25 uA out of G2R, so the replica sees none

* end dummies of the drawn rows, every terminal on its supply
XDUM1 VDDA  VDDA  VDDA VDDA sg13_hv_pmos w=10u  l=1u         ; west end, M2 M3 M6 row
XDUM2 VDDA  VDDA  VDDA VDDA sg13_hv_pmos w=10u  l=1u         ; east end, M2 M3 M6 row
XDUM3 VDDA  VDDA  VDDA VDDA sg13_hv_pmos w=10u  l=1u         ; west end, M1 M4 row
XDUM4 VDDA  VDDA  VDDA VDDA sg13_hv_pmos w=10u  l=1u         ; east end, M1 M4 row
XDUM5 VDDA  VDDA  VDDA VDDA sg13_hv_pmos w=2u   l=2u         ; west end, correction PMOS row
XDUM6 VDDA  VDDA  VDDA VDDA sg13_hv_pmos w=2u   l=2u         ; east end, correction PMOS row
XDUM7 VSS   VSS   VSS  VSS  sg13_hv_nmos w=1.25u l=2u        ; west end, correction NMOS row
XDUM8 VSS   VSS   VSS  VSS  sg13_hv_nmos w=1.25u l=2u        ; east end, correction NMOS row
.ends dorms_sq
