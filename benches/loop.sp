colnotch loop gain of both OTAs and both CMFBs in their transfer phases
* Copy a has p1 frozen high (integrator 1 transfers), copy b p2. Each loop is opened at a gate
* and measured by voltage and current injection, T = (Tv Ti - 1)/(Tv + Ti + 2), because voltage
* injection alone overstates the CM loop: the cmc node is no lower in impedance than the sink gates.

.param vdd=1.8

.include ../ip/colnotch_bias.spice
.include ../ip/colnotch_ota.spice
.include ../ip/colnotch_cmfb.spice
.include ../ip/colnotch_core.spice

* filter with its loops opened at the OTA gates (g*) and the cmc gates (c*g)
.subckt loop_filter vdd vss ibias vcm inp inn en p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n hold hold_n
+ s1p s1n g1p g1n c1 c1g s2p s2n g2p g2n c2 c2g o1p o1n o2p o2n

xbias vdd vss ibias en vbp vbpc vbnc vbn vcmi colnotch_bias
xcore vdd vss inp inn vcm vcmi s1p s1n o1p o1n s2p s2n o2p o2n
+ p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n hold hold_n colnotch_core

xota1 vdd vss g1n g1p o1p o1n c1g vbp vbpc vbnc vbn colnotch_ota
xcmfb1 vdd vss o1p o1n c1 vcm vbn p1 p1_n p2 p2_n hold hold_n colnotch_cmfb
xota2 vdd vss g2n g2p o2p o2n c2g vbp vbpc vbnc vbn colnotch_ota
xcmfb2 vdd vss o2p o2n c2 vcm vbn p1 p1_n p2 p2_n hold hold_n colnotch_cmfb

* estimated wire loads, heavier than the top level's (10 fF on each summing node, 20 fF on each
* output, 50 fF on vcmi and vbn), so that the phase margins hold with room for the OTAs' own
* wiring, which no layout gives yet
cws1p s1p vss 20f
cws1n s1n vss 20f
cws2p s2p vss 20f
cws2n s2n vss 20f
cwo1p o1p vss 60f
cwo1n o1n vss 60f
cwo2p o2p vss 80f
cwo2n o2n vss 80f
cwcmc1 c1 vss 10f
cwcmc2 c2 vss 10f
cwvcmi vcmi vss 200f
cwvbn vbn vss 50f

* ADC sampling capacitors
cadcp o2p vss 2p
cadcn o2n vss 2p

* Bench-only DC paths. With the phases frozen the summing nodes and cmc hold charge only,
* so each gets 1 GOhm to a controlled source that sets the level the clocked circuit keeps:
* summing nodes at vcmi with the differential output nulled, cmc at vbn plus the output CM
* error, as the refresh capacitors do. Below 200 Hz only, far under every crossover.
rdc1p s1p dc1p 1g
rdc1n s1n dc1n 1g
edc1p dc1p 0 vol='v(vcmi) + v(o1p) - v(o1n)'
edc1n dc1n 0 vol='v(vcmi) - v(o1p) + v(o1n)'
rdc2p s2p dc2p 1g
rdc2n s2n dc2n 1g
edc2p dc2p 0 vol='v(vcmi) + v(o2p) - v(o2n)'
edc2n dc2n 0 vol='v(vcmi) - v(o2p) + v(o2n)'
rdcc1 c1 dcc1 1g
edcc1 dcc1 0 vol='(v(o1p) + v(o1n))/2 - v(vcm) + v(vbn)'
rdcc2 c2 dcc2 1g
edcc2 dcc2 0 vol='(v(o2p) + v(o2n))/2 - v(vcm) + v(vbn)'

.ends loop_filter

* supplies and references
vsup vdd 0 {vdd}
vgnd vss 0 0
ibiasa vdd ibiasa 10u
ibiasb vdd ibiasb 10u
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 100
ven en 0 {vdd}

* quiet input at the common mode, from a 1 kOhm source
vin in_src 0 {vdd/2}
rinp in_src inp 1k
rinn in_src inn 1k

* frozen phases and hold released
vhi hi 0 {vdd}
vlo lo 0 0

* copy a: p1 high, integrator 1 transfers
xa vdd vss ibiasa vcm inp inn en hi lo hi lo lo hi lo hi lo hi
+ s1pa s1na g1pa g1na c1a c1ga s2pa s2na s2pa s2na c2a c2a o1pa o1na o2pa o2na loop_filter
vja1p g1pa s1pa dc 0 ac 0
vja1n g1na s1na dc 0 ac 0
ija1p 0 g1pa dc 0 ac 0
ija1n 0 g1na dc 0 ac 0
vjac c1ga c1a dc 0 ac 0
ijac 0 c1ga dc 0 ac 0

