# colnotch

colnotch is a fully differential switched-capacitor notch biquad in SKY130 that removes 60 Hz mains
hum ahead of the ADC of an instrumentation front end. It is a high-pass notch with its zeros at
60 Hz, its poles at 207 Hz with a Q of 0.726, and a passband gain of 0.5, clocked
at 128 kHz. It runs from 1.62 V to 1.98 V and from -40 C to 85 C.

The loop is two stray-insensitive integrators. Its technique is fan-in balance: an integrator's gain
error belongs to its summing node, and the pole Q moves by half the difference between the two
nodes' errors. Both summing nodes therefore carry the same set of node-side switches (two branch
switches and one hold switch each, of one size, closing in their own node's transfer phase), and
the calculator counts every load in units of the node's own feedback capacitor. With these branches
no dummy switch is needed to even the sets, and the calculator checks that the counts stay equal.

## Block diagram

```
 ibias  vcm            en    clk (128 kHz, through the pad)
   |     |              |     |
 +-v-----v-----+     +--v-----v-----+ run  +------------------+  p1 p1d p2 p2d
 | bias        |     | seq          |----->| clkgen           |  and complements
 | vb*, vcmi   |     | kit cells    |      | cross-coupled    |------------+
 +--+----------+     +--+-----------+      | NOR, delays      |            |
    |                   | hold, hold_n     +------------------+            |
    v                   v                                                  v
 inp/inn -->+--------------------------------------------------------------------+
            | core: arrays D G C (node 1) and B I A E (node 2), TG switches,     |
            | hold switches                                                      |
            +-----+--------------^-------------------+---------------^-----------+
                  | s1p/s1n      | o1p/o1n           | s2p/s2n       | o2 = outn/outp --> ADC
            +-----v--------------+----+        +-----v---------------+----+
            | ota 1  +  cmfb 1        |        | ota 2  +  cmfb 2         |
            +-------------------------+        +--------------------------+
```

The transfer function is

    H(z) = (I/B) [(1 - z^-1)^2 + kz z^-1] / [(1 - z^-1)^2 + (E/B)(1 - z^-1) + kp z^-1]
    kz = A G / (D I),   kp = A C / (B D)

with I/B = 0.5, kz = 8.674e-6, kp = 1.040e-4 and E/B = 0.01409, the targets that `python3 -m colnotch.calc`
prints, which the drawn sizes meet within 0.001% at nominal cap. The top level crosses o2 onto the
outputs so that the passband is not inverted.

| Block | File | Function |
|---|---|---|
| colnotch | `ip/colnotch.spice` | top level, with the estimated wire loads; en must be low while vdd ramps |
| colnotch_bias | `ip/colnotch_bias.spice` | cascode mirrors from the 10 uA bench current, vcmi for the summing nodes |
| colnotch_ota | `ip/colnotch_ota.spice` | folded cascode with a pfet_01v8_lvt input pair, used twice |
| colnotch_cmfb | `ip/colnotch_cmfb.spice` | switched-capacitor CMFB, sense capacitors precharged during hold |
| colnotch_clkgen | `ip/colnotch_clkgen.spice` | non-overlapping phases from cross-coupled NOR gates, delayed phases for bottom-plate switching |
| colnotch_core | `ip/colnotch_core.spice` | both capacitor arrays, one instance a unit, and every switch (generated) |
| colnotch_seq | `rtl/colnotch_seq.sv` | synchronises en, starts the clocks, holds the integrators for 8 cycles |
| colnotch_model | `model/colnotch_model.sv` | real-number model of the filter, for the model rows and the logic bench |

The capacitor table `ip/colnotch_captable.csv` is written by the calculator (`python3 -m
colnotch.calc`), and the core netlist is typed out from it by `python3 -m colnotch.corenet`. Both
are generated files and say so. The
sequencer is synthesised by Yosys to sky130_fd_sc_hd cells in the build (`make seq`), and
`colnotch.seqnet` writes its SPICE from the kit cells' transistor netlists.

## Layout of the core

