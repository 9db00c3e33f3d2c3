DORMS model bench: 100 mV peak at 100 MHz on the transistors
* ==========================================================================
* hf_100.sp  macro reading 100 mV peak at 100 MHz from zero input
* ==========================================================================

.include cells/dorms.spice

* supplies and bias
VDDA  VDDA  0 {vdd}
VDDD  VDDD  0 {vddd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 1g

* the same hold as the first level of the 100 MHz staircase of the hf bench
.param amp=0.1 step=0 freq=100meg tstart=0 tstep=1
.include benches/common/sine.inc
.include benches/common/detector.inc

.options klu

.control
save v(vout)
tran 0.25n 5u 0 0.25n
wrdata hf_100.txt v(vout)
.endc
.end
