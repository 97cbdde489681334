colnotch output common mode after enable
* vdd ramps with en low, en rises at 20 us and falls after 50 cycles, then rises again
* after 10 cycles low and stays high for 250 cycles. The post script samples both OTAs'
* output common mode once a cycle and counts the cycles from each rising en until it stays
* within 5 mV of its final value, taken over the last 10 cycles of the run.

.param vdd=1.8
.param period=7.8125u
.param ton1=20u
.param toff={ton1 + 50*period}
.param ton2={toff + 10*period}
.param tend={ton2 + 250*period}

.include ../ip/colnotch.spice

* supply ramp and references
vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0
ibias vdd ibias 10u
vvcm vcm_src 0 pwl(0 0 10u {vdd/2})
rvcm vcm_src vcm 100

* The clock repeats from the middle of its high phase. A PULSE repeats from the start of its
* rise, where ngspice's rounding of time after 2^-7 s (1000 cycles) can skip the breakpoint at
* the end of the rise, so the edge is crossed in one step and the kit flip-flops may reset.
* clock and enable
vclk clk_src 0 pwl(0 0 5n {vdd} {period/4} {vdd} {period/2} {vdd} {period/2+5n} 0 {period} 0
+ {period+5n} {vdd} {5*period/4} {vdd}) r={period/4}
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 {ton1} 0 {ton1+5n} {vdd} {toff} {vdd} {toff+5n} 0 {ton2} 0 {ton2+5n} {vdd})
ren en_src en 1k

* quiet input at the common mode, from a 1 kOhm source
vin in_src 0 pwl(0 0 10u {vdd/2})
rinp in_src inp 1k
rinn in_src inn 1k

xdut vdd vss ibias vcm en clk inp inn outp outn colnotch

* ADC sampling capacitors
cadcp outp 0 2p
cadcn outn 0 2p

* The sparse solver in place of KLU. With KLU, ngspice solved the hold flip-flop into reset on a
* phase edge in one mismatch sample at tt, and with the sparse solver it did not.
.option sparse

.save v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(vcm)
.tran 2n {tend} 0 200n

.meas tran period_s param='period'
.meas tran enable1_s param='ton1'
.meas tran disable_s param='toff'
.meas tran enable2_s param='ton2'

* quit ends the batch run here, so that ngspice does not run the transient a second time
.control
set num_threads=1
run
wrdata enable.dat (v(xdut.o1p)+v(xdut.o1n))/2 (v(outp)+v(outn))/2 v(vcm)
quit
.endc

.end
