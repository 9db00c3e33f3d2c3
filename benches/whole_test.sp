* DORMS whole macro in test mode with the sequencer
* ==========================================================================
* whole_test.sp  three levels, thresholds above and below the reading
* ==========================================================================

.include cells/dorms.spice

* supplies and bias
VDDA  VDDA  0 {vdd}
VDDD  VDDD  0 {vddd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 1g

* IF inputs held at the common mode through 50 ohm
VCM   CM    0     1.5
RSP   CM    INP   50
RSN   CM    INN   50

* tester currents, 1 Gohm sources
* Both currents flow from the start, as in the other test-mode benches, so
* the operating point converges with TEN low. The threshold is 0.8 of the
* test current for the 25 and 100 uA levels and 1.25 for the 50 uA level,
* so the expected pass bits are 1, 0, 1. Its steps fall inside the 128-cycle
* wait of the next level.
ITEST VDDA  ITEST 25u
RTEST VDDA  ITEST 1g
ITH   VDDA  ITH   pwl(0 20u 7.6u 20u 7.62u 31.25u 14.4u 31.25u 14.42u 20u)
RTH   VDDA  ITH   1g

* tester clock 20 MHz, the sequencer's rated rate, and test enable
VCLK  CLKS  0     pulse(0 {vddd} 50n 1n 1n 24n 50n)
RCLK  CLKS  TCLK  50
VEN   ENS   0     pwl(0 0 300n 0 301n {vddd})
REN   ENS   TEST_EN 1k
CEN   TEST_EN 0   10f

XDUT  VDDA VDDD 0 INP INN IBIAS VOUT ITEST ITH TCLK SEL0 SEL1 SEL2 CHOP TEN CMP dorms

* sequencer RTL through d_cosim, bits in port order, vectors MSB first
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
AIN   [TCLK TEST_EN CMP] [DCLK DTEST_EN DCMP] to_logic
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dorms_seq.vvp"] delay=0.3n
ASEQ  [DCLK DTEST_EN DCMP] [DSEL2 DSEL1 DSEL0 DCHOP DTEN DPASS2 DPASS1 DPASS0 DDONE] sequencer

* sequencer outputs at VDDD, 0.2 ns edges, 1 kohm drive
.model to_vddd dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n
AOUT  [DSEL2 DSEL1 DSEL0 DCHOP DTEN DPASS2 DPASS1 DPASS0 DDONE]
+     [ASEL2 ASEL1 ASEL0 ACHOP ATEN PASS2 PASS1 PASS0 DONE] to_vddd
RSEL0 ASEL0 SEL0  1k
RSEL1 ASEL1 SEL1  1k
RSEL2 ASEL2 SEL2  1k
RCHOP ACHOP CHOP  1k
RTEN  ATEN  TEN   1k

* loads
RL    VOUT  0     10meg
CL    VOUT  0     2p
CCMP  CMP   0     5f
CP0   PASS0 0     50f
CP1   PASS1 0     50f
CP2   PASS2 0     50f
CDN   DONE  0     50f

* ngspice cuts trtol to 1 when XSPICE devices are present, which nearly
* doubles the run time of this bench. The default of 7 is restored here
* because the figures are settled pass bits, and at tt they agreed with a
* run at trtol 1.
.options xtrtol=7

* KLU solves this deck in about three quarters of the time of the default
* solver. It is chosen only in the long benches, because it stopped on
* "timestep too small" in zero_input at ss, 3.6 V and -40 C. The figures
* here are pass bits with the threshold 20 % or more from the reading, so
* reltol 1e-3 is enough. It halves the run time, and every corner gave the
* same bits as with 1e-4.
.options klu reltol=1e-3

* The third level's decisions end at 20.85 us.
.control
save v(pass0) v(pass1) v(pass2) v(done) v(vddd)
tran 1n 21.2u 0 1n
meas tran p0 find v(pass0) at=21.1u
meas tran p1 find v(pass1) at=21.1u
meas tran p2 find v(pass2) at=21.1u
meas tran dn find v(done) at=21.1u
meas tran vd find v(vddd) at=21.1u
* an undefined bit sits at mid supply and counts as wrong either way
let high = 0.9*vd
let low = 0.1*vd
let wrong_bits = (p0 lt high) + (p1 gt low) + (p2 lt high) + (dn lt high)
echo "wrong_bits = $&wrong_bits"
.endc
.end
