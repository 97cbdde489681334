colnotch sequencer and clock generator over a thousand cycles
* vdd ramps with en low, en rises at 20 us and stays high for 1000 cycles. The post script counts
* the holds after the first, the falls of run and the missed p1 pulses, all of which must be zero.

.param vdd=1.8
.param period=7.8125u
.param ton=20u
.param cycles=1000
.param tend={ton + cycles*period}

.include ../ip/colnotch_clkgen.spice

* supply ramp
vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0

* clock and enable, through the driving pad's resistance
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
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

* The filter benches run with this step limit, so the flip-flops see the same time steps.
.save v(hold) v(run) v(p1)
* ngspice's first step after each clock breakpoint is an eighth of this print step. At 20 ns it
* crossed the 5 ns clock edge in two 2.5 ns steps and could solve every kit flip-flop into its
* reset state at once, so the step is 2 ns.
.tran 2n {tend} 0 200n

.meas tran period_s param='period'
.meas tran enable_s param='ton'
.meas tran supply_v param='vdd'

* quit ends the batch run here, so that ngspice does not run the transient a second time
.control
run
wrdata sequence.dat v(hold) v(run) v(p1)
quit
.endc

.end
