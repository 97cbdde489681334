colnotch_clkgen bench: phase timing, edges, run gating and supply current
.param vdd=1.8
.include ../ip/colnotch_clkgen.spice

.param per=7.8125u tstart=1u
* run rises as colnotch_seq drives it, just after the first falling edge of clk
.param trun={tstart+per/2+3n}
* boundary a: clk falls, p1 to p2; boundary b: clk rises, p2 to p1
.param ta={tstart+2.5*per-50n} tb={tstart+3*per-50n}
* run falls in the middle of p2, and rises again while clk is high, where the latch must hold it off
.param toff={tstart+3.75*per} ton={tstart+4.2*per} tback={tstart+4.5*per}
.param tstop={tback+300n}

* Supply and inputs
Vdd vdd 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} {tstart} 5n 5n {per/2-5n} {per})
Rclk clk_source clk 1k
Vrun run_source 0 pwl(0 0 {trun} 0 {trun+1n} {vdd} {toff} {vdd} {toff+1n} 0 {ton} 0 {ton+1n} {vdd})
Rrun run_source run 1k

XDUT vdd 0 clk run p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n colnotch_clkgen

* Switch gates and wiring, 1 pF and 150 fF a phase
C1 p1 0 1.15p
C2 p1_n 0 1.15p
C3 p1d 0 1.15p
C4 p1d_n 0 1.15p
C5 p2 0 1.15p
C6 p2_n 0 1.15p
C7 p2d 0 1.15p
C8 p2d_n 0 1.15p

* The 0.1 ns step limit keeps the edges resolved at a loose reltol too.
.save v(p1) v(p1_n) v(p1d) v(p1d_n) v(p2) v(p2_n) v(p2d) v(p2d_n) i(Vdd)
.tran 0.1n {tstop} 0 0.5n

* A true phase counts as on above 10% of vdd, a complement below 90%.

* Boundary a
.meas tran a_p1 when v(p1)={0.1*vdd} fall=1 td={ta}
.meas tran a_p1d when v(p1d)={0.1*vdd} fall=1 td={ta}
.meas tran a_p1n when v(p1_n)={0.9*vdd} rise=1 td={ta}
.meas tran a_p1dn when v(p1d_n)={0.9*vdd} rise=1 td={ta}
.meas tran a_p2 when v(p2)={0.1*vdd} rise=1 td={ta}
.meas tran a_p2d when v(p2d)={0.1*vdd} rise=1 td={ta}
.meas tran a_p2n when v(p2_n)={0.9*vdd} fall=1 td={ta}
.meas tran a_p2dn when v(p2d_n)={0.9*vdd} fall=1 td={ta}
.meas tran a_p1d_start when v(p1d)={0.9*vdd} fall=1 td={ta}
.meas tran a_p1dn_start when v(p1d_n)={0.1*vdd} rise=1 td={ta}

* Boundary b
.meas tran b_p2 when v(p2)={0.1*vdd} fall=1 td={tb}
.meas tran b_p2d when v(p2d)={0.1*vdd} fall=1 td={tb}
.meas tran b_p2n when v(p2_n)={0.9*vdd} rise=1 td={tb}
.meas tran b_p2dn when v(p2d_n)={0.9*vdd} rise=1 td={tb}
.meas tran b_p1 when v(p1)={0.1*vdd} rise=1 td={tb}
.meas tran b_p1d when v(p1d)={0.1*vdd} rise=1 td={tb}
.meas tran b_p1n when v(p1_n)={0.9*vdd} fall=1 td={tb}
.meas tran b_p1dn when v(p1d_n)={0.9*vdd} fall=1 td={tb}
.meas tran b_p2d_start when v(p2d)={0.9*vdd} fall=1 td={tb}
.meas tran b_p2dn_start when v(p2d_n)={0.1*vdd} rise=1 td={tb}

