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
* step (dorms/figures.py holds the same schedule). Steps of 2 ns read within
* 0.015% of 1 ns steps at tt, and 4 ns steps read up to 0.31% low.
.param freq=10meg
.param level0=0.1 level1=0.2 level2=0.14 level3=0.07 level4=0.04 level5=0.02
.param t0=0 t1=6u t2=9u t3=12u t4=16u t5=21u
.include benches/common/staircase.inc
.include benches/common/detector.inc

.control
save v(vout)
tran 2n 28u 0 2n
wrdata conformance.txt v(vout)
.endc
.end
