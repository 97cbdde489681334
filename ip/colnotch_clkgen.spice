* colnotch_clkgen: two-phase non-overlapping clock with delayed phases

* Inverter
.subckt colnotch_clkgen_inv a y vdd vss wn=0.42 wp=0.84 len=0.15
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={len} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={len} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
.ends colnotch_clkgen_inv

* Three-input NOR
* The output drives about 30 um of gate in its phase block, so twice the minimum width,
* and three PMOS in series, so each is four times the NMOS width.
.subckt colnotch_clkgen_nor3 a b c y vdd vss
XMPA na a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1
XMPB nb b na vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1
XMPC y c nb vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
.ends colnotch_clkgen_nor3

* Two-input NOR, minimum
.subckt colnotch_clkgen_nor2 a b y vdd vss
* two PMOS in series, four times the NMOS width
XMPA np a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
XMPB y b np vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends colnotch_clkgen_nor2

* Two-input NOR driving a phase line
* Same strength as the 3/7 um output inverters, so twice the PMOS width for the series pair.
.subckt colnotch_clkgen_nor2_drive a b y vdd vss
XMPA np a vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
XMPB y b np vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
.ends colnotch_clkgen_nor2_drive

* Two-input NAND
.subckt colnotch_clkgen_nand2 a b y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* two NMOS in series, so twice the minimum width
XMNA y a nm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMNB nm b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
.ends colnotch_clkgen_nand2

* run latch, transparent while clk is low
* Dynamic on purpose: with clocked feedback, ngspice (reltol=1e-4 chgtol=1e-16) flipped the
* stored state within one time step at ff hot while the pass gate was still off. The MIM
* keeps the droop from leakage at ff hot under 0.2 V over half a clock period.
.subckt colnotch_clkgen_latch d q ck ck_n vdd vss
XIN d d_n vdd vss colnotch_clkgen_inv
XMN d_n ck_n x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMP d_n ck x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XC x vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XQ x q vdd vss colnotch_clkgen_inv
.ends colnotch_clkgen_latch

* One phase, its delayed copy and the signal that holds off the other phase
* a is high while the phase is on. The delayed phase rises with it and falls when the ramp
* on slow has crossed the threshold of XLATE. busy falls when a second ramp, started by
* that edge, has crossed the threshold of XBUSY. Both ramps are reset the moment a rises,
* so every node moves in one of three bursts per clock edge, which keeps the simulator's
* time steps few.
.subckt colnotch_clkgen_phase a p p_n pd pd_n busy vdd vss

* Phase
* XA drives one output inverter, a third of its width
XA a a_n vdd vss colnotch_clkgen_inv wn=1 wp=2
* 1.15 pF of switch gates and wire in about 3 ns at ss cold
XP a_n p vdd vss colnotch_clkgen_inv wn=3 wp=7
XPN a p_n vdd vss colnotch_clkgen_inv wn=3 wp=7

* Delay of the falling edge
* weak pull-up and 53 fF set 6.4 ns at ff cold (cap low), 26 ns at ss cold
XSLOWP slow a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* minimum, it only resets the ramp
XSLOWN slow a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XSLOWC slow vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* twice minimum for the 17 um input of XPDN
XLATE slow late vdd vss colnotch_clkgen_inv wn=0.84 wp=1.68

* Delayed phase
* late is high while a is high and until the delay has run out. XLATEN is minimum and
* drives one output inverter, sized as XP.
XPDN a late pd_n vdd vss colnotch_clkgen_nor2_drive
XLATEN a late late_n vdd vss colnotch_clkgen_nor2
XPD late_n pd vdd vss colnotch_clkgen_inv wn=3 wp=7

* Non-overlap
* weak pull-up and 102 fF hold the other phase off for 12.8 ns at ff cold (cap low)
XGAPP gap late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* minimum, they reset the ramp as a rises and hold it while late is high
XGAPA gap a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XGAPL gap late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XGAPC gap vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* minimum, one NOR input
XBUSY gap busy vdd vss colnotch_clkgen_inv
.ends colnotch_clkgen_phase

.subckt colnotch_clkgen vdd vss clk run p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n

* Clock input
* twice minimum for a NOR input and the latch; XCKL drives the latch alone
XCKN clk ck_n vdd vss colnotch_clkgen_inv wn=0.84 wp=1.68
XCK ck_n ck vdd vss colnotch_clkgen_inv wn=0.84 wp=1.68
XCKL ck ck_late_n vdd vss colnotch_clkgen_inv

* Run gate
* run is taken in only while clk is low, because a run that rises just before the
* falling edge of ck_n would otherwise let a runt through on p1. A low run stops
* every phase at once through the NAND.
* The latch opens on ck and ck_late_n, one and two stages after ck_n, so that stop can
* fall only once ck_n holds NOR1 low.
XLATCH run run_latched ck ck_late_n vdd vss colnotch_clkgen_latch
XSTOP run run_latched stop vdd vss colnotch_clkgen_nand2

* Cross-coupled NOR
* Each NOR waits until the other side's delayed phase has fallen and its gap has run out.
XNOR1 ck_n busy2 stop a1 vdd vss colnotch_clkgen_nor3
XNOR2 ck busy1 stop a2 vdd vss colnotch_clkgen_nor3

* Phases
XPHASE1 a1 p1 p1_n p1d p1d_n busy1 vdd vss colnotch_clkgen_phase
XPHASE2 a2 p2 p2_n p2d p2d_n busy2 vdd vss colnotch_clkgen_phase

.ends colnotch_clkgen
