dorms_tsrc test source levels, leakage and threshold
* ==========================================================================
* tsrc.sp  test source levels, leakage and threshold
* ==========================================================================

* supplies
VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddd}

* tester currents into the pins, probed at the pin
IT    0    itn   25u
RIT   itn  0     10Meg
VPIT  itn  itest 0
IH    0    ihn   25u
RIH   ihn  0     10Meg
VPIH  ihn  ith   0

* control bits at VDDD, each through a driver resistance
* TEN low to 1 us, then one level per 1.2 us slot. CHOP runs at 5 MHz throughout.
VTEN  dten  0 pwl(0 0 1u 0 1.001u {vddd} 4.6u {vddd} 4.601u 0)
VS0   ds0   0 pwl(0 0 1u 0 1.001u {vddd} 2.2u {vddd} 2.201u 0)
VS1   ds1   0 pwl(0 0 2.2u 0 2.201u {vddd} 3.4u {vddd} 3.401u 0)
VS2   ds2   0 pwl(0 0 3.4u 0 3.401u {vddd} 4.6u {vddd} 4.601u 0)
VCH   dch   0 pulse(0 {vddd} 50n 1n 1n 99n 200n)
RTEN  dten  lten 1k
RS0   ds0   ls0  1k
RS1   ds1   ls1  1k
RS2   ds2   ls2  1k
RCH   dch   lch  1k

* level shifters
XLS0  ls0  sel0 sel0b vddd vdda 0 dorms_ls
XLS1  ls1  sel1 sel1b vddd vdda 0 dorms_ls
XLS2  ls2  sel2 sel2b vddd vdda 0 dorms_ls
XLSC  lch  chop chopb vddd vdda 0 dorms_ls
XLST  lten ten  tenb  vddd vdda 0 dorms_ls

* SQIN as at the top level: transconductor at its input common mode, servo
* and squarer, with the squarer's Ib held at 70 uA by 14 bias units on V1
VCM   cm   0     1.5
RSP   cm   inp   50
RSN   cm   inn   50
IREF  vdda ibias 10u
RREF  vdda ibias 1g
XGM   inp  inn   gmo   ibias vdda 0 dorms_gm
VGO   gmo  sqin  0
XSV   sqin sqr   sqin  mid   ibias vdda 0 dorms_servo
XSQ   sqin isa   v1    mid   rep   sqr   ibias vdda 0 dorms_sq
CWSQ  sqin 0     29f
CWSR  sqr  0     29f
XMIB  v1   ibias 0     0     sg13_hv_nmos w=70u l=2u
XDA1  isa  isa   0     0     sg13_hv_nmos w=10u l=2u
XDA2  isa  isa   0     0     sg13_hv_nmos w=10u l=2u
XDA3  isa  isa   0     0     sg13_hv_nmos w=10u l=2u
XDA4  isa  isa   0     0     sg13_hv_nmos w=10u l=2u
XDA5  isa  isa   0     0     sg13_hv_nmos w=10u l=2u
XDA6  isa  isa   0     0     sg13_hv_nmos w=10u l=2u
XDA7  isa  isa   0     0     sg13_hv_nmos w=10u l=2u
XDA8  isa  isa   0     0     sg13_hv_nmos w=10u l=2u
XDA9  isa  isa   0     0     sg13_hv_nmos w=10u l=2u
XDA10 isa  isa   0     0     sg13_hv_nmos w=10u l=2u
XDA11 isa  isa   0     0     sg13_hv_nmos w=10u l=2u
XDA12 isa  isa   0     0     sg13_hv_nmos w=10u l=2u
XDA13 isa  isa   0     0     sg13_hv_nmos w=10u l=2u
XDA14 isa  isa   0     0     sg13_hv_nmos w=10u l=2u
XDA15 isa  isa   0     0     sg13_hv_nmos w=10u l=2u
XDA16 isa  isa   0     0     sg13_hv_nmos w=10u l=2u
XDR1  rep  rep   0     0     sg13_hv_nmos w=10u l=2u
XDR2  rep  rep   0     0     sg13_hv_nmos w=10u l=2u
XDR3  rep  rep   0     0     sg13_hv_nmos w=10u l=2u
XDR4  rep  rep   0     0     sg13_hv_nmos w=10u l=2u
XDR5  rep  rep   0     0     sg13_hv_nmos w=10u l=2u
XDR6  rep  rep   0     0     sg13_hv_nmos w=10u l=2u
XDR7  rep  rep   0     0     sg13_hv_nmos w=10u l=2u
XDR8  rep  rep   0     0     sg13_hv_nmos w=10u l=2u
XDR9  rep  rep   0     0     sg13_hv_nmos w=10u l=2u
XDR10 rep  rep   0     0     sg13_hv_nmos w=10u l=2u
XDR11 rep  rep   0     0     sg13_hv_nmos w=10u l=2u
XDR12 rep  rep   0     0     sg13_hv_nmos w=10u l=2u
XDR13 rep  rep   0     0     sg13_hv_nmos w=10u l=2u
XDR14 rep  rep   0     0     sg13_hv_nmos w=10u l=2u
XDR15 rep  rep   0     0     sg13_hv_nmos w=10u l=2u
XDR16 rep  rep   0     0     sg13_hv_nmos w=10u l=2u

