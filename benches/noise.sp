colnotch noise of each OTA in its phase networks, for the dynamic range estimate
* ngspice has no periodic noise analysis, so the post script estimates the dynamic range from
* .noise of both OTAs held in the network of each phase, plus kT/C of the switched capacitors.
* Network p1 has OTA1 transferring (D, C, G on s1) and OTA2 holding (B, I on s2). Network p2
* has OTA2 transferring (B, E, A from o1, I on s2), OTA1 holding (D on s1) and C sampling o2.

.param vdd=1.8

.include ../ip/colnotch_bias.spice
.include ../ip/colnotch_ota.spice

* per side at nominal cap, from ip/colnotch_captable.csv (the post script checks them)
.param cd=49.2150415p cg=49.9968f cc=1.198542p cb=11.99973p ci=5.999865p ca=51.2318f ce=169.1282f

* node-side plate stray of each switched capacitor, as in the calculator
.param cplate=8f
* summing-node wire and three switch junctions
.param cnode=22.4f
* output wires, and the CMFB's sense capacitors and its refresh capacitors shared in p2
.param cwire1=60f cwire2=80f csense=0.5p crefresh=0.25p
* ADC sampling capacitor
.param cadc=2p

* supplies and references
vsup vdd 0 {vdd}
vgnd vss 0 0
vvcm vcm 0 {vdd/2}
vin in 0 dc {vdd/2} ac 1

* Summing nodes float in a static phase, so each gets a noiseless 100 GOhm to vcmi. Its pole
* sits below 0.2 Hz, far under the band.
* The switched CMFB has no static state for .noise, so a noiseless bench loop holds each OTA's
* output common mode at vcm through cmc. It sees the common mode only.

* network p1
ibias1 vdd p1_ibias 10u
xbias1 vdd vss p1_ibias vdd p1_vbp p1_vbpc p1_vbnc p1_vbn p1_vcmi colnotch_bias
xota11 vdd vss p1_s1n p1_s1p p1_o1p p1_o1n p1_cmc1 p1_vbp p1_vbpc p1_vbnc p1_vbn colnotch_ota
xota21 vdd vss p1_s2n p1_s2p p1_o2p p1_o2n p1_cmc2 p1_vbp p1_vbpc p1_vbnc p1_vbn colnotch_ota
bcm11 p1_cmc1 0 v=v(p1_vbn) + 100*((v(p1_o1p) + v(p1_o1n))/2 - v(vcm))
bcm21 p1_cmc2 0 v=v(p1_vbn) + 100*((v(p1_o2p) + v(p1_o2n))/2 - v(vcm))

cd1p p1_o1p p1_s1p {cd}
cd1n p1_o1n p1_s1n {cd}
cc1p vcm p1_s1p {cc}
cc1n vcm p1_s1n {cc}
cg1p vcm p1_s1p {cg}
cg1n vcm p1_s1n {cg}
cs11p p1_s1p vss {cnode + 2*cplate}
cs11n p1_s1n vss {cnode + 2*cplate}
rs11p p1_s1p p1_vcmi 100g noisy=0
rs11n p1_s1n p1_vcmi 100g noisy=0
co11p p1_o1p vss {cwire1 + csense}
co11n p1_o1n vss {cwire1 + csense}

cb1p p1_o2p p1_s2p {cb}
cb1n p1_o2n p1_s2n {cb}
ci1p in p1_s2p {ci}
ci1n in p1_s2n {ci}
cs21p p1_s2p vss {cnode}
cs21n p1_s2n vss {cnode}
rs21p p1_s2p p1_vcmi 100g noisy=0
rs21n p1_s2n p1_vcmi 100g noisy=0
co21p p1_o2p vss {cwire2 + csense + cadc}
co21n p1_o2n vss {cwire2 + csense + cadc}