* copy b: p2 high, integrator 2 transfers
xb vdd vss ibiasb vcm inp inn en lo hi lo hi hi lo hi lo lo hi
+ s1pb s1nb s1pb s1nb c1b c1b s2pb s2nb g2pb g2nb c2b c2gb o1pb o1nb o2pb o2nb loop_filter
vjb2p g2pb s2pb dc 0 ac 0
vjb2n g2nb s2nb dc 0 ac 0
ijb2p 0 g2pb dc 0 ac 0
ijb2n 0 g2nb dc 0 ac 0
vjbc c2gb c2b dc 0 ac 0
ijbc 0 c2gb dc 0 ac 0

.control
set num_threads=1
op
let analog_power_mw = -i(vsup)*v(vdd)*1000/2
print analog_power_mw
* differential voltage injection
alter vja1p acmag=0.5
alter vja1n acmag=0.5
alter @vja1n[acphase]=180
alter vjb2p acmag=0.5
alter vjb2n acmag=0.5
alter @vjb2n[acphase]=180
ac dec 20 0.01 1g
set pdv = $curplot
* differential current injection
alter vja1p acmag=0
alter vja1n acmag=0
alter vjb2p acmag=0
alter vjb2n acmag=0
alter ija1p acmag=0.5
alter ija1n acmag=0.5
alter @ija1n[acphase]=180
alter ijb2p acmag=0.5
alter ijb2n acmag=0.5
alter @ijb2n[acphase]=180
ac dec 20 0.01 1g
set pdi = $curplot
* common-mode voltage injection
alter ija1p acmag=0
alter ija1n acmag=0
alter ijb2p acmag=0
alter ijb2n acmag=0
alter vjac acmag=1
alter vjbc acmag=1
ac dec 20 0.01 1g
set pcv = $curplot
* common-mode current injection
alter vjac acmag=0
alter vjbc acmag=0
alter ijac acmag=1
alter ijbc acmag=1
ac dec 20 0.01 1g
set pci = $curplot

* OTA gain at 0.01 Hz, outputs over its own gates
setplot $pdv
let g1 = db((v(o1pa) - v(o1na))/(v(g1na) - v(g1pa)))
let g2 = db((v(o2pb) - v(o2nb))/(v(g2nb) - v(g2pb)))
let gain_ota1_db = g1[0]
let gain_ota2_db = g2[0]
print gain_ota1_db gain_ota2_db

* loop gains
setplot $pci
let tv1 = -({$pdv}.v(s1pa) - {$pdv}.v(s1na))/({$pdv}.v(g1pa) - {$pdv}.v(g1na))
let is1 = -({$pdi}.i(vja1p) - {$pdi}.i(vja1n))
let ti1 = -is1/(is1 + 1)
let tv2 = -({$pdv}.v(s2pb) - {$pdv}.v(s2nb))/({$pdv}.v(g2pb) - {$pdv}.v(g2nb))
let is2 = -({$pdi}.i(vjb2p) - {$pdi}.i(vjb2n))
let ti2 = -is2/(is2 + 1)
let tvc1 = -{$pcv}.v(c1a)/{$pcv}.v(c1ga)
let isc1 = -{$pci}.i(vjac)
let tic1 = -isc1/(isc1 + 1)
let tvc2 = -{$pcv}.v(c2b)/{$pcv}.v(c2gb)
let isc2 = -{$pci}.i(vjbc)
let tic2 = -isc2/(isc2 + 1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tc1 = (tvc1*tic1 - 1)/(tvc1 + tic1 + 2)
let tc2 = (tvc2*tic2 - 1)/(tvc2 + tic2 + 2)
let t1db = db(t1)
let t2db = db(t2)
let tc1db = db(tc1)
let tc2db = db(tc2)
let t1pm = 180 + cph(t1)*180/pi
let t2pm = 180 + cph(t2)*180/pi
let tc1pm = 180 + cph(tc1)*180/pi
let tc2pm = 180 + cph(tc2)*180/pi
meas ac fc_ota1_hz when t1db=0 fall=1
meas ac fc_ota2_hz when t2db=0 fall=1
meas ac fc_cm1_hz when tc1db=0 fall=1
meas ac fc_cm2_hz when tc2db=0 fall=1
meas ac pm_ota1_deg find t1pm at=$&fc_ota1_hz
meas ac pm_ota2_deg find t2pm at=$&fc_ota2_hz
meas ac pm_cm1_deg find tc1pm at=$&fc_cm1_hz
meas ac pm_cm2_deg find tc2pm at=$&fc_cm2_hz
wrdata loop.dat t1 t2 tc1 tc2
quit
.endc

.end
