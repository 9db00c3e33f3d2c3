* ==========================================================================
* dorms_out.spice  output mirror, rppd load and replica load
* ==========================================================================
.subckt dorms_out IBO VOUT VTAP VREP VREPTAP VDDA VSS

* cascoded mirror, 1.025 to 1
* The copy is 2.5% wider to restore the gain that the squarer's low-level
* correction takes at 100 uA, where the trip row is judged.
XP1  G1   G1   VDDA VDDA sg13_hv_pmos w=112u   l=2.8u ng=8   ; diode, 314 um2 for 0.2% ratio sigma, W/L 40 for the headroom
XP1C IBO  IBO  G1   G1   sg13_hv_pmos w=112u   l=2.8u ng=8   ; cascode diode, sets the copy's drain
XP2  D2   G1   VDDA VDDA sg13_hv_pmos w=114.8u l=2.8u ng=8   ; copy into the load, 14.35u fingers keep 1.025 on the grid
XP2C VOUT IBO  D2   D2   sg13_hv_pmos w=114.8u l=2.8u ng=8   ; cascode, holds D2 at G1

* load, 9 units, tap at 3
XRL1 VOUT NL8  VSS rppd w=3.2u l=9.43u   ; 785 ohm unit, 30 um2 for 0.13% ratio sigma
XRL2 NL8  NL7  VSS rppd w=3.2u l=9.43u
XRL3 NL7  NL6  VSS rppd w=3.2u l=9.43u
XRL4 NL6  NL5  VSS rppd w=3.2u l=9.43u
XRL5 NL5  NL4  VSS rppd w=3.2u l=9.43u
XRL6 NL4  VTAP VSS rppd w=3.2u l=9.43u
XRL7 VTAP NL2  VSS rppd w=3.2u l=9.43u
XRL8 NL2  NL1  VSS rppd w=3.2u l=9.43u
XRL9 NL1  VSS  VSS rppd w=3.2u l=9.43u

* replica load, same units, interleaved in layout
XRR1 VREP NR8  VSS rppd w=3.2u l=9.43u   ; same unit as the load
XRR2 NR8  NR7  VSS rppd w=3.2u l=9.43u
XRR3 NR7  NR6  VSS rppd w=3.2u l=9.43u
XRR4 NR6  NR5  VSS rppd w=3.2u l=9.43u
XRR5 NR5  NR4  VSS rppd w=3.2u l=9.43u
XRR6 NR4  VREPTAP VSS rppd w=3.2u l=9.43u
XRR7 VREPTAP NR2 VSS rppd w=3.2u l=9.43u
XRR8 NR2  NR1  VSS rppd w=3.2u l=9.43u
XRR9 NR1  VSS  VSS rppd w=3.2u l=9.43u

* output filter, Rload Cout above 60 ns at the fast corner
XCO1 VOUT VSS cap_cmim w=63u l=63u   ; 6 pF
XCO2 VOUT VSS cap_cmim w=63u l=63u   ; 6 pF

* tap filters, equal so the comparator's kickback lands alike on both inputs
XCT1 VTAP    VSS cap_cmim w=36.5u l=36.5u   ; 2 pF
XCT2 VREPTAP VSS cap_cmim w=36.5u l=36.5u   ; 2 pF
.ends dorms_out
