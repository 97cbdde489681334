* colnotch CMFB: switched-capacitor common-mode feedback with hold precharge

.subckt colnotch_cmfb vdd vss outp outn cmc vcm vbn p1 p1_n p2 p2_n hold hold_n

* sense capacitors
* 0.5 pF each, about the gate load of the OTA's cmc sinks, so the divider keeps half the CM signal.
* Top plate (first terminal) on cmc: the met3 bottom plate's substrate capacitance then loads
* the driven output, where it costs nothing, instead of dividing down the sensed common mode.
XCSP cmc outp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCSN cmc outn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* refresh capacitors
* 0.25 pF each, Cc/(Cs + Cc) = 1/3 of a CM error removed every cycle. Top plate on the control
* side for the same reason: a bottom-plate stray there would be shared onto cmc every p2.
XCCP refpc refp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCCN refnc refn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* refresh on p1: output plates to vcm, control plates to vbn
XR1PN refp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1PP refp p1_n vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1NN refn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1NP refn p1_n vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1PCN refpc p1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1PCP refpc p1_n vbn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1NCN refnc p1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1NCP refnc p1_n vbn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* share on p2: output plates to the outputs, control plates to cmc
XR2PN refp p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2PP refp p2_n outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2NN refn p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2NP refn p2_n outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2PCN refpc p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2PCP refpc p2_n cmc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2NCN refnc p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2NCP refnc p2_n cmc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold precharge: outputs to vcm and cmc to vbn, so Cs starts with its final charge
XHPN outp hold vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHPP outp hold_n vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHNN outn hold vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHNP outn hold_n vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHCN cmc hold vbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHCP cmc hold_n vbn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends colnotch_cmfb
