colnotch supply ramp with en already high
* vdd ramps in 10 us with en tied to it through the pad, so the sequencer's flip-flops are
* never cleared and wake in whatever state the ramp leaves them. The run lasts 500 cycles
* after the ramp, long enough for the summing nodes to come back without a hold. The post
* script reports the sequencer's state and when each output and summing node is back.

.param vdd=1.8
.param period=7.8125u
.param tramp=10u
.param tend={tramp + 500*period}

.include ../ip/colnotch.spice

* supply ramp and references
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vgnd vss 0 0
ibias vdd ibias 10u
vvcm vcm_src 0 pwl(0 0 {tramp} {vdd/2})
rvcm vcm_src vcm 100

* The clock repeats from the middle of its high phase. A PULSE repeats from the start of its
* rise, where ngspice's rounding of time after 2^-7 s (1000 cycles) can skip the breakpoint at
* the end of the rise, so the edge is crossed in one step and the kit flip-flops may reset.
* clock, and en tied high through the pad
vclk clk_src 0 pwl(0 0 5n {vdd} {period/4} {vdd} {period/2} {vdd} {period/2+5n} 0 {period} 0
+ {period+5n} {vdd} {5*period/4} {vdd}) r={period/4}
rclk clk_src clk 1k
ren vdd en 1k

* quiet input at the common mode, from a 1 kOhm source
vin in_src 0 pwl(0 0 {tramp} {vdd/2})
rinp in_src inp 1k
rinn in_src inn 1k

xdut vdd vss ibias vcm en clk inp inn outp outn colnotch

* ADC sampling capacitors
cadcp outp 0 2p
cadcn outn 0 2p

* The sparse solver in place of KLU. With KLU, ngspice solved the hold flip-flop into reset on a
* phase edge in one mismatch sample at tt, and with the sparse solver it did not.
.option sparse

.save v(vdd) v(vcm) v(outp) v(outn) v(xdut.run) v(xdut.hold) v(xdut.vcmi)
+ v(xdut.o1p) v(xdut.o1n) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
.tran 2n {tend} 0 50n

.meas tran period_s param='period'
.meas tran ramp_end_s param='tramp'

* quit ends the batch run here, so that ngspice does not run the transient a second time
.control
set num_threads=1
run
wrdata ramp.dat v(vdd) v(xdut.run) v(xdut.hold) v(outp)-v(outn) (v(outp)+v(outn))/2 v(xdut.o1p)-v(xdut.o1n) (v(xdut.o1p)+v(xdut.o1n))/2 v(xdut.s1p)-v(xdut.s1n) (v(xdut.s1p)+v(xdut.s1n))/2 v(xdut.s2p)-v(xdut.s2n) (v(xdut.s2p)+v(xdut.s2n))/2 v(xdut.vcmi) v(vcm)
quit
.endc

.end
