colnotch step response against the difference equation of its capacitors
* A 1.2 V differential step (0.6 V a side) enters in the middle of p1 of cycle 30 and is held 200 cycles.
* The post script samples the output at the end of every p2 and compares it with the
* ideal response of the core's MIM devices as this run's ngspice evaluates them, and with the
* real-number model run on the same sampled input, with hold released on the same edge.

.param vdd=1.8
.param period=7.8125u
.param tstep={30*period + period/4}
.param tend={232*period}
.param swing=0.6

.include ../ip/colnotch.spice

* supplies and references
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 10u
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 100

* The clock repeats from the middle of its high phase. A PULSE repeats from the start of its
* rise, where ngspice's rounding of time after 2^-7 s (1000 cycles) can skip the breakpoint at
* the end of the rise, so the edge is crossed in one step and the kit flip-flops may reset.
* clock and enable, through the driving pad's resistance
vclk clk_src 0 pwl(0 0 5n {vdd} {period/4} {vdd} {period/2} {vdd} {period/2+5n} 0 {period} 0
+ {period+5n} {vdd} {5*period/4} {vdd}) r={period/4}
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 1u 0 1.005u {vdd})
ren en_src en 1k

* input step from a 1 kOhm source
vinp inp_src 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+20n} {vdd/2+swing})
vinn inn_src 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+20n} {vdd/2-swing})
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut vdd vss ibias vcm en clk inp inn outp outn colnotch

* ADC sampling capacitors
cadcp outp 0 2p
cadcn outn 0 2p

* The sparse solver in place of KLU. With KLU, ngspice solved the hold flip-flop into reset on a
* phase edge in one mismatch sample at tt, and with the sparse solver it did not.
.option sparse

.save v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(inp) v(inn) v(xdut.hold) i(vsup)
.tran 2n {tend} 0 200n

.meas tran isupply avg i(vsup) from={tstep} to={tend}
.meas tran power_mw param='-isupply*vdd*1000'
.meas tran period_s param='period'
.meas tran step_time_s param='tstep'

* quit ends the batch run here, so that ngspice does not run the transient a second time
.control
set num_threads=1
run
wrdata step.dat v(outp)-v(outn) v(inp)-v(inn) v(xdut.o1p)-v(xdut.o1n) v(xdut.hold)
quit
.endc

.end
