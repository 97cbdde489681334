* colnotch_clkgen: two-phase non-overlapping clock with delayed phases

* Inverter
.subckt colnotch_clkgen_inv a y vdd vss wn=0.42 wp=0.84 len=0.15
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={len} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={len} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
.ends colnotch_clkgen_inv

* Three-input NOR
.subckt colnotch_clkgen_nor3 a b c y vdd vss
* three PMOS in series, so each is four times the NMOS width
XMPA na a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
XMPB nb b na vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
XMPC y c nb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends colnotch_clkgen_nor3

* Two-input NAND
.subckt colnotch_clkgen_nand2 a b y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* two NMOS in series, so twice the minimum width
XMNA y a nm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMNB nm b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
.ends colnotch_clkgen_nand2

* run latch, transparent while clk is low
* run enters through an inverter and the feedback is clocked, so the pass gate never fights
* a keeper and run is never loaded. Minimum devices, since the latch drives one NAND input.
.subckt colnotch_clkgen_latch d q ck ck_n vdd vss
XIN d d_n vdd vss colnotch_clkgen_inv
XMN d_n ck_n x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMP d_n ck x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XQ x q vdd vss colnotch_clkgen_inv

* Clocked feedback
XFP1 fp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XFP2 x ck_n fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XFN2 x ck fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XFN1 fn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends colnotch_clkgen_latch

* Delay, non-inverting
.subckt colnotch_clkgen_delay a y vdd vss len=2
XIN a d0 vdd vss colnotch_clkgen_inv
* delay from long channels, about len squared
XD1 d0 d1 vdd vss colnotch_clkgen_inv len={len}
XD2 d1 d2 vdd vss colnotch_clkgen_inv len={len}
XD3 d2 d3 vdd vss colnotch_clkgen_inv len={len}
XD4 d3 d4 vdd vss colnotch_clkgen_inv len={len}
XOUT d4 y vdd vss colnotch_clkgen_inv
.ends colnotch_clkgen_delay

* Phase driver
* Both outputs see three stages of the same taper, so the complement is skewed only by XB.
.subckt colnotch_clkgen_drive a y y_n vdd vss
XB a a_n vdd vss colnotch_clkgen_inv

XT1 a_n t1 vdd vss colnotch_clkgen_inv wn=0.42 wp=1
XT2 t1 t2 vdd vss colnotch_clkgen_inv wn=1 wp=2.4
* 1 pF of switch gates and 150 fF of wire in under 3 ns at ss cold
XT3 t2 y vdd vss colnotch_clkgen_inv wn=3 wp=7

XC1 a c1 vdd vss colnotch_clkgen_inv wn=0.42 wp=1
XC2 c1 c2 vdd vss colnotch_clkgen_inv wn=1 wp=2.4
XC3 c2 y_n vdd vss colnotch_clkgen_inv wn=3 wp=7
.ends colnotch_clkgen_drive

.subckt colnotch_clkgen vdd vss clk run p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n

* Clock input
XCKN clk ck_n vdd vss colnotch_clkgen_inv wn=0.84 wp=1.68
XCK ck_n ck vdd vss colnotch_clkgen_inv wn=0.84 wp=1.68

* Run gate
* run is taken in only while clk is low, because a run that rises just before the
* falling edge of ck_n would otherwise let a runt through on p1. A low run stops
* every phase at once through the NAND.
XLATCH run run_latched ck ck_n vdd vss colnotch_clkgen_latch
XSTOP run run_latched stop vdd vss colnotch_clkgen_nand2

* Cross-coupled NOR
* Each NOR waits for the other side's delayed phase plus the feedback delay.
XNOR1 ck_n feedback2 stop a1 vdd vss colnotch_clkgen_nor3
XNOR2 ck feedback1 stop a2 vdd vss colnotch_clkgen_nor3

* Delays
* ff at -40 C is the fastest case, faster than ff hot. There len 3 puts p1d 6.9 ns behind p1
* and len 3.75 gives 11.4 ns of non-overlap. ss cold gives about twice both.
XDLY1 a1 e1 vdd vss colnotch_clkgen_delay len=3
XFB1 e1 feedback1 vdd vss colnotch_clkgen_delay len=3.75
XDLY2 a2 e2 vdd vss colnotch_clkgen_delay len=3
XFB2 e2 feedback2 vdd vss colnotch_clkgen_delay len=3.75

* Phase drivers
XP1 a1 p1 p1_n vdd vss colnotch_clkgen_drive
XP1D e1 p1d p1d_n vdd vss colnotch_clkgen_drive
XP2 a2 p2 p2_n vdd vss colnotch_clkgen_drive
XP2D e2 p2d p2d_n vdd vss colnotch_clkgen_drive

.ends colnotch_clkgen
