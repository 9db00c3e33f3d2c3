* DORMS whole macro reading a trapezoid against a sine
* ==========================================================================
* whole_rms.sp  waveform independence at 10 MHz
* ==========================================================================

.include cells/dorms.spice

* supplies and bias
VDDA  VDDA  0 {vdd}
VDDD  VDDD  0 {vddd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 1g

* sine and trapezoid in series, one of them zero in each run
.param sine=0.1 trapezoid=0
VCM   CM    0     1.5
VSP1  SP1   CM    dc 0 sin(0 {sine/2} 10meg 0)
VSP2  SP    SP1   pulse({-trapezoid/2} {trapezoid/2} 0 10n 10n 40n 100n)
VSN1  SN1   CM    dc 0 sin(0 {-sine/2} 10meg 0)
VSN2  SN    SN1   pulse({trapezoid/2} {-trapezoid/2} 0 10n 10n 40n 100n)
RSP   SP    INP   50
RSN   SN    INN   50

.include benches/common/detector.inc

* each shape read over the last microsecond
.control
save v(vout) v(sp) v(sn)
tran 2n 8u 0 2n
let vin = v(sp) - v(sn)
wrdata whole_rms_sine.txt v(vout) vin
destroy all
alterparam sine = 0
alterparam trapezoid = 0.1
reset
tran 2n 8u 0 2n
let vin = v(sp) - v(sn)
wrdata whole_rms_trapezoid.txt v(vout) vin
.endc
.end
