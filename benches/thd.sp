colnotch distortion at 1 kHz and full scale
* A 1 kHz sine of 1.2 Vpp differential runs from the start. The bench script takes 512 cycles
* (four periods) from 800 cycles after hold opens, sampled where the ADC samples, fits out the
* poles' transient, and runs the real-number model on the same sampled input.

.param vdd=1.8
.param period=7.8125u
.param cycles=1324
.param tend={cycles*period}
.param swing=0.3

.include ../ip/colnotch.spice

* supplies and references
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 10u
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 100

* clock from the middle of its high phase, as in the step bench, and enable
vclk clk_src 0 pwl(0 0 5n {vdd} {period/4} {vdd} {period/2} {vdd} {period/2+5n} 0 {period} 0
+ {period+5n} {vdd} {5*period/4} {vdd}) r={period/4}
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 1u 0 1.005u {vdd})
ren en_src en 1k

* full-scale sine from a 1 kOhm source
vinp inp_src 0 sin({vdd/2} {swing} 1k)
vinn inn_src 0 sin({vdd/2} {-swing} 1k)
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut vdd vss ibias vcm en clk inp inn outp outn colnotch

* ADC sampling capacitors
cadcp outp 0 2p
cadcn outn 0 2p

* the sparse solver, as in the step bench, and the notch bench's charge tolerance, under the
* extracted core's numerical kicks
.option sparse chgtol=1e-18

.save v(outp) v(outn) v(inp) v(inn) v(xdut.hold)
.tran 2n {tend} 0 200n

.meas tran period_s param='period'

.control
set num_threads=1
run
wrdata thd.dat v(outp)-v(outn) v(inp)-v(inn) v(xdut.hold)
quit
.endc

.end