`layout/core.py` draws colnotch_core with klayout.db from the capacitor table (`make layout`). Each
integrator's array is six rows of 2.5 um by 37.585 um strips, with the p and n units of every
capacitor mirrored about the array's centre so that their centroids meet, and a ring of dummy
units, both plates on vss, around it. The fractional pieces of G, C, A and E are drawn at the
table's sizes, which keep the unit's ratio of edge to area. Bottom plates (met3) face the driven
side and top plates (capm, met4) the summing nodes. Top plates are contacted only at the strip ends,
with contacts in proportion to each capacitor's value, so that the extracted lead coupling is the
same share of every capacitor and the ratios hold. Summing-node nets leave through a corridor
between the two arrays to the NMOS switch band, and driven-side nets leave on the outer sides to
the transmission-gate band, so no summing-node track runs past its own branch's signal-side
wiring.

![colnotch_core](doc/core_layout.png)

## Results

Every figure below is from the `signoff run signoff/colnotch.toml` of the last CI run, `.ci/run` on
a clean clone with an empty HOME, started 2026-12-25 17:59 UTC at 7f39fa6 (run D, SIGNOFF PASS),
unless its row names another run. Run D is the first with the model's lag and sampling instants;
every figure that is not the model's is the same as in run C (started 08:34 UTC at 405f692). Run A is the clean-clone CI run of 2026-12-24 22:19 UTC at
237e6cc, before the model took the whole charge matrix, and run B the one of 2026-12-25 07:35 UTC
at e032b76, with KLU in every deck. Filter
benches simulate the core drawn and extracted (capacitance only) and the other blocks as
schematics with estimated wire loads between them. Model rows come from the real-number model
with each corner's OTA curves and each branch's capacitance from the extracted core. The
datasheet, `doc/datasheet.md`, gives every row with its limit and source.

| Figure | Limit of the specification | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| attenuation at 60.0 Hz against 1 kHz (dB), nominal | 46 | 73.98 | 74.22 | 73.82 | 72.53 | model |
| attenuation at 60.0 Hz, worst of 8 mismatch samples (dB) | 46 | 73.24 | 73.19 | 72.74 | 71.88 | model |
| OTA gain over the gain that 46 dB of notch needs (dB) | | 28.29 | 28.95 | 28.74 | 27.11 | model's sweeps and calculator |
| pole Q against infinite gain (%) | 0.1 | 0.0467 | 0.0416 | 0.0426 | 0.0561 | model |
| THD at 1 kHz, 1.2 Vpp differential (dBc) | -60 | -125.3 | -124.4 | -114.1 | -126.3 | model |
| model step against the transistors' (% of 1.2 V) | 0.2 | 0.0436 | 0.0342 | 0.0327 | 0.0545 | model and transistors |
| step error (% of 1.2 V) | 0.3 at tt, 0.5 at every corner | 0.0160 | 0.0159 | 0.0191 | 0.0192 | transistors, extracted |
| power (mW) | 0.6 at tt | 0.186 | 0.162 | 0.166 | 0.212 | transistors, extracted |
| out1 / out2 peak on the step (V differential) | | 0.557 / 0.600 | 0.557 / 0.600 | 0.559 / 0.600 | 0.557 / 0.601 | transistors, extracted |
| phase margin OTA1 / OTA2 (deg) | 60 | 88.5 / 90.7 | 92.0 / 92.2 | 89.7 / 91.1 | 87.9 / 90.2 | transistors, extracted |
| phase margin CMFB1 / CMFB2 (deg) | 60 | 87.0 / 90.2 | 96.5 / 91.1 | 90.6 / 90.8 | 85.4 / 89.5 | transistors, extracted |
| OTA DC gain at the output CM, loop bench (dB) | | 72.7 | 73.2 | 73.0 | 71.7 | transistors, extracted |
| output CM settling after enable (cycles) | 20 | 1.43 | 2.43 | 2.43 | 0.43 | transistors, extracted |
| output CM offset from vcm at the end (mV) | | 0.25 | 0.15 | 1.01 | 2.51 | transistors, extracted |
| dynamic range, 20 Hz to 10 kHz (dB), estimate | 60 | 71.9 | 72.7 | 71.5 | 71.4 | transistors, .noise plus kT/C |
| clock non-overlap (ns), the project's row | 10 | 31.3 | 62.7 | 58.7 | 19.7 | clock generator |
| delay of p1d/p2d (ns), the project's row | 5 | 18.1 | 35.5 | 33.5 | 11.2 | clock generator |
| first hold after en, both windows (cycles), the project's row | 7.5 to 8.5 | 8.000 | 8.001 | 8.001 | 8.000 | sequencer and clock generator |
| holds after the first, falls of run, missed p1, coarse clock edges, both windows | 0 each | 0 | 0 | 0 | 0 | sequencer and clock generator |

