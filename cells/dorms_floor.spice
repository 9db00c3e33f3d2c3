* ==========================================================================
* dorms_floor.spice  floor current and power-on kick into ISA
* ==========================================================================
.subckt dorms_floor ISA IBIAS VDDA VSS

* Every ratio below is a count of equal units (NMOS 5u/2u, PMOS 2u/2u), so
* the floor and the kick's trip follow the 5 uA bias unit at every corner.
* Series strings are kept on the NMOS side, where their inner nodes sit near
* VSS. An inner node near VDDA loses 0.3 nA to each 10 Gohm shunt of the
* simulator options, a sixth of the trip current.

* reference string, 500 nA
XNS01 NR   IBIAS NS09 VSS  sg13_hv_nmos w=5u   l=2u    ; bias unit, ten in series carry a tenth of 5 uA
XNS02 NS09 IBIAS NS08 VSS  sg13_hv_nmos w=5u   l=2u    ; bias unit of the string
XNS03 NS08 IBIAS NS07 VSS  sg13_hv_nmos w=5u   l=2u    ; bias unit of the string
XNS04 NS07 IBIAS NS06 VSS  sg13_hv_nmos w=5u   l=2u    ; bias unit of the string
XNS05 NS06 IBIAS NS05 VSS  sg13_hv_nmos w=5u   l=2u    ; bias unit of the string
XNS06 NS05 IBIAS NS04 VSS  sg13_hv_nmos w=5u   l=2u    ; bias unit of the string
XNS07 NS04 IBIAS NS03 VSS  sg13_hv_nmos w=5u   l=2u    ; bias unit of the string
XNS08 NS03 IBIAS NS02 VSS  sg13_hv_nmos w=5u   l=2u    ; bias unit of the string
XNS09 NS02 IBIAS NS01 VSS  sg13_hv_nmos w=5u   l=2u    ; bias unit of the string
XNS10 NS01 IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u    ; bias unit of the string

* first diode, 125 nA a unit
XPR1  NR   NR    VDDA VDDA sg13_hv_pmos w=2u   l=2u    ; diode unit, four share 500 nA
XPR2  NR   NR    VDDA VDDA sg13_hv_pmos w=2u   l=2u    ; diode unit
XPR3  NR   NR    VDDA VDDA sg13_hv_pmos w=2u   l=2u    ; diode unit
XPR4  NR   NR    VDDA VDDA sg13_hv_pmos w=2u   l=2u    ; diode unit
XPC   NQ   NR    VDDA VDDA sg13_hv_pmos w=2u   l=2u    ; one unit, 125 nA into the second diode

* second diode, 10.4 nA a unit
XNQ01 NQ   NQ    VSS  VSS  sg13_hv_nmos w=5u   l=2u    ; diode unit, twelve share 125 nA
XNQ02 NQ   NQ    VSS  VSS  sg13_hv_nmos w=5u   l=2u    ; diode unit
XNQ03 NQ   NQ    VSS  VSS  sg13_hv_nmos w=5u   l=2u    ; diode unit
XNQ04 NQ   NQ    VSS  VSS  sg13_hv_nmos w=5u   l=2u    ; diode unit
XNQ05 NQ   NQ    VSS  VSS  sg13_hv_nmos w=5u   l=2u    ; diode unit
XNQ06 NQ   NQ    VSS  VSS  sg13_hv_nmos w=5u   l=2u    ; diode unit
XNQ07 NQ   NQ    VSS  VSS  sg13_hv_nmos w=5u   l=2u    ; diode unit
XNQ08 NQ   NQ    VSS  VSS  sg13_hv_nmos w=5u   l=2u    ; diode unit
XNQ09 NQ   NQ    VSS  VSS  sg13_hv_nmos w=5u   l=2u    ; diode unit
XNQ10 NQ   NQ    VSS  VSS  sg13_hv_nmos w=5u   l=2u    ; diode unit
XNQ11 NQ   NQ    VSS  VSS  sg13_hv_nmos w=5u   l=2u    ; diode unit
XNQ12 NQ   NQ    VSS  VSS  sg13_hv_nmos w=5u   l=2u    ; diode unit

* floor, 13 nA into ISA
XNF   NF   NQ    VSS  VSS  sg13_hv_nmos w=5u   l=2u    ; one unit, 15 % above 10.4 nA from its 2 V more drain voltage
XPFD  NF   NF    VDDA VDDA sg13_hv_pmos w=2u   l=2u    ; floor diode, one unit
XPF   ISA  NF    VDDA VDDA sg13_hv_pmos w=2u   l=2u    ; 1:1 copy into ISA, 9 % more from its drain voltage

* kick source, 5 uA
XN2   NK   IBIAS VSS  VSS  sg13_hv_nmos w=5u   l=2u    ; bias unit, 5 uA
XP3   NK   NK    VDDA VDDA sg13_hv_pmos w=4u   l=2u    ; kick diode
XP4   NKS  NK    VDDA VDDA sg13_hv_pmos w=4u   l=2u    ; 1:1 copy of the kick diode
XP5   ISA  KB    NKS  VDDA sg13_hv_pmos w=1u   l=0.5u  ; switch, small for little charge into ISA

* array sense
XN3   KS   ISA   VSS  VSS  sg13_hv_nmos w=10u  l=4u    ; array unit, copies the diode's Ib/8
XN3B  KS   ISA   VSS  VSS  sg13_hv_nmos w=10u  l=4u    ; array unit, two carry Ib/4

* trip pull-up, 1.9 nA
* About a seventh of the floor against the sense's Ib/4 stops the kick near
* Ib = 8 nA and holds it off with a margin near 14 once the array carries
* the floor.
XNU   NU   NQ    VSS  VSS  sg13_hv_nmos w=5u   l=2u    ; one unit, as XNF
XPU1  NU   NU    VDDA VDDA sg13_hv_pmos w=2u   l=2u    ; diode unit, eight share 12 nA
XPU2  NU   NU    VDDA VDDA sg13_hv_pmos w=2u   l=2u    ; diode unit
XPU3  NU   NU    VDDA VDDA sg13_hv_pmos w=2u   l=2u    ; diode unit
XPU4  NU   NU    VDDA VDDA sg13_hv_pmos w=2u   l=2u    ; diode unit
XPU5  NU   NU    VDDA VDDA sg13_hv_pmos w=2u   l=2u    ; diode unit
XPU6  NU   NU    VDDA VDDA sg13_hv_pmos w=2u   l=2u    ; diode unit
XPU7  NU   NU    VDDA VDDA sg13_hv_pmos w=2u   l=2u    ; diode unit
XPU8  NU   NU    VDDA VDDA sg13_hv_pmos w=2u   l=2u    ; diode unit
XPK   KS   NU    VDDA VDDA sg13_hv_pmos w=2u   l=2u    ; one unit, an eighth of XNU by count

* switch driver
XP7   KB   KS    VDDA VDDA sg13_hv_pmos w=0.5u l=2u    ; weak inverter, small load on the nA node KS
XN4   KB   KS    VSS  VSS  sg13_hv_nmos w=0.5u l=2u    ; weak inverter
.ends dorms_floor
