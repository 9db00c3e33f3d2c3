DORMS model bench: squarer DC law against Ib
* ==========================================================================
* sq_law.sp  squarer output and replica against input current
* ==========================================================================

* supplies and bias
VDDA  VDDA  0 {vdd}
IBREF VDDA  IBIAS 10u
RBREF VDDA  IBIAS 1g
XNIB1 IBIAS IBIAS 0 0 sg13_hv_nmos w=5u l=2u
XNIB2 IBIAS IBIAS 0 0 sg13_hv_nmos w=5u l=2u

* bias pair sink, 8:1 from a diode like the array
.param ib=70u
IREF  VDDA  NREF {ib/8}
RREF  VDDA  NREF 1g
XNREF NREF  NREF 0 0 sg13_hv_nmos w=10u l=4u
XNB8  V1    NREF 0 0 sg13_hv_nmos w=10u l=4u m=8

* input current, 1 Gohm source
IIN   0     SQIN dc 0
RIN   SQIN  0    1g

* outputs into array-like diodes, probed
VPA   ISA   ISAD 0
VPR   REP   REPD 0
XNA   ISAD  ISAD 0 0 sg13_hv_nmos w=10u l=4u m=17
XNR   REPD  REPD 0 0 sg13_hv_nmos w=10u l=4u m=16

XDUT  SQIN  ISA V1 MID REP SQR IBIAS VDDA 0 dorms_sq

.control
* Ib grid of the model, and a sweep to five times Ib either way
foreach ib 3.5e-6 7e-6 14e-6 28e-6 56e-6 100e-6 141e-6 200e-6
  alterparam ib = $ib
  reset
  let top  = 5*$ib
  let bot  = -5*$ib
  let step = $ib/20
  dc IIN $&bot $&top $&step
  wrdata sq_law_$ib i(vpa) i(vpr)
end
.endc
.end
