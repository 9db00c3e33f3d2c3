* ==========================================================================
* dorms_tsrc.spice  test current source, level select and chopper
* ==========================================================================
.subckt dorms_tsrc ITEST ITH SEL0 SEL0B SEL1 SEL1B SEL2 SEL2B CHOP CHOPB TEN TENB SQIN MID VREP VDDA VSS

* Every mirror is a unit of 25 uA with a cascode. The cascode gate sits one resistor drop (about 0.6 V)
* above the unit gate, so each unit sees the same drain voltage as its diode without a bias branch.

* test input diode
XRTN   ITEST  GT    VSS   rppd w=0.5u l=55u            ; 28 kohm, 0.7 V at 25 uA
XMTN0   ST     GT    VSS   VSS   sg13_hv_nmos w=12u l=12u ; 144 um2 sets 0.6 mV sigma, 0.2% of 25 uA
XMTN0C  GT     ITEST ST    VSS   sg13_hv_nmos w=14u l=1u ; wide so it stays saturated on the 0.6 V drop

* test copy into the PMOS mirror
XMTNF   TFS    GT    VSS   VSS   sg13_hv_nmos w=12u l=12u ; unit
XMTNFC  PF     ITEST TFS   VSS   sg13_hv_nmos w=14u l=1u ; unit cascode
XRTP   GP     PF    VSS   rppd w=0.5u l=39u            ; 20 kohm, 0.5 V at 25 uA
XMTP0   SP     GP    VDDA  VDDA  sg13_hv_pmos w=60u l=3u ; 180 um2 sets 0.34 mV sigma, 0.2% of 25 uA
XMTP0C  GP     PF    SP    VDDA  sg13_hv_pmos w=40u l=1u ; wide so it stays saturated on the 0.5 V drop

* threshold input diode
XRHN   ITH    GH    VSS   rppd w=0.5u l=55u            ; 28 kohm, 0.7 V at 25 uA
XMHN0   SH     GH    VSS   VSS   sg13_hv_nmos w=12u l=12u ; 144 um2 sets 0.6 mV sigma, 0.2% of 25 uA
XMHN0C  GH     ITH   SH    VSS   sg13_hv_nmos w=14u l=1u ; wide so it stays saturated on the 0.6 V drop

* threshold copy into the PMOS mirror
XMHNF   HFS    GH    VSS   VSS   sg13_hv_nmos w=12u l=12u ; unit
XMHNFC  HP     ITH   HFS   VSS   sg13_hv_nmos w=14u l=1u ; unit cascode
XRHP   GQ     HP    VSS   rppd w=0.5u l=39u            ; 20 kohm, 0.5 V at 25 uA
XMHP0   SQ     GQ    VDDA  VDDA  sg13_hv_pmos w=60u l=3u ; 180 um2 sets 0.34 mV sigma, 0.2% of 25 uA
XMHP0C  GQ     HP    SQ    VDDA  sg13_hv_pmos w=40u l=1u ; wide so it stays saturated on the 0.5 V drop

* test level units, NMOS side
XMTN1A   TN1S   GT    VSS   VSS   sg13_hv_nmos w=12u l=12u ; unit
XMTN1AC  TN1    ITEST TN1S  VSS   sg13_hv_nmos w=14u l=1u ; unit cascode
XMTN2A   TN2S   GT    VSS   VSS   sg13_hv_nmos w=12u l=12u ; unit
XMTN2AC  TN2    ITEST TN2S  VSS   sg13_hv_nmos w=14u l=1u ; unit cascode
XMTN2B   TN2S   GT    VSS   VSS   sg13_hv_nmos w=12u l=12u ; unit
XMTN2BC  TN2    ITEST TN2S  VSS   sg13_hv_nmos w=14u l=1u ; unit cascode
XMTN4A   TN4S   GT    VSS   VSS   sg13_hv_nmos w=12u l=12u ; unit
XMTN4AC  TN4    ITEST TN4S  VSS   sg13_hv_nmos w=14u l=1u ; unit cascode
XMTN4B   TN4S   GT    VSS   VSS   sg13_hv_nmos w=12u l=12u ; unit
XMTN4BC  TN4    ITEST TN4S  VSS   sg13_hv_nmos w=14u l=1u ; unit cascode
XMTN4C   TN4S   GT    VSS   VSS   sg13_hv_nmos w=12u l=12u ; unit
XMTN4CC  TN4    ITEST TN4S  VSS   sg13_hv_nmos w=14u l=1u ; unit cascode
XMTN4D   TN4S   GT    VSS   VSS   sg13_hv_nmos w=12u l=12u ; unit
XMTN4DC  TN4    ITEST TN4S  VSS   sg13_hv_nmos w=14u l=1u ; unit cascode