* Edges, 10 to 90%
.meas tran e1 trig v(p1) val={0.9*vdd} fall=1 td={ta} targ v(p1) val={0.1*vdd} fall=1 td={ta}
.meas tran e2 trig v(p1_n) val={0.1*vdd} rise=1 td={ta} targ v(p1_n) val={0.9*vdd} rise=1 td={ta}
.meas tran e3 trig v(p1d) val={0.9*vdd} fall=1 td={ta} targ v(p1d) val={0.1*vdd} fall=1 td={ta}
.meas tran e4 trig v(p1d_n) val={0.1*vdd} rise=1 td={ta} targ v(p1d_n) val={0.9*vdd} rise=1 td={ta}
.meas tran e5 trig v(p2) val={0.1*vdd} rise=1 td={ta} targ v(p2) val={0.9*vdd} rise=1 td={ta}
.meas tran e6 trig v(p2_n) val={0.9*vdd} fall=1 td={ta} targ v(p2_n) val={0.1*vdd} fall=1 td={ta}
.meas tran e7 trig v(p2d) val={0.1*vdd} rise=1 td={ta} targ v(p2d) val={0.9*vdd} rise=1 td={ta}
.meas tran e8 trig v(p2d_n) val={0.9*vdd} fall=1 td={ta} targ v(p2d_n) val={0.1*vdd} fall=1 td={ta}
.meas tran e9 trig v(p2) val={0.9*vdd} fall=1 td={tb} targ v(p2) val={0.1*vdd} fall=1 td={tb}
.meas tran e10 trig v(p2_n) val={0.1*vdd} rise=1 td={tb} targ v(p2_n) val={0.9*vdd} rise=1 td={tb}
.meas tran e11 trig v(p2d) val={0.9*vdd} fall=1 td={tb} targ v(p2d) val={0.1*vdd} fall=1 td={tb}
.meas tran e12 trig v(p2d_n) val={0.1*vdd} rise=1 td={tb} targ v(p2d_n) val={0.9*vdd} rise=1 td={tb}
.meas tran e13 trig v(p1) val={0.1*vdd} rise=1 td={tb} targ v(p1) val={0.9*vdd} rise=1 td={tb}
.meas tran e14 trig v(p1_n) val={0.9*vdd} fall=1 td={tb} targ v(p1_n) val={0.1*vdd} fall=1 td={tb}
.meas tran e15 trig v(p1d) val={0.1*vdd} rise=1 td={tb} targ v(p1d) val={0.9*vdd} rise=1 td={tb}
.meas tran e16 trig v(p1d_n) val={0.9*vdd} fall=1 td={tb} targ v(p1d_n) val={0.1*vdd} fall=1 td={tb}

* Start and idle
.meas tran first_p1 trig v(p1) val={0.5*vdd} rise=1 targ v(p1) val={0.5*vdd} fall=1
.meas tran first_p2 trig v(p2) val={0.5*vdd} rise=1 targ v(p2) val={0.5*vdd} fall=1
.meas tran idle_p1 max v(p1) from=0 to={trun}
.meas tran idle_p1d max v(p1d) from=0 to={trun}
.meas tran idle_p2 max v(p2) from=0 to={trun}
.meas tran idle_p2d max v(p2d) from=0 to={trun}
.meas tran isupply avg i(Vdd) from={tstart+per} to={tstart+3*per}

* Run gating
.meas tran stop_p1 max v(p1) from={toff+100n} to={ton}
.meas tran stop_p1d max v(p1d) from={toff+100n} to={ton}
.meas tran stop_p2 max v(p2) from={toff+100n} to={ton}
.meas tran stop_p2d max v(p2d) from={toff+100n} to={ton}
.meas tran stop_p1n min v(p1_n) from={toff+100n} to={ton}
.meas tran stop_p1dn min v(p1d_n) from={toff+100n} to={ton}
.meas tran stop_p2n min v(p2_n) from={toff+100n} to={ton}
.meas tran stop_p2dn min v(p2d_n) from={toff+100n} to={ton}
.meas tran held_p1 max v(p1) from={ton} to={tback}
.meas tran held_p1d max v(p1d) from={ton} to={tback}
.meas tran back_p2 when v(p2)={0.5*vdd} rise=1 td={ton}

* Figures
.meas tran nonoverlap_ns param='1e9*min(min(min(a_p2, a_p2d), min(a_p2n, a_p2dn)) - max(max(a_p1, a_p1d), max(a_p1n, a_p1dn)), min(min(b_p1, b_p1d), min(b_p1n, b_p1dn)) - max(max(b_p2, b_p2d), max(b_p2n, b_p2dn)))'
.meas tran delay_ns param='1e9*min(min(a_p1d_start - a_p1, a_p1dn_start - a_p1n), min(b_p2d_start - b_p2, b_p2dn_start - b_p2n))'
.meas tran edge_ns param='1e9*max(max(max(max(e1, e2), max(e3, e4)), max(max(e5, e6), max(e7, e8))), max(max(max(e9, e10), max(e11, e12)), max(max(e13, e14), max(e15, e16))))'
.meas tran skew_ns param='1e9*max(max(max(abs(a_p1n - a_p1), abs(a_p1dn - a_p1d)), max(abs(a_p2n - a_p2), abs(a_p2dn - a_p2d))), max(max(abs(b_p2n - b_p2), abs(b_p2dn - b_p2d)), max(abs(b_p1n - b_p1), abs(b_p1dn - b_p1d))))'
.meas tran first_phase_us param='1e6*min(first_p1, first_p2)'
.meas tran idle_mv param='1e3*max(max(idle_p1, idle_p1d), max(idle_p2, idle_p2d))'
.meas tran iavg_ua param='-1e6*isupply'
.meas tran stop_mv param='1e3*max(max(max(stop_p1, stop_p1d), max(stop_p2, stop_p2d)), vdd - min(min(stop_p1n, stop_p1dn), min(stop_p2n, stop_p2dn)))'
.meas tran held_mv param='1e3*max(held_p1, held_p1d)'
.meas tran restart_ns param='1e9*(back_p2 - tback)'

.control
set num_threads=1
run
quit
.endc

.end
