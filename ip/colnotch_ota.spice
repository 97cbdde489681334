* colnotch OTA: folded cascode, lvt PMOS input

.subckt colnotch_ota vdd vss inp inn outp outn cmc vbp vbpc vbnc vbn

* tail and input pair, wells on the tail
XT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XIP foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XIN foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* sinks on vbn and on cmc
XSNB foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=3 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XSNC foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=16 l=3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XSPB foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=3 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XSPC foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=16 l=3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* NMOS cascodes
XCN outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XCP outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74

* PMOS loads and cascodes
XLN loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XLP loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XKN outn vbpc loadn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XKP outp vbpc loadp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74

.ends colnotch_ota
