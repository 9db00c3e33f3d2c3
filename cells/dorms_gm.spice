* ==========================================================================
* dorms_gm.spice  degenerated input transconductor, bipolar output
* ==========================================================================
.subckt dorms_gm INP INN SQIN IBIAS VDDA VSS

* master bias diode
XMB1  IBIAS IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u         ; bias unit, 5 uA
XMB2  IBIAS IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u         ; bias unit, 5 uA

* tails
XMTA  SA    IBIAS VSS  VSS  sg13_hv_nmos w=500u l=2u ng=100  ; 100 unit fingers, 500 uA, Vdsat near 0.2 V for CM 1.35 V
XMTB  SB    IBIAS VSS  VSS  sg13_hv_nmos w=500u l=2u ng=100  ; as XMTA

* input pair and degeneration
XM1A  DA    INP   SA   VSS  sg13_hv_nmos w=60u  l=0.5u ng=6  ; gm near 3.7 mS, so gm*Rdeg near 4.4 and corners partly cancel
XM1B  DB    INN   SB   VSS  sg13_hv_nmos w=60u  l=0.5u ng=6  ; as XM1A
XRD1  SA    RM1   VSS       rppd         w=2u   l=5.8u       ; Rdeg 1.18 kohm, 3 units in series, 2 strings
XRD2  RM1   RM2   VSS       rppd         w=2u   l=5.8u
XRD3  RM2   SB    VSS       rppd         w=2u   l=5.8u
XRD4  SA    RM3   VSS       rppd         w=2u   l=5.8u
XRD5  RM3   RM4   VSS       rppd         w=2u   l=5.8u
XRD6  RM4   SB    VSS       rppd         w=2u   l=5.8u

* zero across Rdeg, two halves with swapped plates so each source sees the same bottom-plate load
XCZ1  SA    SB          cap_cmim     w=5u   l=5u     ; 38 fF, lifts the fast corner at 100 MHz by 0.4 points
XCZ2  SB    SA          cap_cmim     w=5u   l=5u     ; 38 fF

* load bleeds
* Each bleed takes 300 uA of the 500 uA tail before the load, so the loads and copies carry 200 uA
* and the devices on SQIN shrink with them. The signal current still flows in the diodes alone.
XMBD  VBL   VBL   VDDA VDDA sg13_hv_pmos w=4u   l=2u         ; 10 uA from two bias units
XMBA  DA    VBL   VDDA VDDA sg13_hv_pmos w=120u l=2u ng=12 ; 30 units, 300 uA
XMBB  DB    VBL   VDDA VDDA sg13_hv_pmos w=120u l=2u ng=12 ; as XMBA
XMBN1 VBL   IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u         ; bias unit, 5 uA
XMBN2 VBL   IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u         ; bias unit, 5 uA

* cascoded PMOS diode loads
XMLA  YA    DA    VDDA VDDA sg13_hv_pmos w=120u l=0.4u ng=12 ; 200 uA, short so the DA pole stays high
XMLCA DA    VCP   YA   YA   sg13_hv_pmos w=80u  l=0.4u ng=8  ; same density as the copies' cascodes
XMLB  YB    DB    VDDA VDDA sg13_hv_pmos w=120u l=0.4u ng=12 ; as XMLA
XMLCB DB    VCP   YB   YB   sg13_hv_pmos w=80u  l=0.4u ng=8  ; as XMLCA

* side A copy, sources into SQIN
XMCA  YCA   DA    VDDA VDDA sg13_hv_pmos w=120u l=0.4u ng=12 ; 1:1 with XMLA
XMCCA SQIN  VCP   YCA  YCA  sg13_hv_pmos w=80u  l=0.4u ng=8  ; narrow for SQIN, 300 uA peak at 200 mV within the fast-corner headroom

* side B copy into the cascoded NMOS diode
XMCB  YCB   DB    VDDA VDDA sg13_hv_pmos w=120u l=0.4u ng=12 ; 1:1 with XMLB
XMCCB PB    VCP   YCB  YCB  sg13_hv_pmos w=80u  l=0.4u ng=8  ; 1:1 with XMLCB
XMCXB NB    VLP   PB   PB   sg13_hv_pmos w=120u l=0.5u ng=12 ; holds PB at the SQIN level, so both copies see one drain voltage
XMNDC NB    VCN   ZB   VSS  sg13_hv_nmos w=40u  l=1u   ng=4  ; matches XMNCC
XMND  ZB    NB    VSS  VSS  sg13_hv_nmos w=40u  l=1u   ng=4  ; density of the first cut at 200 uA

* NMOS copy, sinks from SQIN
XMNCX SQIN  VHN   QC   VSS  sg13_hv_nmos w=20u  l=0.5u ng=2  ; holds QC at the NB level, narrow for SQIN
XMNCC QC    VCN   ZC   VSS  sg13_hv_nmos w=40u  l=1u   ng=4  ; matches XMNDC
XMNC  ZC    NB    VSS  VSS  sg13_hv_nmos w=40u  l=1u   ng=4  ; 1:1 with XMND

* cascode bias
XMBP1 VCP   IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u         ; bias unit, 5 uA
XMBP2 VCP   IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u         ; bias unit, 5 uA
XMPB  VCP   VCP   VDDA VDDA sg13_hv_pmos w=6u   l=2u         ; sets the PMOS mirrors' VSD near Vdsat plus 0.07 V
XMPN  VCN   VCP   VDDA VDDA sg13_hv_pmos w=6u   l=2u         ; copy of XMPB, 10 uA into XMNB
XMNB  VCN   VCN   VSS  VSS  sg13_hv_nmos w=1.5u l=5u         ; sets the NMOS mirrors' VDS near Vdsat plus 0.1 V

* drain-level bias
XMBL1 VLP   IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u         ; bias unit, 5 uA
XMBL2 VLP   IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u         ; bias unit, 5 uA
XMPL1 PL    PL    VDDA VDDA sg13_hv_pmos w=6u   l=1u         ; VSG of the squarer's M2 at 10 uA, the level of SQIN
XMPL2 VLP   VLP   PL   PL   sg13_hv_pmos w=6u   l=0.5u       ; density of XMCXB
XMPH  VHN   VCP   VDDA VDDA sg13_hv_pmos w=6u   l=2u         ; copy of XMPB, 10 uA into the stack below
XMNH2 VHN   VHN   QH   VSS  sg13_hv_nmos w=1u   l=0.5u       ; density of XMNCX
XMNH1 QH    QH    VSS  VSS  sg13_hv_nmos w=2u   l=1u         ; density of XMND, the level of NB

* wire-load estimates
CW1   SQIN  VSS   12f                                        ; short wire to the squarer
CW2   DA    VSS   20f
CW3   DB    VSS   20f
CW4   NB    VSS   20f
CW5   SA    VSS   20f
CW6   SB    VSS   20f
.ends dorms_gm
