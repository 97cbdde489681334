* colnotch OTA: folded cascode with lvt PMOS input

.subckt colnotch_ota vdd vss inp inn outp outn cmc vbp vbpc vbnc vbn

* tail and input pair, wells on the tail
* tail: 4x the 16/2 reference of the bias, 16 uA
XT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* lvt so the pair fits between inputs at 0.5 V and the tail at 1.62 V, L = 1 for output resistance
XIP foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XIN foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* sinks on vbn and on cmc
* 36/3 a side carries 18 uA at the density of the bias replica, 16/36 of it under cmc
XSNB foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=3 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XSNC foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=16 l=3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XSPB foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=3 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XSPC foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=16 l=3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* NMOS cascodes
* 10 uA at the density of the replica cascode, so the fold nodes copy its 0.23 to 0.30 V
XCN outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XCP outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74

* PMOS loads and cascodes
* loads: 2.5x the 16/2 reference, 10 uA
* cascodes: wide for a low saturation voltage, so the outputs reach vcm + 0.35 V at 1.62 V
XLN loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XLP loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XKN outn vbpc loadn vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
XKP outp vbpc loadp vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

.ends colnotch_ota