* test level units, PMOS side
XMTP1A   TP1S   GP    VDDA  VDDA  sg13_hv_pmos w=60u l=3u ; unit
XMTP1AC  TP1    PF    TP1S  VDDA  sg13_hv_pmos w=40u l=1u ; unit cascode
XMTP2A   TP2S   GP    VDDA  VDDA  sg13_hv_pmos w=60u l=3u ; unit
XMTP2AC  TP2    PF    TP2S  VDDA  sg13_hv_pmos w=40u l=1u ; unit cascode
XMTP2B   TP2S   GP    VDDA  VDDA  sg13_hv_pmos w=60u l=3u ; unit
XMTP2BC  TP2    PF    TP2S  VDDA  sg13_hv_pmos w=40u l=1u ; unit cascode
XMTP4A   TP4S   GP    VDDA  VDDA  sg13_hv_pmos w=60u l=3u ; unit
XMTP4AC  TP4    PF    TP4S  VDDA  sg13_hv_pmos w=40u l=1u ; unit cascode
XMTP4B   TP4S   GP    VDDA  VDDA  sg13_hv_pmos w=60u l=3u ; unit
XMTP4BC  TP4    PF    TP4S  VDDA  sg13_hv_pmos w=40u l=1u ; unit cascode
XMTP4C   TP4S   GP    VDDA  VDDA  sg13_hv_pmos w=60u l=3u ; unit
XMTP4CC  TP4    PF    TP4S  VDDA  sg13_hv_pmos w=40u l=1u ; unit cascode
XMTP4D   TP4S   GP    VDDA  VDDA  sg13_hv_pmos w=60u l=3u ; unit
XMTP4DC  TP4    PF    TP4S  VDDA  sg13_hv_pmos w=40u l=1u ; unit cascode

* threshold level units
XMHP1A   HP1S   GQ    VDDA  VDDA  sg13_hv_pmos w=60u l=3u ; unit
XMHP1AC  HP1    HP    HP1S  VDDA  sg13_hv_pmos w=40u l=1u ; unit cascode
XMHP2A   HP2S   GQ    VDDA  VDDA  sg13_hv_pmos w=60u l=3u ; unit
XMHP2AC  HP2    HP    HP2S  VDDA  sg13_hv_pmos w=40u l=1u ; unit cascode
XMHP2B   HP2S   GQ    VDDA  VDDA  sg13_hv_pmos w=60u l=3u ; unit
XMHP2BC  HP2    HP    HP2S  VDDA  sg13_hv_pmos w=40u l=1u ; unit cascode
XMHP4A   HP4S   GQ    VDDA  VDDA  sg13_hv_pmos w=60u l=3u ; unit
XMHP4AC  HP4    HP    HP4S  VDDA  sg13_hv_pmos w=40u l=1u ; unit cascode
XMHP4B   HP4S   GQ    VDDA  VDDA  sg13_hv_pmos w=60u l=3u ; unit
XMHP4BC  HP4    HP    HP4S  VDDA  sg13_hv_pmos w=40u l=1u ; unit cascode
XMHP4C   HP4S   GQ    VDDA  VDDA  sg13_hv_pmos w=60u l=3u ; unit
XMHP4CC  HP4    HP    HP4S  VDDA  sg13_hv_pmos w=40u l=1u ; unit cascode
XMHP4D   HP4S   GQ    VDDA  VDDA  sg13_hv_pmos w=60u l=3u ; unit
XMHP4DC  HP4    HP    HP4S  VDDA  sg13_hv_pmos w=40u l=1u ; unit cascode

