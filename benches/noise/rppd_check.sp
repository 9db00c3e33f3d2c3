DORMS rppd load unit, thermal noise in .noise
* ==========================================================================
* rppd_check.sp  noise density of one output load unit
* ==========================================================================

* unit at the output's full-scale current, through a probe
IB    0     A     dc 100u ac 1
VPR   A     AR    0
XR    AR    0     0     rppd w=3.2u l=9.43u

* default solver, KLU breaks .noise
.options sparse

.control
set num_threads=1
op
let r_ohm = v(a)/i(vpr)
echo "r_ohm = $&r_ohm"
noise v(a) IB dec 10 1k 1g
setplot previous
wrdata rppd_check.txt onoise_spectrum
.endc
.end
