* ==========================================================================
* dorms_servo.spice  offset servo, gm-C integrator into SQIN
* ==========================================================================
.subckt dorms_servo SQIN REF OUT MID IBIAS VDDA VSS

* tail from a copy of Ib
* The squarer's conductance at SQIN follows Ib, so the tail does too. The loop gain then stays
* within a small range from zero input to 200 mV instead of following 1/g(SQIN).
XMI   TD    MID   VDDA VDDA sg13_hv_pmos w=5u   l=1u         ; Ib/12, density of the bias pair's M6
XMTD  TD    TD    VSS  VSS  sg13_hv_nmos w=4u   l=8u         ; tail diode
XMT   TS    TD    VSS  VSS  sg13_hv_nmos w=4u   l=8u         ; tail, 1:1 with XMTD

* sense resistor
* Fed through about 210 kohm, the input pair's gate capacitance stays off SQIN at the IF. The
* resistor's body is held at BOOT, which follows SQIN, so its own capacitance is bootstrapped.
XRS1  SQIN  RS1   BOOT      rppd         w=0.5u l=100u       ; 4 segments of about 52 kohm
XRS2  RS1   RS2   BOOT      rppd         w=0.5u l=100u
XRS3  RS2   RS3   BOOT      rppd         w=0.5u l=100u
XRS4  RS3   SENSE BOOT      rppd         w=0.5u l=100u

* reference resistor
* The same chain sits in front of the reference input, so a fast move of SQR after a level step
* reaches both inputs with the same lag and the integrator sees no transient difference.
XRR1  REF   RR1   REF       rppd         w=0.5u l=100u
XRR2  RR1   RR2   REF       rppd         w=0.5u l=100u
XRR3  RR2   RR3   REF       rppd         w=0.5u l=100u
XRR4  RR3   SENSER REF      rppd         w=0.5u l=100u

* bootstrap follower
XMF   VDDA  SQIN  BOOT VSS  sg13_hv_nmos w=2u   l=0.5u       ; small for SQIN, 10 uA
XMFS1 BOOT  IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u         ; bias unit, 5 uA
XMFS2 BOOT  IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u         ; bias unit, 5 uA

* sense OTA, SQIN on the diode side so a rise of SQIN raises VC
* Keep the pair's channel length near 40u. At zero input each side carries about 7 nA in weak
* inversion, where the channel's transit time grows as L squared and puts a right-half-plane
* zero into the pair's transconductance (110 kHz at slow with L = 80u, on top of the crossover).
* A shorter channel at the same area lowers VGS, which raises the floor of VC that XMO needs at
* fast, so the length is not cut further.
XMA   DN    SENSE TS   VSS  sg13_hv_nmos w=16u  l=40u        ; 640 um2 for offset, transit zero near 340 kHz at zero input
XMB   VC    SENSER TS  VSS  sg13_hv_nmos w=16u  l=40u        ; as XMA
XMLA  DN    DN    VDDA VDDA sg13_hv_pmos w=8u   l=10u        ; small area keeps the mirror pole above the crossover at low Ib
XMLB  VC    DN    VDDA VDDA sg13_hv_pmos w=8u   l=10u        ; as XMLA

* integrating capacitor
XCI   VDDA  VC    cap_cmim w=36u l=36u                       ; about 2 pF, crossover 90 to 105 kHz from 20 to 200 mV

* output source and sink
* OUT is wired to SQIN at the top level. It is a port of its own, so the loop can be cut at the
* output alone.
XMO   OUT   VC    VDDA VDDA sg13_hv_pmos w=2u   l=0.5u       ; narrow for SQIN, 25 uA at the centre of the range
XMS1  SK    IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u         ; 5 bias units sink 25 uA, the centre of the range
XMS2  SK    IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u
XMS3  SK    IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u
XMS4  SK    IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u
XMS5  SK    IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u
XMSC  OUT   VBC   SK   VSS  sg13_hv_nmos w=3u   l=0.5u       ; cascode keeps the sink off SQIN

* sink cascode bias
XMBN  VBP   IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u         ; bias unit, 5 uA
XMBP  VBP   VBP   VDDA VDDA sg13_hv_pmos w=4u   l=2u
XMBQ  VBC   VBP   VDDA VDDA sg13_hv_pmos w=4u   l=2u         ; 5 uA into the stack below
XMBC  VBC   VBC   VBD  VSS  sg13_hv_nmos w=0.75u l=0.5u      ; density of XMSC
XMBD  VBD   VBD   VSS  VSS  sg13_hv_nmos w=5u   l=2u         ; holds SK near 0.8 V

* wire-load estimates
CW1   VC    VSS   10f
CW2   DN    VSS   10f
CW3   SENSE VSS   10f
CW6   SENSER VSS  10f
CW4   SQIN  VSS   2f                                         ; short stub to the squarer
CW5   BOOT  VSS   60f                                        ; n-well under the sense resistor
.ends dorms_servo
