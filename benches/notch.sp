colnotch attenuation at 60.0 Hz against 1 kHz
* 60.0 Hz at 0.45 V and 1 kHz at 0.15 V differential peak run together from the start. The bench
* script fits both tones and the poles' transient to 2000 cycles from 400 cycles after hold opens,
* sampled where the ADC samples, and runs the real-number model on the same sampled input.

.param vdd=1.8
.param period=7.8125u
.param cycles=2412
.param tend={cycles*period}
.param notch=0.45
.param reference=0.15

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

* both tones from a 1 kOhm source
vinp inp_notch 0 sin({vdd/2} {notch/2} 60)
vinp2 inp_src inp_notch sin(0 {reference/2} 1k)
vinn inn_notch 0 sin({vdd/2} {-notch/2} 60)
vinn2 inn_src inn_notch sin(0 {-reference/2} 1k)
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut vdd vss ibias vcm en clk inp inn outp outn colnotch

* ADC sampling capacitors
cadcp outp 0 2p
cadcn outn 0 2p

* The sparse solver, as in the step bench, and a charge tolerance a hundred times under the
* header's. At ff_hot the extracted core's output wandered by 3 uV rms from charge kicks of about
* 1e-16 C at random cycles, which the notch's 40 uV cannot stand, and 1e-18 took it to 1 uV.
.option sparse chgtol=1e-18

.save v(outp) v(outn) v(inp) v(inn) v(xdut.hold)
.tran 2n {tend} 0 200n

.meas tran period_s param='period'

.control
set num_threads=1
run
wrdata notch.dat v(outp)-v(outn) v(inp)-v(inn) v(xdut.hold)
quit
.endc

.end