The sequencer's own figures carry no corner. The logic bench gave no failure over 1544 checks and
no unknown output after reset. The flow gave no routing, antenna or DRC violation, and a worst
slack of 0.709 ns at the slow Liberty corner and 0.163 ns at the fast one, both hold.

The model, `model/colnotch_model.sv`, solves the charge balance of all four summing nodes at once
at the end of every phase. Each node takes the charge of every one of the six driven terminals
(inp, inn, o1p, o1n, o2p, o2n) that the capacitance bench measures into it, switched and
unswitched, cross-side included, so a coupling that the drawing adds anywhere between a signal and
a summing node counts where it acts. Its unswitched part keeps its charge from one phase to the
next, while in its transfer phase the switched branches join it and leave again with the node's
error voltage, which is the integrators' leak. The OTA's input voltage is its offset plus its
output over its gain, with the gain interpolated against the differential output from a DC sweep
of `colnotch_ota` with its bias at the same corner and sample, in which servos hold the output at
each of 81 levels from -0.8 V to 0.8 V and at vcm. The charge matrix and each summing node's load
in its transfer and its hold phase are measured by the capacitance bench's method on the extracted
core in the same run, at a relative tolerance of 1e-5 in place of the bench's 1e-6, which moves no
branch by more than 2e-6 of its value. Each node's load also carries the gate capacitance of its
OTA input device at the sweep's operating point (117 fF at tt, 102 fF to 129 fF over the corners)
and the top level's 10 fF of estimated wire.

Three effects of time inside a phase enter at its end. The input cap I feeds s2 all the time, so o2
is still moving as a phase ends, at the rate that the input's rate sets through the charge matrix,
and OTA2 needs an input voltage of lag times that rate to drive its load, with lag = C_load / gm.
The lag bench (`colnotch/lagbench.py`) measures it in the filter itself with the sequencer and clock
generator replaced by ideal phases and a ramp at the input: 137.1 ns at the end of p1 and 154.0 ns
at the end of p2 at tt, 133 ns to 188 ns over the corners, within 0.1% of what a regression of the
whole filter's own summing-node voltage on the input's rate gives. Every left plate's charge is
frozen when p2 falls, 3.2 ns after the clock's rising edge, so the left plates take their terminals'
level moved on by the rate over that time, and the benches that sample 50 ns before the edge give
the model 53.2 ns. And s2's switched branches stay on s2 until p2 falls, so the charge that E takes
on meanwhile from the moving o2 stays on s2. The model takes the input's rate at each phase end
beside its level. On the filter with its OTAs replaced by ideal amplifiers of the same gain and
ideal phases, the last of the three took the model's output error on two tones at 1.1 kHz and
3.3 kHz from a gain error of 1.0e-4 to 1.7e-5 (scratch runs of 2026-12-25; design review, G9).
`python3 -m colnotch.model` (the model bench, `make model` at tt) runs all of these, writes the
model's parameter file, and runs the model in Icarus:

- attenuation: coherent sines of 1.2 Vpp differential at 60.0 Hz (6400 cycles, three periods)
  and at 1 kHz (1280 cycles), each after 2500 cycles of settling, the gain at 60.0 Hz against
  the gain at 1 kHz;
- Q: the poles fitted to the response to a 1 mV step from cycles 3 to 600 after it, against the
  same fit with the OTAs made ideal (gain 1e30, no offset);
- THD: every harmonic of the 1 kHz record up to the Nyquist frequency;
- output offset: the mean of the 60 Hz record, which holds whole periods.

