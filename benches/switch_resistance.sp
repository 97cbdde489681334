colnotch switch on-resistance over the signal range, and settling of each switched branch
* Every switch carries 1 mV while both its terminals sweep together, gates fully on. The TGs
* are judged from 0.1 V to 1.5 V and the summing-node switch within 0.1 V of vcmi.
* The sizes are typed in from colnotch/corenet.py (core) and ip/colnotch_cmfb.spice (CMFB),
* and the capacitor sizes from ip/colnotch_captable.csv: change them here when those change.

.param vdd=1.8

vsup vdd 0 {vdd}
vgnd vss 0 0
vsig sig 0 0

* bias, for this corner's vcmi and vbn
ibias vdd ibias 10u
xbias vdd vss ibias vdd vbp vbpc vbnc vbn vcmi colnotch_bias

* core signal-side TG, also the hold switch across each OTA's outputs
XTGN sig vdd tg vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XTGP sig vss tg vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
vtg tg sig 1m

* core summing-node switch, also the hold switch from each summing node to vcmi
XNODE sig vdd node vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
vnode node sig 1m

* CMFB refresh and share TG
XCMN sig vdd cm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XCMP sig vss cm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
vcm cm sig 1m

* CMFB hold TG, outputs to vcm and cmc to vbn
XHDN sig vdd hd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XHDP sig vss hd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
vhd hd sig 1m

* capacitors as this corner's model gives them, one device of each size
XUNIT sig vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=37.585
XCPIECE sig vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=37.315
XDPIECE sig vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=18.81
XG sig vss sky130_fd_pr__cap_mim_m3_1 w=4.19 l=5.61
XA sig vss sky130_fd_pr__cap_mim_m3_1 w=3.965 l=6.075
XE sig vss sky130_fd_pr__cap_mim_m3_1 w=2.535 l=31.345
XREFRESH sig vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.dc vsig 0 {vdd - 0.01} 5m

.control
set num_threads=1
run

* on-resistance
let r_tg = 1m/abs(i(vtg))
let r_node = 1m/abs(i(vnode))
let r_cmfb = 1m/abs(i(vcm))
let r_hold = 1m/abs(i(vhd))
let vcmi_v = v(vcmi)[0]
let vbn_v = v(vbn)[0]
let vcm_v = v(vdd)[0]/2
let node_low = vcmi_v - 0.1
let node_high = vcmi_v + 0.1
print vcmi_v vbn_v vcm_v
meas dc r_tg_ohm max r_tg from=0.1 to=1.5
meas dc r_tg_vcm_ohm find r_tg at=$&vcm_v
meas dc r_node_ohm max r_node from=$&node_low to=$&node_high
meas dc r_node_vcmi_ohm find r_node at=$&vcmi_v
meas dc r_cmfb_ohm max r_cmfb from=0.1 to=1.5
meas dc r_cmfb_vcm_ohm find r_cmfb at=$&vcm_v
meas dc r_cmfb_vbn_ohm find r_cmfb at=$&vbn_v
meas dc r_cmfb_hold_ohm max r_hold from=0.1 to=1.5
wrdata switch_resistance.dat r_tg r_node r_cmfb r_hold

* branch capacitance with strays
* The met3 bottom plate is taken 0.14 um larger than the top plate on every side, with the
* area and perimeter capacitance of the kit's Magic extraction rules (12.37 aF/um2,
* 40.99 aF/um). Each branch also gets 10 fF of switch junctions and wiring.
let junction = 10e-15
let unit_bottom = 12.37e-18*2.78*37.865 + 40.99e-18*2*(2.78 + 37.865)
let c_c = 5*@c.xunit.c1[capacitance] + @c.xcpiece.c1[capacitance] + 6*unit_bottom + junction
let c_e = @c.xe.c1[capacitance] + 12.37e-18*2.815*31.625 + 40.99e-18*2*(2.815 + 31.625) + junction
let c_g = @c.xg.c1[capacitance] + 12.37e-18*4.47*5.89 + 40.99e-18*2*(4.47 + 5.89) + junction
let c_a = @c.xa.c1[capacitance] + 12.37e-18*4.245*6.355 + 40.99e-18*2*(4.245 + 6.355) + junction
let c_refresh = @c.xrefresh.c1[capacitance] + 12.37e-18*11.28*11.28 + 40.99e-18*4*11.28 + junction
let c_d = 245*@c.xunit.c1[capacitance] + 2*@c.xdpiece.c1[capacitance]
let c_c_ff = c_c*1e15
let c_e_ff = c_e*1e15
let c_g_ff = c_g*1e15
let c_a_ff = c_a*1e15
let c_refresh_ff = c_refresh*1e15
let c_d_pf = c_d*1e12
print c_c_ff c_e_ff c_g_ff c_a_ff c_refresh_ff c_d_pf

* settling in one phase
* A core branch charges through its signal-side TG and its summing-node switch in series,
* a CMFB refresh capacitor through two TGs. Each worst resistance is taken as if at once.
* The non-overlap is the clock generator bench's at ss, 1.62 V, -40 C, so the phase time
* holds for ss_cold only.
let period = 7.8125e-6
let nonoverlap = 62.7e-9
let phase = period/2 - nonoverlap
let r_branch = r_tg_ohm + r_node_ohm
let tau_c_ns = r_branch*c_c*1e9
let tau_e_ns = r_branch*c_e*1e9
let tau_g_ns = r_branch*c_g*1e9
let tau_a_ns = r_branch*c_a*1e9
let tau_refresh_ns = 2*r_cmfb_ohm*c_refresh*1e9
let phase_ns = phase*1e9
let taus_c = phase/(tau_c_ns*1e-9)
let taus_e = phase/(tau_e_ns*1e-9)
let taus_g = phase/(tau_g_ns*1e-9)
let taus_a = phase/(tau_a_ns*1e-9)
let taus_refresh = phase/(tau_refresh_ns*1e-9)
let log10_error_c = -taus_c/ln(10)
let log10_error_refresh = -taus_refresh/ln(10)
print phase_ns tau_c_ns tau_e_ns tau_g_ns tau_a_ns tau_refresh_ns
print taus_c taus_e taus_g taus_a taus_refresh log10_error_c log10_error_refresh

* hold, 8 cycles
* D is cleared through the TG across the outputs (half of it a side) and the summing-node hold
* switch in series, and the CMFB hold TG pulls each output, loaded by D, to vcm.
let hold_ns = 8*period*1e9
let tau_hold_core_ns = (r_tg_ohm/2 + r_node_ohm)*c_d*1e9
let tau_hold_cmfb_ns = r_cmfb_hold_ohm*c_d*1e9
let taus_hold_core = hold_ns/tau_hold_core_ns
let taus_hold_cmfb = hold_ns/tau_hold_cmfb_ns
print hold_ns tau_hold_core_ns tau_hold_cmfb_ns taus_hold_core taus_hold_cmfb
quit
.endc

.end