* level select
XMSN1  NS     SEL0  TN1   VSS   sg13_hv_nmos w=5u  l=0.45u     ; 0.1 V drop at 100 uA, inside the cascode margin
XMSN2  NS     SEL1  TN2   VSS   sg13_hv_nmos w=5u  l=0.45u     ; 0.1 V drop at 100 uA, inside the cascode margin
XMSN4  NS     SEL2  TN4   VSS   sg13_hv_nmos w=5u  l=0.45u     ; 0.1 V drop at 100 uA, inside the cascode margin
XMSP1  PS     SEL0B TP1   VDDA  sg13_hv_pmos w=10u l=0.4u      ; 0.1 V drop at 100 uA, inside the cascode margin
XMSP2  PS     SEL1B TP2   VDDA  sg13_hv_pmos w=10u l=0.4u      ; 0.1 V drop at 100 uA, inside the cascode margin
XMSP4  PS     SEL2B TP4   VDDA  sg13_hv_pmos w=10u l=0.4u      ; 0.1 V drop at 100 uA, inside the cascode margin
XMSH1  VREP   SEL0B HP1   VDDA  sg13_hv_pmos w=10u l=0.4u      ; same as the test select
XMSH2  VREP   SEL1B HP2   VDDA  sg13_hv_pmos w=10u l=0.4u      ; same as the test select
XMSH4  VREP   SEL2B HP4   VDDA  sg13_hv_pmos w=10u l=0.4u      ; same as the test select

* chopper
* The SQIN path needs CHOP and TEN in series, and the dump path takes the current whenever it is off, so
* neither copy is ever left without a drain.
XMCP1  PS     CHOPB PT1   VDDA  sg13_hv_pmos w=10u l=0.4u      ; PMOS copy into SQIN while CHOP is high
XMCP2  PT1    TENB  SQIN  VDDA  sg13_hv_pmos w=4u  l=0.4u ng=2 ; series enable, shared drain on SQIN, 4 um for a few fF
XMCP3  PS     CHOP  DUMPP VDDA  sg13_hv_pmos w=10u l=0.4u      ; dump while CHOP is low
XMCP4  PS     TEN   DUMPP VDDA  sg13_hv_pmos w=10u l=0.4u      ; dump while TEN is low
XMCN1  NS     CHOPB NT1   VSS   sg13_hv_nmos w=5u  l=0.45u     ; NMOS copy out of SQIN while CHOP is low
XMCN2  NT1    TEN   SQIN  VSS   sg13_hv_nmos w=4u  l=0.45u ng=2 ; series enable, shared drain on SQIN, 4 um for a few fF
XMCN3  NS     CHOP  DUMPN VSS   sg13_hv_nmos w=5u  l=0.45u     ; dump while CHOP is high
XMCN4  NS     TENB  DUMPN VSS   sg13_hv_nmos w=5u  l=0.45u     ; dump while TEN is low

* dump nodes near the SQIN voltage
XMDN   DUMPN  DUMPN VDDA  VDDA  sg13_hv_pmos w=40u l=1u ng=4   ; copy of the squarer diode, sits where SQIN does
XMDP   DUMPP  DUMPP VSS   VSS   sg13_hv_nmos w=10u l=1u        ; about 1.2 V at 100 uA, low enough that the P cascode stays saturated

* wire-load estimates
CW1    SQIN   VSS   5f                                            ; short stub, the switches sit beside the squarer
CW2    PS     VSS   20f
CW3    NS     VSS   20f
CW4    VREP   VSS   20f
.ends dorms_tsrc
