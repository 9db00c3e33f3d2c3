* DORMS output with zero input after power-up
* ==========================================================================
* zero_input.sp  floor and kick at zero input
* ==========================================================================

.include cells/dorms.spice

* supplies and bias ramp together over 10 us
VDDA  VDDA  0 pwl(0 0 10u {vdd})
VDDD  VDDD  0 {vddd}
IREF  VDDA  IBIAS pwl(0 0 10u 10u)
RREF  VDDA  IBIAS 1g

.param amp=0 freq=10meg tstart=0 step=0 tstep=0
.include benches/common/sine.inc
.include benches/common/detector.inc

.control
save v(vout)
tran 10n 2.01m 0 1u uic
meas tran vout_end find v(vout) at=2.01m
let vout_mv = vout_end*1000
echo "vout_mv = $&vout_mv"
.endc
.end
