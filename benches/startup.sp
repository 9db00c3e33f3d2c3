* DORMS power-up with 100 mV peak applied
* ==========================================================================
* startup.sp  VDDA ramp with the input running
* ==========================================================================

.include cells/dorms.spice

* supplies and bias ramp together over 10 us
VDDA  VDDA  0 pwl(0 0 10u {vdd})
VDDD  VDDD  0 {vddd}
IREF  VDDA  IBIAS pwl(0 0 10u 10u)
RREF  VDDA  IBIAS 1g

.param amp=0.1 freq=10meg tstart=0 step=0 tstep=0
.include benches/common/sine.inc
.include benches/common/detector.inc

* final reading over the last microsecond
.control
save v(vout) v(vdda)
tran 2n 22u 0 2n uic
wrdata startup.txt v(vout) v(vdda)
.endc
.end
