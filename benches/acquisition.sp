* DORMS acquisition of 20 mV peak from the zero-input floor
* ==========================================================================
* acquisition.sp  20 mV from zero input at 10 MHz
* ==========================================================================

.include cells/dorms.spice

* supplies and bias
VDDA  VDDA  0 {vdd}
VDDD  VDDD  0 {vddd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 1g

* The operating point holds the loop at its floor. The input starts at
* 0.5 us and the final reading is the last microsecond of the record. The
* 100 MHz acquisition is the first step of the hf bench's staircase.
.param amp=0.02 freq=10meg tstart=0.5u step=0 tstep=0
.include benches/common/sine.inc
.include benches/common/detector.inc

* KLU solves this deck in about three quarters of the time of the default
* solver. It is chosen only in the long benches, because it stopped on
* "timestep too small" in zero_input at ss, 3.6 V and -40 C.
.options klu

.control
set num_threads=1
save v(vout)
tran 2n 12u 0 2n
wrdata acquisition_10mhz.txt v(vout)
.endc
.end
