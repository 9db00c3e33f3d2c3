* ==========================================================================
* dorms_avg.spice  averaging mirror, 7 x 7 unit array with Cav
* ==========================================================================
.subckt dorms_avg ISA REP V1 IBO VSS

* averaging diode
XD     ISA  ISA  VSS VSS sg13_hv_nmos w=10u l=4u   ; unit, 40 um2 for matching, Vov about 0.2 V at 17.7 uA

* replica diode D16, 2 Ib at the diode's density
XD16_01 REP  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XD16_02 REP  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XD16_03 REP  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XD16_04 REP  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XD16_05 REP  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XD16_06 REP  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XD16_07 REP  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XD16_08 REP  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XD16_09 REP  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XD16_10 REP  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XD16_11 REP  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XD16_12 REP  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XD16_13 REP  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XD16_14 REP  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XD16_15 REP  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XD16_16 REP  REP  VSS VSS sg13_hv_nmos w=10u l=4u

* pedestal sink S16, drains at ISA like the diode
XS16_01 ISA  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XS16_02 ISA  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XS16_03 ISA  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XS16_04 ISA  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XS16_05 ISA  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XS16_06 ISA  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XS16_07 ISA  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XS16_08 ISA  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XS16_09 ISA  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XS16_10 ISA  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XS16_11 ISA  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XS16_12 ISA  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XS16_13 ISA  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XS16_14 ISA  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XS16_15 ISA  REP  VSS VSS sg13_hv_nmos w=10u l=4u
XS16_16 ISA  REP  VSS VSS sg13_hv_nmos w=10u l=4u

* bias pair feedback IB8b, 8:1
XB8B_1 V1   ISA  VSS VSS sg13_hv_nmos w=10u l=4u
XB8B_2 V1   ISA  VSS VSS sg13_hv_nmos w=10u l=4u
XB8B_3 V1   ISA  VSS VSS sg13_hv_nmos w=10u l=4u
XB8B_4 V1   ISA  VSS VSS sg13_hv_nmos w=10u l=4u
XB8B_5 V1   ISA  VSS VSS sg13_hv_nmos w=10u l=4u
XB8B_6 V1   ISA  VSS VSS sg13_hv_nmos w=10u l=4u
XB8B_7 V1   ISA  VSS VSS sg13_hv_nmos w=10u l=4u
XB8B_8 V1   ISA  VSS VSS sg13_hv_nmos w=10u l=4u

* output mirror feedback IB8a, 8:1
XB8A_1 IBO  ISA  VSS VSS sg13_hv_nmos w=10u l=4u
XB8A_2 IBO  ISA  VSS VSS sg13_hv_nmos w=10u l=4u
XB8A_3 IBO  ISA  VSS VSS sg13_hv_nmos w=10u l=4u
XB8A_4 IBO  ISA  VSS VSS sg13_hv_nmos w=10u l=4u
XB8A_5 IBO  ISA  VSS VSS sg13_hv_nmos w=10u l=4u
XB8A_6 IBO  ISA  VSS VSS sg13_hv_nmos w=10u l=4u
XB8A_7 IBO  ISA  VSS VSS sg13_hv_nmos w=10u l=4u
XB8A_8 IBO  ISA  VSS VSS sg13_hv_nmos w=10u l=4u

* averaging capacitor, 20 pF
XCAV1 ISA VSS cap_cmim w=58u l=58u   ; 5 pF each
XCAV2 ISA VSS cap_cmim w=58u l=58u   ; 5 pF each
XCAV3 ISA VSS cap_cmim w=58u l=58u   ; 5 pF each
XCAV4 ISA VSS cap_cmim w=58u l=58u   ; 5 pF each
.ends dorms_avg
