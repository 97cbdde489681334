* colnotch bias: cascode mirrors from the 10 uA reference, and vcmi

.subckt colnotch_bias vdd vss ibias en vbp vbpc vbnc vbn vcmi

* enable
XEN1 en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN2 en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference diode
* 20/3 at 10 uA, 0.5 uA/um: every NMOS mirror below and the OTA sinks run at this density
XR ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=3 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* vbpc self-cascode diode
* 2 uA; the narrow top device drops about 0.24 V, and every PMOS load under a vbpc cascode copies that drop
XPC1 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC2 pctop vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC3 vbpc vbpc pctop vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vbp cascoded diode
* 4 uA in 16/2, the reference that the OTA tail and loads scale from
XP1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XP2 ptop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XP3 vbp vbpc ptop vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* vbnc self-cascode diode
* 2 uA; XNC3 at the OTA cascodes' density, XNC4 long so that its drop puts the fold nodes at
* 0.23 to 0.30 V, clear of the sinks' saturation edge
XNC1 nctop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC2 vbnc vbpc nctop vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC3 vbnc vbnc ncbot vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC4 ncbot vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbn cascoded diode fed like an OTA load
* 4 uA in 8/3, the sinks' density, so cmc equals vbn when the OTA's currents balance
XN1 ntop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XN2 vbn vbpc ntop vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XN3 vbn vbnc nbot vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XN4 nbot vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* vcmi
* 8 uA into an lvt diode gives 0.44 to 0.56 V over the corners. The diode sinks any charge the
* arrays push in, the 8 uA source limits how fast it is pulled back up, and 5 pF holds the kicks.
XV1 vtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XV2 vcmi vbpc vtop vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XV3 vcmi vcmi vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XV4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* power-down
XD1 ibias en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2 vbn en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3 vbnc en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4 vcmi en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD5 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD6 vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends colnotch_bias
