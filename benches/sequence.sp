colnotch sequencer and clock generator late in a long run
* vdd ramps with en low and the clock stopped, the clock starts at 2^-6 s (15.625 ms) in window 0
* and 4 ms (512 cycles) later in window 1, and en rises 20 us after the clock and stays high for
* 250 cycles. The post script counts the holds after the first, the falls of run, the missed p1
* pulses and the clock edges that ngspice crossed in fewer than three steps, all of which must be
* zero, and times the first hold. The windows lie where the cycles of a 3000-cycle run do, since
* ngspice's rounding of time grows with it, and they run side by side.

.param vdd=1.8
.param window=0
.param period=7.8125u
.param cycles=250
* The post reads the clock's start from the log, where ngspice prints six digits, so the
* windows start on round times.
.param tclk={15.625m+window*4m}
.param ton={tclk + 20u}
.param tend={ton + cycles*period}

.include ../ip/colnotch_clkgen.spice

* supply ramp
vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0

* The clock repeats from the middle of its high phase. A PULSE repeats from the start of its
* rise, where ngspice's rounding of time after 2^-7 s (1000 cycles) can skip the breakpoint at
* the end of the rise, so the edge is crossed in one step and the kit flip-flops may reset.
* clock and enable, through the driving pad's resistance
vclk clk_src 0 pwl(0 0 5n {vdd} {period/4} {vdd} {period/2} {vdd} {period/2+5n} 0 {period} 0
+ {period+5n} {vdd} {5*period/4} {vdd}) r={period/4} td={tclk}
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 {ton} 0 {ton+5n} {vdd})
ren en_src en 1k

xseq vdd vss clk en run hold hold_n colnotch_seq
xclkgen vdd vss clk run p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n colnotch_clkgen

* switch gates and wiring as in the filter
cp1 p1 vss 1.15p
cp1n p1_n vss 1.15p
cp1d p1d vss 1.15p
cp1dn p1d_n vss 1.15p
cp2 p2 vss 1.15p
cp2n p2_n vss 1.15p
cp2d p2d vss 1.15p
cp2dn p2d_n vss 1.15p
chold hold vss 150f
choldn hold_n vss 150f

* The sparse solver in place of KLU. With KLU, ngspice solved the hold flip-flop into reset on a
* phase edge in one mismatch sample at tt, and with the sparse solver it did not.
.option sparse

.save v(hold) v(run) v(p1)
* A 1.5 us step limit keeps the idle 15.6 ms cheap and stays under the quarter period between
* the clock's repeat point and its next edge.
.tran 20n {tend} 0 1.5u

.meas tran period_s param='period'
.meas tran enable_s param='ton'
.meas tran clock_start_s param='tclk'
.meas tran clock_edge_s param='5n'
.meas tran supply_v param='vdd'

* quit ends the batch run here, so that ngspice does not run the transient a second time
.control
set num_threads=1
run
wrdata sequence.dat v(hold) v(run) v(p1)
quit
.endc

.end
