* DORMS supply current at 200 mV peak
* ==========================================================================
* supply.sp  VDDA plus VDDD current
* ==========================================================================

.include cells/dorms.spice

* supplies and bias
VDDA  VDDA  0 {vdd}
VDDD  VDDD  0 {vddd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 1g

.param amp=0.2 freq=10meg tstart=0 step=0 tstep=0
.include benches/common/sine.inc
.include benches/common/detector.inc

* read over the last microsecond
.control
save v(vout) i(vdda) i(vddd)
tran 2n 5u 0 2n
let idda = -i(vdda)
let iddd = -i(vddd)
wrdata supply.txt v(vout) idda iddd
.endc
.end