* replica load, 9 units
VPREP vrep r0 0
XR1   r0 r1 0 rppd w=3.2u l=9.43u
XR2   r1 r2 0 rppd w=3.2u l=9.43u
XR3   r2 r3 0 rppd w=3.2u l=9.43u
XR4   r3 r4 0 rppd w=3.2u l=9.43u
XR5   r4 r5 0 rppd w=3.2u l=9.43u
XR6   r5 r6 0 rppd w=3.2u l=9.43u
XR7   r6 r7 0 rppd w=3.2u l=9.43u
XR8   r7 r8 0 rppd w=3.2u l=9.43u
XR9   r8 0  0 rppd w=3.2u l=9.43u

* settled part of each chop half, 30 ns after the edge, for the measurement only
VMASK mask 0 pulse(0 1 80n 0.1n 0.1n 69.8n 100n)
RMASK mask 0 1Meg

* block under test
VPSQ  tsq  sqin  0
XDUT  itest ith sel0 sel0b sel1 sel1b sel2 sel2b chop chopb ten tenb tsq mid vrep vdda 0 dorms_tsrc

.control
set num_threads=1
save i(VPSQ) i(VPREP) i(VPIT) i(VPIH) v(chop) v(vdda) v(mask)
tran 1n 4.6u

let isq = i(VPSQ)
let isq2 = isq * isq
let half = v(vdda)[0] / 2

* pin currents
let itest_a = 0
let ith_a = 0
meas tran itest_a avg i(VPIT) from=1.4u to=4.6u
meas tran ith_a   avg i(VPIH) from=1.4u to=4.6u

* leakage with TEN low
let leak = 1
meas tran leak avg isq from=0.3u to=1u

* levels, 4 chop periods per window
* The settled amplitude is the mean of the high and low halves away from the edges. The RMS loss
* against it is the transition error that the detector will see.
let high = (v(chop) gt half) * v(mask)
let low = (v(chop) lt half) * v(mask)
let ihigh = isq * high
let ilow = isq * low
let settled = vector(3)
let rms = vector(3)
let threshold = vector(3)
let from = vector(3)
let from[0] = 1.4u
let from[1] = 2.6u
let from[2] = 3.8u
let ok = 1
let k = 0
while k lt 3
  let t0 = from[k]
  let t1 = from[k] + 0.8u
  let scale = itest_a * 2 ^ k
  let nh = 0
  let nl = 0
  let ah = 0
  let al = 0
  let mean = 1
  let square = -1
  let rep = 0
  meas tran nh avg high from=$&t0 to=$&t1
  meas tran nl avg low from=$&t0 to=$&t1
  meas tran ah avg ihigh from=$&t0 to=$&t1
  meas tran al avg ilow from=$&t0 to=$&t1
  meas tran mean avg isq from=$&t0 to=$&t1
  meas tran square avg isq2 from=$&t0 to=$&t1
  meas tran rep avg i(VPREP) from=$&t0 to=$&t1
  if (nh le 0) | (nl le 0) | (square le 0) | (rep le 0)
    let ok = 0
  else
    let plus = ah / nh
    let minus = al / nl
    if (plus le 0) | (minus ge 0)
      let ok = 0
    end
    let amplitude = (plus - minus) / 2
    let settled[k] = 100 * (amplitude / scale - 1)
    let rms[k] = 100 * (sqrt(square - mean * mean) / amplitude - 1)
    let threshold[k] = 100 * (rep / (ith_a * 2 ^ k) - 1)
  end
  let k = k + 1
end

if ok & (itest_a gt 0) & (ith_a gt 0)
  print settled rms threshold
  let level_error_pct = vecmax(abs(settled))
  let transition_error_pct = vecmax(abs(rms))
  let threshold_error_pct = vecmax(abs(threshold))
  let leak_na = abs(leak) * 1e9
  echo "level_error_pct = $&level_error_pct"
  echo "transition_error_pct = $&transition_error_pct"
  echo "leak_na = $&leak_na"
  echo "threshold_error_pct = $&threshold_error_pct"
else
  echo "ERROR: test source measurement failed or has the wrong polarity"
end
.endc
.end
