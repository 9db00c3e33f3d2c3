* DORMS loop response to a 100 to 140 mV peak step
* ==========================================================================
* loop_step.sp  RMS loop overshoot
* ==========================================================================

.include cells/dorms.spice

* supplies and bias
VDDA  VDDA  0 {vdd}
VDDD  VDDD  0 {vddd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 1g

* Step at 5 us, a whole number of periods so the phases line up. The
* readings before and after it are the last microsecond of each hold.
.param amp=0.1 freq=10meg tstart=0 step=0.04 tstep=5u
.include benches/common/sine.inc
.include benches/common/detector.inc

.control
save v(vout)
tran 2n 12u 0 2n
wrdata loop_step.txt v(vout)
.endc
.end
