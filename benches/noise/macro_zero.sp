DORMS output noise at zero input
* ==========================================================================
* macro_zero.sp  whole macro at its zero-input operating point
* ==========================================================================

.include cells/dorms.spice

* supplies and bias, IREF doubles as the noise input
VDDA  VDDA  0 {vdd}
VDDD  VDDD  0 {vddd}
IREF  VDDA  IBIAS dc 10u ac 1
RREF  VDDA  IBIAS 1g

.param amp=0 freq=10meg tstart=0 step=0 tstep=0
.include benches/common/sine.inc
.include benches/common/detector.inc

* default solver, KLU breaks .noise
.options sparse

.control
set num_threads=1
op
let vout_mv = v(vout)*1e3
let kick_v = v(xdut.xfloor.kb)
echo "vout_mv = $&vout_mv"
echo "kick_gate_v = $&kick_v"

noise v(vout) IREF dec 10 1k 1g
setplot previous
wrdata macro_zero.txt onoise_spectrum

* contributions over the integration band
noise v(vout) IREF dec 10 1k 100meg 1
print all > macro_zero_totals.txt
.endc
.end
