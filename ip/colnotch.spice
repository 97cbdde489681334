* colnotch top level
* en must be low while vdd ramps: the sequencer's flip-flops are cleared only by en.

.subckt colnotch vdd vss ibias vcm en clk inp inn outp outn

* bias and vcmi
xbias vdd vss ibias en vbp vbpc vbnc vbn vcmi colnotch_bias

* sequencer and phases
xseq vdd vss clk en run hold hold_n colnotch_seq
xclkgen vdd vss clk run p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n colnotch_clkgen

* capacitor arrays and switches
* The output pair is crossed here (outp on o2n), because the loop is inverting from the input
* to o2 and we want a non-inverting passband.
xcore vdd vss inp inn vcm vcmi s1p s1n o1p o1n s2p s2n outn outp
+ p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n hold hold_n colnotch_core

* integrator 1
xota1 vdd vss s1n s1p o1p o1n cmc1 vbp vbpc vbnc vbn colnotch_ota
xcmfb1 vdd vss o1p o1n cmc1 vcm vbn p1 p1_n p2 p2_n hold hold_n colnotch_cmfb

* integrator 2
xota2 vdd vss s2n s2p outn outp cmc2 vbp vbpc vbnc vbn colnotch_ota
xcmfb2 vdd vss outn outp cmc2 vcm vbn p1 p1_n p2 p2_n hold hold_n colnotch_cmfb

* estimated wire loads
* The core's own wiring comes with its extracted layout. These stand for the runs between blocks
* that are not drawn yet: the core's edge to its OTAs (summing nodes and outputs, about 50 um), the
* clock generator, sequencer and bias to the core's edge and on to both CMFBs (about 200 um), and
* the bias to the OTAs.
cws1p s1p vss 10f
cws1n s1n vss 10f
cws2p s2p vss 10f
cws2n s2n vss 10f
cwo1p o1p vss 20f
cwo1n o1n vss 20f
cwo2p outn vss 20f
cwo2n outp vss 20f
cwcmc1 cmc1 vss 10f
cwcmc2 cmc2 vss 10f
cwp1 p1 vss 50f
cwp1n p1_n vss 50f
cwp1d p1d vss 50f
cwp1dn p1d_n vss 50f
cwp2 p2 vss 50f
cwp2n p2_n vss 50f
cwp2d p2d vss 50f
cwp2dn p2d_n vss 50f
cwhold hold vss 50f
cwholdn hold_n vss 50f
cwvcmi vcmi vss 50f
cwvcm vcm vss 50f
cwvbp vbp vss 50f
cwvbpc vbpc vss 50f
cwvbnc vbnc vss 50f
cwvbn vbn vss 50f

.ends colnotch
