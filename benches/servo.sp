dorms_servo bench: offset servo loop around the transconductor and squarer
* ==========================================================================
* servo.sp  servo loop gain, phase margin, residual and range
* ==========================================================================

.param vcm = 1.5

* supplies and reference
VDDA  VDDA  0     {vdd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 100meg

* IF drive through 50 ohm, DC offset set by VOS
VIP   SP    0     dc {vcm}
VOS   SPO   SP    dc 0
VIN   SN    0     dc {vcm}
RSP   SPO   INP   50
RSN   SN    INN   50

* transconductor and servo sum at SQIN, current into the squarer sensed
* VINJ sits in series with the servo's pin, the high-impedance side, and the loop gain is read across
* it. The loop is not opened at MID, because the servo's tail copies Ib from MID and an injection
* there would move the tail as well.
XGM   INP   INN   GMO   IBIAS VDDA  0     dorms_gm
VGO   GMO   SUM   0
XSV   SVP   SQR   MID   IBIAS VDDA  0     dorms_servo
VINJ  SVP   SUM   dc 0  ac 1
VSQ   SUM   SQIN  0
XSQ   SQIN  ISA   V1    MID   REP   SQR   IBIAS VDDA  0     dorms_sq

* squarer bias sunk at V1, 70 uA from 14 units unless changed below
.param ibw = 70u ibl = 2u
VIB   V1    V1S   0
XMIB  V1S   IBIAS 0     0     sg13_hv_nmos w={ibw} l={ibl}

* ISA and REP held at the averaging diode voltage, 16 units each
XDA1  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA2  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA3  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA4  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA5  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA6  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA7  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA8  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA9  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA10 ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA11 ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA12 ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA13 ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA14 ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA15 ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA16 ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDR1  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR2  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR3  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR4  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR5  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR6  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR7  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR8  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR9  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR10 REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR11 REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR12 REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR13 REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR14 REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR15 REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR16 REP REP 0 0 sg13_hv_nmos w=10u l=2u

.control
set num_threads=1

* operating point with the servo closed
op
let servo_ua = (i(VSQ) - i(VGO))*1e6
print servo_ua v(SQIN) v(MID) v(xsv.vc) v(xsv.dn) v(xsv.ts)

* residual and range against an offset injected at the input
dc VOS -30m 30m 0.5m
let igm = i(VGO)*1e6
let ires = i(VSQ)*1e6
let ires0 = ires[60]
let residual_ua = abs(ires0)
let inner = abs(igm) le 10
let residual_10ua_ua = vecmax(abs(ires)*inner)
let held = abs(ires - ires0) le 0.5
let range_pos = vecmax(igm*held)
let range_neg = vecmax(-igm*held)
let range_ua = range_pos
if range_neg < range_pos
  let range_ua = range_neg
end
print residual_ua residual_10ua_ua range_pos range_neg range_ua
alter VOS dc = 0

* loop gain across the injection, T = -v(SUM)/v(SVP)
* Ib of 70 uA (100 mV peak) first, then zero input, 20 mV and 200 mV peak.
save v(SUM) v(SVP) i(VIB)
foreach level 1 2 3 4
  if $level = 2
    alterparam ibw = 0.5u
    alterparam ibl = 10u
    reset
  end
  if $level = 3
    alterparam ibw = 14u
    alterparam ibl = 2u
    reset
  end
  if $level = 4
    alterparam ibw = 141u
    alterparam ibl = 2u
    reset
  end
  op
  let ib = i(VIB)*1e6
  set ib_$level = $&ib
  ac dec 40 10 100meg
  let t = -v(SUM)/v(SVP)
  let tmag = db(t)
  let tph = 180/pi*cph(t)
  let ugf_hz = 0
  let ph_ugf = 0
  meas ac ugf_hz when tmag=0
  meas ac ph_ugf find tph when tmag=0
  meas ac t_dc_db find tmag at=10
  let ugf_khz = ugf_hz/1e3
  let pm = 180 + ph_ugf
  set ugf_$level = $&ugf_khz
  set pm_$level = $&pm
  destroy all
end
echo "ib_ua = $ib_1"
echo "ugf_khz = $ugf_1"
echo "phase_margin_deg = $pm_1"
echo "ib_zero_ua = $ib_2"
echo "ugf_zero_khz = $ugf_2"
echo "phase_margin_zero_deg = $pm_2"
echo "ib_20mv_ua = $ib_3"
echo "ugf_20mv_khz = $ugf_3"
echo "phase_margin_20mv_deg = $pm_3"
echo "ib_200mv_ua = $ib_4"
echo "ugf_200mv_khz = $ugf_4"
echo "phase_margin_200mv_deg = $pm_4"

.endc
.end
