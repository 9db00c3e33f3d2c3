DORMS model bench: transconductor and SQIN node against Ib
* ==========================================================================
* frontend.sp  Gm, residual offset and the SQIN pole
* ==========================================================================

.param vcm = 1.5 vsc = 2 vd = 0

* supplies and reference
VDDA  VDDA  0     {vdd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 100meg

* IF drive through 50 ohm in each leg, 1 V differential AC
VIP   SP    0     dc {vcm+vd/2} ac 0.5
VIN   SN    0     dc {vcm-vd/2} ac 0.5 180
RSP   SP    INP   50
RSN   SN    INN   50

* transconductor and servo sum at SQIN, current into the squarer sensed
XGM   INP   INN   SUM   IBIAS VDDA  0     dorms_gm
XSV   SUM   SQR   SUM   MID   IBIAS VDDA  0     dorms_servo
VSQ   SUM   SQIN  0
XSQ   SQIN  ISA   V1    MID   REP   SQR   IBIAS VDDA  0     dorms_sq

* second transconductor into a held node, for its short-circuit Gm, with its own reference
IREFS VDDA  IBIAS2 10u
RREFS VDDA  IBIAS2 100meg
XGMS  INP   INN   SCO   IBIAS2 VDDA 0     dorms_gm
VSC   SCO   0     {vsc}

* squarer bias sink, 8:1 from a diode like the array
.param ib=70u
IBS   VDDA  NREF  {ib/8}
RBS   VDDA  NREF  1g
XNREF NREF  NREF  0 0 sg13_hv_nmos w=10u l=4u
XNB8  V1    NREF  0 0 sg13_hv_nmos w=10u l=4u m=8

* outputs into array-like diodes
XNA   ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u m=17
XNR   REP   REP   0 0 sg13_hv_nmos w=10u l=4u m=16

.control
* the held node sits at the SQIN level of 70 uA
alterparam ib = 70e-6
reset
op
let level = v(sqin)
alterparam vsc = $&level
echo "held_sqin = $&level"

foreach ib 3.5e-6 7e-6 14e-6 28e-6 56e-6 100e-6 141e-6 200e-6
  alterparam ib = $ib
  reset
  op
  echo "offset_$ib = $&i(vsq)"
  echo "sqin_$ib = $&v(sqin)"
  ac dec 20 1meg 1g
  wrdata frontend_$ib v(sqin) i(vsc) i(vsq)
end

* short-circuit DC transfer at 70 uA for the compression
alterparam ib = 70e-6
foreach vd 0.01 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4
  alterparam vd = $vd
  reset
  op
  set positive = "$&i(vsc)"
  alterparam vd = -$vd
  reset
  op
  echo "transfer_$vd = $positive $&i(vsc)"
end
.endc
.end
