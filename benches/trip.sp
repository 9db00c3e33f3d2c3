* DORMS untrimmed trip current at the 100 uA level
* ==========================================================================
* trip.sp  bisection of settled comparator decisions
* ==========================================================================

.include cells/dorms.spice

* supplies and bias
VDDA  VDDA  0 {vdd}
VDDD  VDDD  0 {vddd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 1g

* 100 uA level, threshold 25 uA times four
.param itest=25u ith=25u sel0=0 sel1=0 sel2=1
.include benches/common/tester.inc

* The bisection runs in one transient. The first point settles for 2 us
* from the operating point. Each later test current is applied at a stop and
* settles for a time that shrinks with the bisection step, long enough for
* the loop to come within 0.25% of its reading. A point is judged by the
* mean of CMP over four decisions, two whole chop periods. Five points in
* 21 to 29 uA leave an interval of 0.25 uA, whose middle is the trip.
* The bench clock runs only from 80 ns before each window to 20 ns after
* it, because its edges cost most of the run time. It is stopped and started
* while it is low, and the chop runs on throughout.
* Steps are at most 5 ns, because the test current is a square wave whose
* edges set the step. Steps of 2 ns gave the same trip on two tt seeds.
* KLU solves this deck in about three quarters of the time of the default
* solver. It is chosen only in the long benches, because it stopped on
* "timestep too small" in zero_input at ss, 3.6 V and -40 C.
* Ten slow seeds at reltol 1e-3 gave the same trip as at 1e-4 on every seed,
* in about 55 % of the run time.
.options klu reltol=1e-3

.control
save v(cmp) v(vddd)
set low = 21e-6
set high = 29e-6
set middle = 25e-6
set failed = 0
stop when time = 20n
tran 5n 6.2u 0 5n
let vd = v(vddd)[length(v(vddd)) - 1]
let until = 0
foreach settle 2e-6 0.9e-6 0.6e-6 0.4e-6 0.2e-6
  if until > 0
    let extra = $middle - 25e-6
    alter istep dc = $&extra
    let stop_time = until + 20n
    set stop_at = "$&stop_time"
    stop when time = $stop_at
    resume
  end
  alter @vclk[pulse] = [ 0 0 50n 1n 1n 49n 100n ]
  let window = until + $settle
  let until = window + 0.4e-6
  let stop_time = window - 80n
  set stop_at = "$&stop_time"
  stop when time = $stop_at
  resume
  alter @vclk[pulse] = [ 0 $&vd 50n 1n 1n 49n 100n ]
  set stop_at = "$&until"
  stop when time = $stop_at
  resume

  * a failed measure leaves -1, while a low output can average a few nV below zero
  let cmp_mean = -1
  let vddd_mean = -1
  meas tran cmp_mean avg v(cmp) from=$&window to=$&until
  meas tran vddd_mean avg v(vddd) from=$&window to=$&until
  if (cmp_mean < -0.5) | (vddd_mean <= 0)
    set failed = 1
  end
  if cmp_mean > vddd_mean/2
    set high = $middle
  else
    set low = $middle
  end
  let next = ($low + $high)/2
  set middle = "$&next"
end

* an end never moved means the trip lies outside the search
if $failed = 1
  echo "comparator output not measured at every point"
else
  if $low = 21e-6
    echo "trip below the search range"
  else
    if $high = 29e-6
      echo "trip above the search range"
    else
      let trip = ($low + $high)/2*1e6
      echo "$&trip" > trip.txt
    end
  end
end
.endc
.end