With the named branches alone and a flat gain the model reproduces the calculator's charge
equations, leak of 8 fF plate strays included, to 1e-12 V, and with ideal OTAs its small-signal
response matches the ideal transfer function to 1e-9 (tests/test_model.py). A switched 0.3 fF from
each input into its own s2, planted in a test, takes its notch from over 90 dB to 56.9 dB, as a
hand calculation gives. The step bench runs the model on its own transient: it writes hold as
well, and runs the model with this corner's parameters on the same sampled input, with hold
released on the same edge. The largest difference falls on the first sample after the step, where
OTA2 slews, at every corner but tt, where it falls five cycles later and is 0.0001 %FS larger, but
most of it is there before the step: after hold opens the transistors'
output sits about 0.5 mV off (0.51 mV at tt), from the switches' charge injection, which the model
does not carry.

kz sets the notch's frequency, and the OTAs' gain sets its depth. With finite gain each integrator
leaks, because every switched branch carries the summing node's error voltage, -Vout/A, off the
node once a cycle, and the zeros move just inside the unit circle. The depth is then about the gain
plus 3 dB (the calculator's state matrix gives 42.8 dB at 40 dB of gain and 75.3 dB at 72.7 dB).
The model bench prints the gain that the 46 dB row needs, from the calculator's state matrix with
this corner's branches and node loads (44.3 dB to 44.6 dB over the corners), and the margin of the
OTAs' gain from its own sweeps over it (the table above). With 8 fF a plate, the calculator's own
estimate of the strays, the row would need 43.3 dB. The node-side strays of the switched branches,
about 100 fF a branch on s1 and 75 fF on s2 on the extracted core, set most of the leak. With them,
the OTAs' input capacitance and the cross terms, the model's notch is 0.4 dB to 1.4 dB shallower
than in run A and its Q error 0.042% to 0.056% against 0.025% to 0.030% (see Design failures,
"Model without the cross terms and the switched strays' leak"). The cross terms alone, the largest
of them 9.8 fF from o1p into s1n, make the notch 0.6 dB deeper at tt (`make crossterms`, and the
datasheet's "Cross terms").

The untrimmed output offset from the model over 8 mismatch samples is -2.05 mV to +2.18 mV at tt
and within -2.11 mV to +2.21 mV at every corner, from the OTAs' offsets alone. The step bench's fit
over 8 other samples at tt gave -6.37 mV to +4.32 mV on the transistors, charge injection included
(run started 2026-12-24 16:26, `doc/crossings.md`).

The OTA fault (`tests/faults/ota_cascode_gate.patch`, the cascode gates on vbn) takes the OTAs'
gain to 38.8 dB to 39.1 dB, the model's Q error to 2.00% to 2.26% and its attenuation to 40.6 dB to
41.0 dB over the four corners, so the fault run of run B fails the Q row as it must, and so does
run C's.

The drawn core has its own configuration, `signoff/core.toml`, with DRC, LVS and extraction and
one row, kz within 1% of its target over 8 mismatch samples at tt, at ss, -40 C, 1.62 V with cap
high, and at ff, 85 C, 1.98 V with cap low. The capacitance bench behind it measures every
branch's transferred charge per volt on the extracted core (`signoff run signoff/core.toml -j 3`,
started 2026-12-24 06:50, SIGNOFF PASS):

| Figure | tt | ss_cold, cap high | ff_hot, cap low |
|---|---|---|---|
| worst kz error over 8 samples, either side (%) | 0.359 | 0.277 | 0.262 |
| G and A, side p of sample 1 (fF) | 50.18 / 51.31 | 58.10 / 59.40 | 43.00 / 43.96 |
| load on s1 in units of D, on s2 in units of B | 1.037 / 1.542 | 1.036 / 1.539 | 1.039 / 1.546 |

The switches take 0.01% to 0.03% off the charge that G and A pass, against the MIM values alone,
and the drawn wiring adds about 0.33% to every capacitor, so the ratios hold. The core measures
557 um by 439 um (0.244 mm2), over the plan's 0.15 mm2, because strips on separate plates must lie
1.48 um apart and the ring of dummy units and the routing channels take the rest.

The peaks are the largest differential value at any time point of the 200 held cycles, so they
include the switching spikes. Sampled at the end of each p2, the step moves out1 by 0.550 V and out2
by 0.591 V at all four corners (run started 2026-12-24 06:52), as the calculator gives. That is the
step's level, not a bound on the output, because pulses and other inputs within full scale swing
it further (datasheet, "Ports").

The step error is the worst deviation, over 200 cycles, of the output sampled at the end of p2
from the difference equation of the core's MIM devices as ngspice evaluates them at that corner.
The equation starts from the state of both integrators 16 cycles before the step and carries a
constant offset charge on each, fitted to those 15 cycles, because with mismatch the offset is
still settling when the step comes (see Design failures, "Offset settling counted as step
error"). The step bench finds those devices in the netlist it simulates by the nets on their
plates, because extraction renames them, and leaves out the dummy units. Only the drawn capacitors
enter that reference, never wire loads or coupling.

The sequencer's RTL is checked in Icarus by `model/logic_bench.sv`, in which it drives run and hold
of the real-number model (the logic bench, `python3 -m colnotch.logic`). The model is given ideal
OTAs and the drawn capacitors at nominal cap, so no corner enters. After every clock and en edge
the bench compares run, hold and hold_n with a count of the falling clock edges since en rose. Run
must rise on the second edge and hold must open on the tenth, 8 cycles of run later, and en low must
clear both and the model before the next edge. Seven enables are run, with en rising and falling
1 ps from clock edges, dropped during hold and during run, and pulsed between two edges. While hold
is asserted the model's outputs must sit exactly at vcm. Once hold opens, outp - outn at the end of
every p2 must be within 1 nV of the ideal difference equations, for a 0.6 V step that comes 5
cycles later. The reset test holds en low from time zero with the clock running, and counts the
outputs (run, hold, hold_n and the model's three) that are unknown or not finite from the first
falling edge on. We start at that edge because in simulation en low from time zero has no edge to
start the asynchronous clear. The bench gave no failure and no unknown output over 1544 checks and
640 compared outputs. Its fault, the hold counter compared with 6 (`tests/faults/seq_hold_count.patch`),
gives 18 failures.

The sequencer goes through the stock OpenROAD flow (sky130hd) with `make flow`, which runs the flow
bench in its run folder. The flow repairs at the ss 100 C 1.60 V and ff -40 C 1.95 V Liberty
corners, the nearest the kit has to the ends of the range, and the bench then times the routed
block at each corner on its own, on the flow's extraction, with the 5% derate of
`flow/constraint.sdc`. It takes about 80 s of CPU.

Every simulation carries 20 fF from each node to ground (ngspice's cshunt) with chgtol 1e-16 and
the KLU solver, set once in `signoff/colnotch.toml`. The floor stands for wiring that the schematics
leave out, and without it the kit's flip-flops of the sequencer lose their state in ngspice (see
Design failures, "Sequencer flip-flops lost their state in the filter transient"). The clocked decks
that run the sequencer, and the noise bench, go back to the sparse solver in their own deck.

The crossing runs, the switch-resistance sweep, the supply ramp with en high and the mismatch runs
at tt are recorded in `doc/crossings.md`. Every block works at the five crossings. With KLU, the
step bench at tt with mismatch once gave 0.0160 to 0.0214 %FS on seven samples of eight (run
started 2026-12-24 16:26), but on the eighth ngspice solved the sequencer's hold flip-flop into
reset at cycle 116 (8.37 %FS). A slightly damped trapezoidal rule (xmu 0.49) avoided it at tt, but
in a clean-clone CI run it made the nominal step at ss_cold assert hold again at cycle 51, so it
was withdrawn. The clocked decks that run the sequencer (step, enable, sequence and supply ramp)
now use ngspice's sparse solver in place of KLU, and with it every one of the 8 samples at tt
tracks within 0.0156 to 0.0206 %FS (run started 2026-12-25 08:24, see Design failures, "Hold
flip-flop solved into reset in one mismatch sample"). In that run the model's step differs from
the transistors' by 0.16 to 0.68 %FS, because the model's offsets come from its own OTA sweep's
mismatch draw and it carries no charge injection. The locked agreement row is judged without
mismatch, and this miss stands in the pending list.

The benches drive the clock from a PWL source that repeats from the middle of its high phase. A
PULSE repeats from the start of its rise, and after 2^-7 s ngspice now and then lost the
breakpoint at the end of the rise, crossed the edge in one step and solved the sequencer's
flip-flops into reset (see Design failures, "Spontaneous resets of the sequencer at ff_hot"). The
sequence bench therefore runs late: two windows of 250 cycles, with the clock started at 15.625 ms
and at 19.625 ms, side by side, each with its own enable. It counts the holds after the first, the
falls of run, the missed p1 pulses and the clock edges crossed in fewer than three steps, all of
which must be zero, and the first hold, which must be 7.5 to 8.5 cycles (see Design failures,
"Sign-off run of 39 minutes with the model benches").

## CI time

CI's budget is CPU, not wall time: `.ci/run` must end within 150 minutes of user and system CPU, so
that a 2-core machine finishes well inside CI's 120 minutes, with room for the modes. Run C took
17 min 16 s on 8 cores and 118.9 min of CPU (`times` at its end: 118 min 5.1 s of user and 49.4 s
of system time for the script's children), and both configurations ended SIGNOFF PASS. On 2 cores
that is about 60 minutes of simulation. In its first two minutes one step run of the 8-sample
mismatch record of the Results still ran beside it. Run B, with KLU in the clocked decks, took 13 min 48 s and
91.9 min of CPU on an otherwise idle machine, so the sparse solver costs about 25 CPU minutes.
Run A had taken 33 min 5 s and 240 min of user CPU. A last clean-clone run of the same code with
only documents changed (started 2026-12-25 09:12 UTC at 19e0bbd, nothing else running) passed the
same way in 19 min 55 s and took 137.3 min of CPU (136 min 25.2 s user, 51.7 s system). The last
clean-clone run, at af0e674 after the tidy-up below (started 09:34 UTC, nothing else running),
passed the same way in 19 min 59 s with 140.4 min of CPU (139 min 30.6 s user, 54.7 s system). So
one run's CPU varies by about 15% here, and the budget of 150 minutes has little room left for
the modes. The clean-clone run at 5f9e7d7 (started 2026-12-25 13:24 UTC), which adds the THD and
notch benches outside CI and changes nothing that CI runs, passed the same way with 331 tests,
but eight long simulations of those benches ran beside it for all of its 40 min 24 s, and it took
153.8 min of CPU (152 min 52.3 s user, 56.3 s system). That figure is not comparable with the idle
runs above. The last clean-clone run, at 7c54218 with nothing else running (started 2026-12-25
14:40 UTC), passed the same way with 332 tests in 20 min 16 s and 140.3 min of CPU (139 min 23.9 s
user, 52.1 s system), as before these benches. Run D, at 7f39fa6 with the model's lag bench and
sampling instants (started 17:59 UTC), passed the same way with 354 tests in 27 min 34 s and
138.3 min of CPU (137 min 23.2 s user, 52.9 s system), with four long notch runs beside it for all
of its time, so its CPU figure is on the high side. The model's lag bench adds about 4 s of CPU to
each model run, and working out each phase's slopes once saves about 13 s of its Icarus run. A
clean-clone run at 60ad737 (started 20:07 UTC, nothing else running) passed the same way with 354
tests in 15 min 45 s and 110.7 min of CPU (`times`: 109 min 56.2 s user, 46.9 s system). The last
clean-clone run, at 0511828 with the same code and only documents changed (started 2026-12-26
05:30 UTC, nothing else running), passed the same way with 354 tests in 15 min 40 s and 106.0 min
of CPU (`times`: 105 min 4.2 s user, 55.4 s system), within the 150 minutes.

The THD and notch benches stay out of CI. One corner of either took about an hour of CPU on the
extracted core (`transistor_cpu_min` and `cpu_min` in each run's output, listed in the datasheet),
which CI could not carry. Since 7f39fa6 each first runs 24 cycles to find the clock generator's
edges (about 7 CPU minutes at tt) and then takes 1.2 to 1.35 times as long with breakpoints around
them (Design failures, "Long runs stepped over the clock generator's edges").

Each bench's CPU below is the children's user and system time of one `signoff sim
signoff/colnotch.toml BENCH -j N` over all of that bench's corners and samples (for the core,
`signoff run signoff/core.toml -j 2`), run on 2026-12-25 with the benches as run C runs them and
with up to seven other simulations beside it, so these figures are on the high side. The model's
row is four runs at tt (nominal and three samples, at 7f39fa6, with four other simulations beside
them) scaled to its 36. The step,
enable and sequence runs of 08:53 ran side by side, eight simulations at a time. The same three
benches with KLU (06:30, 06:36 and 06:12, with up to five other simulations beside them) took
17.4, 19.6 and 22.3 min, so the sparse solver costs them 1.5 to 1.8 times their CPU under load,
and the whole run about 25 CPU minutes on an idle machine (runs B and C).

| Bench | Runs | CPU a run (min) | CPU in all (min) | Started (UTC), -j |
|---|---|---|---|---|
| step (transistors' step, OTA sweeps, capacitance runs, model) | 4 | 6.9 | 27.5 | 08:53, 3 |
| enable | 4 | 8.9 | 35.6 | 08:53, 3 |
| sequence | 8 | 4.1 | 32.6 | 08:53, 2 |
| model | 36 | 0.60 | 21.5 | 18:32, 2 |
| clkgen | 4 | 0.36 | 1.4 | 05:55, 2 |
| flow | 1 | 1.1 | 1.1 | 05:56, 2 |
| loop | 4 | 0.06 | 0.25 | 05:55, 2 |
| noise | 4 | 0.04 | 0.14 | 05:55, 2 |
| logic | 1 | 0.03 | 0.03 | 05:56, 2 |
| core configuration (DRC, LVS, extraction, 24 capacitance runs, its fault) | | | 6.3 | 06:05, 2 |
| sum | | | 126.4 | |

The table leaves out the colnotch configuration's three fault runs (the loop bench and the model
at every corner, and the logic bench), its extraction of the core, the build and pytest, which run
C's CPU includes. The step bench now carries the model's agreement, so the agreement bench's
transient at every corner, about 36 CPU minutes of run A, is gone. The figures and plots in this
file and the datasheet were written after run C, from its folders. After it only documents and the
pending list changed, and then a tidy-up of `colnotch/model.py`, `colnotch/logic.py` and a test
helper, which the last clean-clone run above includes, and with which the model and logic benches at
tt print the same figures (`signoff sim signoff/colnotch.toml model logic --corner tt --samples 0`, 2026-12-25 09:38).

## Set-up

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Yosys (with read_slang built in),
Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
Python 3 with numpy, pytest and the klayout module (and matplotlib for `make plots`, which CI does not
run), and `signoff`, the sign-off command installed on
this machine. The project's sign-off is `signoff run` on each
configuration in `signoff/`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every miss is on the pending list.

    make            # builds the sequencer and the core's layout, and runs the step bench at tt
    make test       # what CI runs: build, pytest, the pending list, signoff run on every configuration
    make layout     # draws the core into build/layout/colnotch_core.gds
    make render     # redraws doc/core_layout.png from the layout
    make clkgen     # the clock generator's bench at every corner
    make model      # the real-number model at tt: OTA sweeps, the core's capacitances, its figures
    make crossterms # the core's largest cross terms at tt and what each does to the model's notch
    make capacitance-clkgen   # the core's charges with ideal phases and with the clock generator's
    make plots      # redraws doc/response.png and doc/step.png from the last signoff run's folders
    make flow       # the sequencer through the stock OpenROAD flow, with its violations and slack
    make crossings  # every block's bench at the crossings of the ranges, once outside CI
    make mismatch   # step, enable and loop at tt with 8 mismatch samples, once outside CI
    make thd        # THD of the whole filter at 1 kHz on the extracted core, every corner, outside CI
    make notch      # 60.0 Hz against 1 kHz on the extracted core, every corner, outside CI
    make thd-schematic notch-schematic   # the same two on the schematic core

`.ci/run` installs what is missing and calls `make test`. What is not met or not built yet is listed
in `signoff/pending`, which CI prints.
