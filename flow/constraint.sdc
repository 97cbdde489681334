# colnotch_seq, in the flow and in the bench's own timing at each corner
current_design colnotch_seq

# Clock
# 128 kHz from a pad, through 1 kOhm with 5 ns edges. OpenSTA takes either a drive resistance or
# an input slew on a port, so only the edge is given. 1 kOhm into the few fF of the first buffer
# adds under 10 ps, common to every register. That buffer sees the whole 5 ns edge, beyond the
# Liberty's 1.5 ns tables, so its delay is extrapolated.
create_clock -name clk -period 7812.5 [get_ports clk]
set_input_transition 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Enable
# en is asynchronous and clears every flip-flop. Its release is safe at any clock edge, because
# each flip-flop but en_meta then has D equal to its cleared Q, and en_meta is the first stage of
# the synchroniser. So removal is not checked, and recovery keeps only a bound of 100 ns, which
# catches a stray long route. The clear through to run, hold and hold_n is asynchronous in the
# analog blocks too, and OpenSTA leaves clear arcs untimed by default.
set_input_transition 5.0 [get_ports en]
set_input_delay 0 -clock clk [get_ports en]
set_max_delay 100 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# Outputs to the analog blocks
# run goes to the clock generator, hold and hold_n across the core to both CMFBs: about 200 um of
# wire (50 fF) and the gates of the hold switches. The flip-flops switch on the falling edge of clk,
# and the clock generator latches run while clk is low, so every output must settle before clk
# rises again. 100 ns of that half period are left to the clock generator and the hold switches.
set_load 0.1 [all_outputs]
set_output_delay -max 100 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