* network p2
ibias2 vdd p2_ibias 10u
xbias2 vdd vss p2_ibias vdd p2_vbp p2_vbpc p2_vbnc p2_vbn p2_vcmi colnotch_bias
xota12 vdd vss p2_s1n p2_s1p p2_o1p p2_o1n p2_cmc1 p2_vbp p2_vbpc p2_vbnc p2_vbn colnotch_ota
xota22 vdd vss p2_s2n p2_s2p p2_o2p p2_o2n p2_cmc2 p2_vbp p2_vbpc p2_vbnc p2_vbn colnotch_ota
bcm12 p2_cmc1 0 v=v(p2_vbn) + 100*((v(p2_o1p) + v(p2_o1n))/2 - v(vcm))
bcm22 p2_cmc2 0 v=v(p2_vbn) + 100*((v(p2_o2p) + v(p2_o2n))/2 - v(vcm))

cd2p p2_o1p p2_s1p {cd}
cd2n p2_o1n p2_s1n {cd}
cs12p p2_s1p vss {cnode}
cs12n p2_s1n vss {cnode}
rs12p p2_s1p p2_vcmi 100g noisy=0
rs12n p2_s1n p2_vcmi 100g noisy=0
co12p p2_o1p vss {cwire1 + csense + crefresh}
co12n p2_o1n vss {cwire1 + csense + crefresh}

ca2p p2_o1p p2_s2p {ca}
ca2n p2_o1n p2_s2n {ca}
cb2p p2_o2p p2_s2p {cb}
cb2n p2_o2n p2_s2n {cb}
ce2p p2_o2p p2_s2p {ce}
ce2n p2_o2n p2_s2n {ce}
ci2p in p2_s2p {ci}
ci2n in p2_s2n {ci}
cc2p p2_o2p p2_vcmi {cc}
cc2n p2_o2n p2_vcmi {cc}
cs22p p2_s2p vss {cnode + 2*cplate}
cs22n p2_s2n vss {cnode + 2*cplate}
rs22p p2_s2p p2_vcmi 100g noisy=0
rs22n p2_s2n p2_vcmi 100g noisy=0
co22p p2_o2p vss {cwire2 + csense + crefresh + cadc}
co22n p2_o2n vss {cwire2 + csense + crefresh + cadc}

* Differential charge that A and E leave on node 2 when they open at the end of p2, over 1 pF.
* One probe keeps the correlation of o1, o2 and s2, which nearly cancel in it.
bq2 p2_q2 0 v=(ca*v(p2_o1p,p2_o1n) + ce*v(p2_o2p,p2_o2n) - (ca + ce + 2*cplate)*v(p2_s2p,p2_s2n))/1p

* temperature for kT/C
btemp temp_sense 0 v=temper

* KLU has no noise analysis
.option sparse

.control
set num_threads=1
op
let temp_c = v(temp_sense)
print temp_c
* A failed operating point would leave the outputs off vcm and apart.
let op_error_mv = 1000*(abs(v(p1_o1p) + v(p1_o1n) - 2*v(vcm)) + abs(v(p1_o2p) + v(p1_o2n) - 2*v(vcm)) + abs(v(p2_o1p) + v(p2_o1n) - 2*v(vcm)) + abs(v(p2_o2p) + v(p2_o2n) - 2*v(vcm)) + abs(v(p1_o1p) - v(p1_o1n)) + abs(v(p1_o2p) - v(p1_o2n)) + abs(v(p2_o1p) - v(p2_o1n)) + abs(v(p2_o2p) - v(p2_o2n)))
print op_error_mv
show c : capacitance > capacitors.txt

noise v(p1_s1p,p1_s1n) vin dec 25 1 10g
setplot noise1
wrdata noise_p1_s1.dat onoise_spectrum

noise v(p1_o2p,p1_o2n) vin dec 25 1 10g
setplot noise3
wrdata noise_p1_o2.dat onoise_spectrum

noise v(p2_o2p,p2_o2n) vin dec 25 1 10g
setplot noise5
wrdata noise_p2_o2.dat onoise_spectrum

noise v(p2_q2) vin dec 25 1 10g
setplot noise7
wrdata noise_p2_q2.dat onoise_spectrum
quit
.endc

.end
