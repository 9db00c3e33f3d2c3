* DORMS settling from zero input to 100 mV peak
* ==========================================================================
* settling.sp  zero to 100 mV peak at 10 MHz
* ==========================================================================

.include cells/dorms.spice

* supplies and bias
VDDA  VDDA  0 {vdd}
VDDD  VDDD  0 {vddd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 1g

* input starts at 1 us
.param amp=0.1 freq=10meg tstart=1u step=0 tstep=0
.include benches/common/sine.inc
.include benches/common/detector.inc

* final reading over the last microsecond
.control
save v(vout)
tran 2n 8u 0 2n
wrdata settling.txt v(vout)
.endc
.end
