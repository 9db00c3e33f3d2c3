# ==========================================================================
# constraint.sdc  timing of the test-mode sequencer
# ==========================================================================

current_design dorms_seq

# --------------------------------------------------------------------------
# Clock
# --------------------------------------------------------------------------
# TCLK is closed at 20 MHz, twice the bench clock, to leave margin at slow.

set clk_period 50.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# --------------------------------------------------------------------------
# Drivers and loads
# --------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each level-shifter input carries an 8u/0.45u hv gate beside its lv inverter.
set_load 0.025 [get_ports {sel[*] chop ten}]
set_load 0.050 [get_ports {pass[*] done}]

set_max_fanout 8 [current_design]

# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------
# CMP and TEST_EN are timed as asynchronous inputs. The comparator's SR latch
# resolves a 1 mV input late in the cycle and the tester drives TEST_EN at
# will, so both only reach synchroniser flops (CMP its two-flop synchroniser,
# TEST_EN the clear of the reset synchroniser). Each keeps a bound of a fifth
# of the period on its wire, and its hold check is removed because a late
# edge only costs one more cycle in the synchroniser.

set async_inputs [get_ports {cmp test_en}]
set_input_delay 0.0 -clock clk $async_inputs

# asynchronous inputs, data bound only
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# --------------------------------------------------------------------------
# Outputs
# --------------------------------------------------------------------------
# SEL, CHOP and TEN feed the level shifters, whose 5 ns delay is budgeted
# with margin. PASS and DONE are read by the tester after the sequence.

set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min  0.0 -clock clk [all_outputs]
