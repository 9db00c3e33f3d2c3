dorms_servo bench: offset servo loop around the transconductor and squarer
* ==========================================================================
* servo.sp  servo loop gain, phase margin, residual and range
* ==========================================================================

.param vcm = 1.5

* supplies and reference
VDDA  VDDA  0     {vdd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 100meg

* IF drive through 50 ohm, DC offset and its step set by VOS
* The step of vstep starts at tstep with a 20 ns edge and acts in the transient only.
.param vstep = 0.2m tstep = 20u
VIP   SP    0     dc {vcm}
VOS   SPO   SP    dc 0 pwl(0 0 {tstep} 0 {tstep+20n} {vstep})
VIN   SN    0     dc {vcm}
RSP   SPO   INP   50
RSN   SN    INN   50

* transconductor, servo and squarer as at the top level
* The loop is cut at the servo's output port, a cascoded current output, and
* VT in series with it and IT into SQIN give the voltage and current
* injections of Middlebrook's combined method. A cut at the servo's SQIN pin
* would not do, because that pin is its sense input too, and at zero input
* SQIN's impedance is comparable with the pin's. VGO carries the
* transconductor's current and VSQ the current into the squarer.
XGM   INP   INN   GMO   IBIAS VDDA  0     dorms_gm
VGO   GMO   SQIN  0
XSV   SQIN  SQR   SVO   MID   IBIAS VDDA  0     dorms_servo
VT    SQIN  SVO   dc 0  ac 0
IT    0     SQIN  dc 0  ac 0
VSQ   SQIN  SQINS 0
XSQ   SQINS ISA   V1    MID   REP   SQR   IBIAS VDDA  0     dorms_sq

* M1 n-well estimates of the top level
CWSQ  SQINS 0     29f
CWSR  SQR   0     29f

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
let servo_ua = -i(VT)*1e6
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
destroy all

* loop gain injections
* Ib of 70 uA (100 mV peak), then zero input, 20 mV and 200 mV peak. Each
* level writes the voltage injection's ratio from one run and the current
* injection's from a second. dorms/servo_loop.py combines them.
foreach level 100 0 20 200
  if $level = 100
    alterparam ibw = 70u
    alterparam ibl = 2u
  end
  if $level = 0
    alterparam ibw = 0.5u
    alterparam ibl = 10u
  end
  if $level = 20
    alterparam ibw = 14u
    alterparam ibl = 2u
  end
  if $level = 200
    alterparam ibw = 141u
    alterparam ibl = 2u
  end
  reset
  op
  let ib = i(VIB)*1e6
  let head = (@n.xsv.xmb.nsg13_hv_nmos[vds] - @n.xsv.xmb.nsg13_hv_nmos[vdss])*1e3
  set ib_{$level} = $&ib
  set head_{$level} = $&head
  alter @VT[acmag] = 1
  alter @IT[acmag] = 0
  ac dec 40 10 100meg
  let tv = -v(SVO)/v(SQIN)
  wrdata servo_tv_{$level}.txt tv
  alter @VT[acmag] = 0
  alter @IT[acmag] = 1
  ac dec 40 10 100meg
  let ti = i(VT)/(1 - i(VT))
  wrdata servo_ti_{$level}.txt ti
  destroy all
end
echo "ib_ua = $ib_100"
echo "ib_zero_ua = $ib_0"
echo "ib_20mv_ua = $ib_20"
echo "ib_200mv_ua = $ib_200"

* OTA output headroom, VDS of XMB over its saturation voltage
echo "ota_headroom_mv = $head_100"
echo "ota_headroom_zero_mv = $head_0"
echo "ota_headroom_20mv_mv = $head_20"
echo "ota_headroom_200mv_mv = $head_200"

* small step at zero input
* The loop starts from its operating point and is read for tstep before the
* step, then the servo's output gives the step response and the drift of the
* windows before and after it. The step moves the servo's output by about 2 %
* of its standing current, so reltol is tightened to keep the integration
* error well below the overshoot being read.
alterparam ibw = 0.5u
alterparam ibl = 10u
reset
save i(VT)
option reltol = 1e-5
tran 20n 100u 0 20n
let iout = -i(VT)
wrdata servo_step.txt iout
.endc
.end
