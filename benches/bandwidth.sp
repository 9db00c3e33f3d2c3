* DORMS conformance staircase at one IF frequency
* ==========================================================================
* bandwidth.sp  level staircase read at the frequency freq
* ==========================================================================

.include cells/dorms.spice

* supplies and bias
VDDA  VDDA  0 {vdd}
VDDD  VDDD  0 {vddd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 1g

* The staircase is the one of the hf bench at 100 MHz: 100 mV from the
* start, then 40, 20 and 200 mV, each read over the last microsecond of its
* hold. Its first hold is also the 10 MHz reference when freq is 10 MHz.
.param freq=10meg
.csparam freq={freq}
.param level0=0.1 level1=0.04 level2=0.02 level3=0.2 level4=0.2 level5=0.2
.param t0=0 t1=5u t2=9u t3=14u t4=17u t5=17u
.include benches/common/staircase.inc
.include benches/common/detector.inc

* KLU as in the hf bench, which this deck repeats at other frequencies. It
* is kept out of the shared options because it stopped on "timestep too
* small" in zero_input at ss, 3.6 V and -40 C.
.options klu

.control
save v(vout)

* Steps are a fortieth of the period, as the hf bench takes at 100 MHz, so
* every frequency gets the same steps a period. They are held to 2 ns, the
* hf bench's step at 10 MHz, so the 10 MHz reference is read as it is there.
let step = 1 / (40 * freq)
if step > 2e-9
  let step = 2e-9
end
tran $&step 17u 0 $&step

wrdata bandwidth.txt v(vout)
echo $&freq > frequency.txt
.endc
.end
