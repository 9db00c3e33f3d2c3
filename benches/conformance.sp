* DORMS conformance at 10 MHz, 20 to 200 mV peak
* ==========================================================================
* conformance.sp  law conformance and untrimmed gain
* ==========================================================================

.include cells/dorms.spice

* supplies and bias
VDDA  VDDA  0 {vdd}
VDDD  VDDD  0 {vddd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 1g

* One staircase, each level read over the last microsecond before the next
* step (dorms/figures.py holds the same schedule). It climbs from 20 mV,
* because the loop settles much faster after a rise than after a fall, and
* 20 mV gets the longest hold because it starts from the zero-input floor.
* Steps of 2 ns read within 0.015% of 1 ns steps at tt, and 4 ns steps read
* up to 0.31% low.
.param freq=10meg
.param level0=0.02 level1=0.04 level2=0.07 level3=0.1 level4=0.14 level5=0.2
.param t0=0 t1=8u t2=11u t3=13.5u t4=15.5u t5=17.5u
.include benches/common/staircase.inc
.include benches/common/detector.inc

* KLU solves this deck in about three quarters of the time of the default
* solver. It is chosen only in the long benches, because it stopped on
* "timestep too small" in zero_input at ss, 3.6 V and -40 C.
.options klu

.control
save v(vout)
tran 2n 19.5u 0 2n
wrdata conformance.txt v(vout)
.endc
.end
