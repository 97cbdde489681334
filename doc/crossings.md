# Crossings, switch resistance, supply ramp and mismatch

colnotch is signed off at four corners. They pair slow transistors with the low supply and fast
ones with the high supply, and tie the MIM and poly corners to the process: tt, ss_cold (ss,
1.62 V, -40 C, res and cap high), ss_hot (ss, 1.62 V, 85 C, res and cap high) and ff_hot (ff,
1.98 V, 85 C, res and cap low). The specification's ranges also allow the opposite pairings, so
every block's shortest bench was run once at the five crossings below. None of these runs is part
of CI.

| Crossing | Process | vdd (V) | Temperature (C) | res and cap | What it stresses |
|---|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 | -40 | high | slow and cold at the high supply |
| ff_hot_low_supply | ff | 1.62 | 85 | low | fast and hot at the low supply, least headroom for fast devices |
| ff_cold | ff | 1.98 | -40 | low | the clock generator's shortest non-overlap |
| ss_cold_passives_low | ss | 1.62 | -40 | low | passives against transistors: slow switches, small capacitors |
| ff_hot_passives_high | ff | 1.98 | 85 | high | passives against transistors: fast switches, large capacitors |

The crossings are corners of `crossings/colnotch.crossings.toml`. That configuration includes the
sign-off configuration and adds the five corners and two benches (the switch sweep and the supply
ramp), so every row and limit is the specification's own and none is copied. It sits outside
signoff/ because CI runs `signoff run` on every configuration there.

## Running

`make crossings` runs `crossings/run.sh crossings`. The script starts each bench at each crossing
as its own `signoff sim crossings/colnotch.crossings.toml BENCH --corner CORNER -j 1 --out
build/signoff/crossings/BENCH-CORNER`, three at a time, and writes the command, its start and end
times and what it printed to `build/crossings/BENCH-CORNER.log`. The deck and ngspice's log of
every run stay in its run folder. `make mismatch` runs `crossings/run.sh mismatch`, described under
Mismatch.

All runs below simulate the schematics with estimated wire loads, with ip/, rtl/ and syn/ at
commit 2c134d6 and the benches and this configuration at commit f1b7df9. They were started on
2026-12-24 as `crossings/run.sh one BENCH CORNER` through `xargs -P 3`, which is what `make
crossings` does, in two batches (the four block benches from 06:16 UTC, then the supply ramps and
the switch sweep from 06:55 UTC). A run is named below by its bench, its corner and its start time
in UTC. The four corners' figures are copied from the Results section of the colnotch README,
runs A to E there.

Every block works at every crossing, and no row of the specification is missed there. One
mismatch sample of the step bench at tt misses the 0.3% row (see Mismatch). The sections below
give the figures.

## Clock generator

The clkgen bench (1.15 pF on each phase) gives the timing that every switch relies on. The plan
asks for at least 10 ns of non-overlap and 5 ns of delay at the fastest corner. ff_cold is that
corner, with 16.6 ns and 9.5 ns.

| Corner | Non-overlap (ns) | Delay of p1d/p2d (ns) | Slowest edge (ns) | Supply current (uA) | Run |
|---|---|---|---|---|---|
| tt | 31.4 | 18.2 | 2.40 | 2.49 | README E |
| ss_cold | 62.7 | 35.6 | 3.38 | 2.18 | README E |
| ss_hot | 58.8 | 33.6 | 3.23 | 2.24 | README E |
| ff_hot | 19.8 | 11.3 | 2.05 | 4.37 | README E |
| ss_cold_high_supply | 26.5 | 14.9 | 2.12 | 2.69 | 06:49:20 |
| ff_hot_low_supply | 34.6 | 20.5 | 2.78 | 2.98 | 06:50:30 |
| ff_cold | 16.6 | 9.5 | 1.84 | 2.75 | 06:51:51 |
| ss_cold_passives_low | 50.5 | 29.1 | 3.26 | 2.16 | 06:52:57 |
| ff_hot_passives_high | 24.8 | 14.0 | 2.18 | 4.47 | 06:53:24 |

The other figures of the bench are printed for the crossings only. The phases' skew against their
complements is at most 1.12 ns (ss_cold_passives_low), the clocks restart 5.3 to 8.9 ns after run
returns, and with run low every phase stays within 0.09 mV of ground (ff_hot_passives_high, the
leakiest).

## Loop

The loop bench measures each OTA's and each CMFB's loop gain in its transfer phase. The
specification asks for 60 degrees of phase margin, and the plan budgets 66 dB of OTA gain for the
Q error.

| Corner | PM OTA1 / OTA2 (deg) | PM CMFB1 / CMFB2 (deg) | OTA gain (dB) | Run |
|---|---|---|---|---|
| tt | 88.9 / 91.1 | 88.1 / 90.2 | 72.7 / 72.7 | README C |
| ss_cold | 105.4 / 92.8 | 108.5 / 91.1 | 73.2 / 73.2 | README C |
| ss_hot | 95.1 / 91.5 | 95.2 / 90.8 | 73.0 / 73.0 | README C |
| ff_hot | 85.6 / 90.5 | 84.8 / 89.5 | 71.7 / 71.7 | README C |
| ss_cold_high_supply | 90.0 / 91.7 | 89.2 / 90.9 | 73.8 / 73.8 | 06:53:55 |
| ff_hot_low_supply | 87.5 / 90.6 | 86.8 / 89.5 | 70.8 / 70.8 | 06:54:00 |
| ff_cold | 85.6 / 91.0 | 84.4 / 89.5 | 71.7 / 71.7 | 06:54:04 |
| ss_cold_passives_low | 101.2 / 92.1 | 102.2 / 89.9 | 73.2 / 73.2 | 06:54:08 |
| ff_hot_passives_high | 87.6 / 91.0 | 86.6 / 90.4 | 71.7 / 71.7 | 06:54:12 |

The lowest margin is CMFB1's 84.4 degrees at ff_cold, 0.4 degrees under ff_hot's. The lowest
gain is 70.8 dB at ff_hot_low_supply, where the fast devices have the least headroom. That is
0.9 dB under ff_hot and still 4.8 dB over the budget.

## Step

The step bench holds a 1.2 V differential step for 200 cycles and compares the output with the
difference equation of the core's capacitors as ngspice evaluates them at that corner. The
specification allows 0.5% of full scale at every corner (0.3% at tt) and 0.6 mW at tt. The peaks
include the switching spikes.

| Corner | Error (%FS) | Power (mW) | out1 peak (V diff.) | out2 peak (V diff.) | Run |
|---|---|---|---|---|---|
| tt | 0.016 | 0.187 | 0.579 | 0.650 | README A |
| ss_cold | 0.017 | 0.162 | 0.585 | 0.688 | README A |
| ss_hot | 0.019 | 0.166 | 0.591 | 0.686 | README A |
| ff_hot | 0.020 | 0.213 | 0.577 | 0.609 | README A |
| ss_cold_high_supply | 0.011 | 0.205 | 0.579 | 0.687 | 06:36:25 |
| ff_hot_low_supply | 0.023 | 0.169 | 0.576 | 0.610 | 06:36:57 |
| ff_cold | 0.017 | 0.208 | 0.595 | 0.605 | 06:38:54 |
| ss_cold_passives_low | 0.014 | 0.162 | 0.589 | 0.608 | 06:43:22 |
| ff_hot_passives_high | 0.020 | 0.213 | 0.581 | 0.688 | 06:43:28 |

The worst error is 0.023% at ff_hot_low_supply, a little over ff_hot's 0.020% and about 20 times
under the limit. At every crossing it falls on the first sample after the step, as at the four
corners, where the unswitched I kicks node 2 off vcmi on the input edge. The out2 peak follows the
cap corner (0.69 V with cap high, 0.61 V with cap low), not the process.

## Enable

The enable bench ramps vdd with en low, raises en, lowers it after 50 cycles and raises it again
after 10. The specification asks for the output common mode to settle within 20 cycles of enable.
The figure is the worse of the two enables and of the two OTAs, and the offset is that of the
final level from vcm.

| Corner | CM settling (cycles) | CM offset from vcm (mV) | Run |
|---|---|---|---|
| tt | 1.43 | 0.77 | README B |
| ss_cold | 2.43 | 0.15 | README B |
| ss_hot | 2.43 | 0.83 | README B |
| ff_hot | 0.43 | 1.86 | README B |
| ss_cold_high_supply | 2.43 | 0.61 | 06:16:09 |
| ff_hot_low_supply | 1.43 | 2.38 | 06:16:09 |
| ff_cold | 0.43 | 2.17 | 06:16:09 |
| ss_cold_passives_low | 2.43 | 0.14 | 06:27:21 |
| ff_hot_passives_high | 0.43 | 1.98 | 06:29:43 |

Both enables gave the same count at every crossing. The largest offset, 2.38 mV at
ff_hot_low_supply, is 0.5 mV over ff_hot's.

## Switch resistance at ss_cold

At ss, -40 C and 1.62 V a standard-threshold transmission gate is off on both sides near
mid-rail, and a switch that conducts poorly there leaves a signal-dependent settling error. The
core therefore uses lvt gates on every signal-side switch. `benches/switch_resistance.sp` checks
them. It holds one switch of each type with its gate fully on, passes 1 mV through it while both
terminals sweep together from 0 V to vdd, and places colnotch_bias for the corner's vcmi and vbn
and one MIM of each size for the corner's capacitance. The sizes are typed in from the core's
netlist generator and the CMFB's netlist. All figures in this section are from `signoff sim
crossings/colnotch.crossings.toml switch_resistance --corner ss_cold -j 1 --out
build/signoff/crossings/switch_resistance-ss_cold`, started 07:11:02, where vcmi is 0.557 V, vbn
0.704 V and vcm 0.81 V.

| Switch | Devices (W/L in um) | Where it is used | Range | Worst (kOhm) | At the working level (kOhm) |
|---|---|---|---|---|---|
| core signal TG | nfet_01v8_lvt 2/0.15, pfet_01v8_lvt 4/0.35 | left plates of C, G, A, E to their signal and to vcm, hold across each OTA's outputs | 0.1 to 1.5 V | 7.70 at 0.84 V | 6.88 at vcm |
| summing-node switch | nfet_01v8 1/0.15 | right plates to s1, s2 and vcmi, hold of each summing node | vcmi +-0.1 V | 11.6 at 0.655 V | 3.74 at vcmi |
| CMFB TG | nfet_01v8_lvt 0.5/0.15, pfet_01v8_lvt 1/0.35 | refresh capacitors to vcm and vbn, then to the outputs and cmc | 0.1 to 1.5 V | 36.8 at 0.815 V | 36.6 at vcm, 14.2 at vbn |
| CMFB hold TG | nfet_01v8_lvt 1/0.15, pfet_01v8_lvt 2/0.35 | outputs to vcm and cmc to vbn during hold | 0.1 to 1.5 V | 16.8 at 0.83 V | |

Every lvt gate has its peak just above vcm, where both devices are weakest, and the CMFB's small
gates work right at that peak. The summing-node switch stays standard because it only meets vcmi,
but its resistance triples within 0.1 V above it.

For settling we take each branch's worst series resistance at once: the signal TG plus the
summing-node switch for a core branch, two CMFB TGs for a refresh capacitor. The capacitance is
the MIM at this corner (cap high), its met3 bottom plate with the area and perimeter capacitance
of the kit's Magic extraction rules on a plate 0.14 um larger than the top plate, and 10 fF of
junctions and wiring. The phase lasts half the 7.8125 us period less the 62.7 ns of non-overlap at
ss_cold (README run E), 3844 ns. The signal-side switches close one delay (35.6 ns) later, which
changes nothing below.

| Branch | C with strays (fF) | Series R (kOhm) | Time constant (ns) | Time constants in a phase | Error left |
|---|---|---|---|---|---|
| C | 1426 | 19.3 | 27.6 | 139 | 1e-61 |
| E | 210 | 19.3 | 4.06 | 948 | below 1e-300 |
| G | 69.1 | 19.3 | 1.34 | 2878 | below 1e-300 |
| A | 70.5 | 19.3 | 1.36 | 2819 | below 1e-300 |
| CMFB refresh | 295 | 73.5 | 21.7 | 177 | 1e-77 |

Hold lasts 8 cycles (62.5 us). D (57.0 pF at this corner) is cleared through half of the TG
across the outputs and the summing-node hold switch in series, 882 ns or 71 time constants, and
the CMFB's hold gate pulls each output, loaded by D, to vcm in 960 ns, 65 time constants.

Every branch settles with more than a hundred time constants to spare, so the switches leave no
settling error that the step bench could see, and none that depends on the signal. The worst
signal-TG resistance is 7.70 kOhm, 20% over the 6.4 kOhm that the comment in the generated core
netlist gives. The time constant of C is 27.6 ns against the 12 ns there, because that figure
leaves out the cap-high corner, the strays and the summing-node switch. Neither changes the
conclusion.

## Supply ramp with en already high

The sequencer's flip-flops are cleared only by en low, so en must be low while vdd ramps. Design
review finding R8 asks what happens when it is not. `benches/ramp_en_high.sp` is the enable bench
with en tied to vdd through the pad's 1 kOhm. vdd ramps to its level in 10 us, the clock runs from
the start, the input sits at vcm, and the run lasts 500 cycles after the ramp. Its post script
(`colnotch/ramp.py`) reports the sequencer's state at the end of the ramp, when run first rises,
how many cycles hold is asserted while run is high, and for each output and summing node the
cycles from the end of the ramp until it stays within 5 mV of its final level, sampled at the end
of every p2.

| Corner | Run started | run at ramp end | hold at ramp end | run rises (us) | Hold (cycles) | Output CM (cycles) | s1 CM (cycles) | s2 CM (cycles) |
|---|---|---|---|---|---|---|---|---|
| tt | 06:55:43 | high | low | 5.04 | 0 | 3.7 | 175 (1.37 ms) | 301 (2.35 ms) |
| ss_cold | 06:55:43 | high | low | 6.32 | 0 | 5.7 | 155 (1.21 ms) | 273 (2.13 ms) |
| ff_hot | 06:55:43 | low | high | 11.72 | 8.0 | 0.7 | 0.7 | 0.7 |

Each run is `signoff sim crossings/colnotch.crossings.toml ramp_en_high --corner CORNER -j 1 --out
build/signoff/crossings/ramp_en_high-CORNER`.

At tt and ss_cold the flip-flops woke in the running state with hold done. They settled there
while the supply came up, between the first falling clock edge (3.9 us) and the second (11.7 us),
so no clock edge put them there. At tt hold rose with the supply from 4.2 us to 4.6 us (0.75 to
0.83 V of vdd), while run was still low, and fell again as run came up at about 4.6 us. At ss_cold
run came up at 6.3 us (1.02 V) and hold never passed 0.2 V. The post script reads logic levels
only once vdd is over 0.9 V, so its rise time for run at tt is 5.04 us, when vdd passed 0.9 V.
The clocks therefore started during the ramp with no hold. The CMFB brought the output common
mode back within 6 cycles. The summing nodes had followed the outputs up during the ramp
and sat 0.37 V (tt) and 0.24 to 0.28 V (ss_cold) above vcmi when it ended. Only the charge that
the switched branches carry each cycle pulls them back, so s1 took 155 to 175 cycles and s2, whose
switched capacitors are a smaller share of its load, 273 to 301 cycles (2.1 to 2.4 ms). The
review's estimate was about 175 cycles for node 2. Over that time the OTA input pairs sit up to
0.37 V above their design level, which at ss_cold leaves the tail current source little or no
headroom. These runs have a quiet input, so they do not show how wrong the filter's response is
meanwhile.

A rerun at tt with the PWL clock (`signoff sim crossings/colnotch.crossings.toml ramp_en_high
--corner tt`, started 16:52) woke the same way (run high and hold low at the end of the ramp, run
at 5.04 us, no hold) and took 3.7 cycles for the output common mode, 162 cycles for s1 and 265
cycles for s2.

At ff_hot the flip-flops happened to wake cleared. hold was asserted from early in the ramp, run
rose on the second falling clock edge (11.72 us) and hold lasted 8 cycles, as after a normal
enable, and every node was at its level on the first sample.

Two limits of these runs should be kept in mind. The state that a flip-flop wakes in depends on
device mismatch and noise, so on silicon any of the three outcomes can occur at any corner. The
simulated circuit is also exactly symmetric, so no differential charge appears on D or B and
every differential output stays at zero. A real die wakes with arbitrary differential charge on
the integrators, which with no hold only the filter's own poles remove. From the poles alone (207
Hz, Q 0.726, an envelope time constant of 2Q/w0 = 1.1 ms) a full-scale 0.6 V error takes about
5 ms to fall under 5 mV. That is an estimate and was not simulated. The plan's answer stands: en
must be low while vdd ramps.

## Mismatch

`make mismatch` runs `crossings/run.sh mismatch`, which runs the step, enable and loop benches at
tt with 8 mismatch samples through the sign-off configuration itself, one bench after the other:
`signoff sim signoff/colnotch.toml BENCH --corner tt --samples 8 -j 3 --out
build/signoff/mismatch/BENCH`. `--samples` needs no row with samples. It runs the nominal corner
and then samples 1 to 8 with the kit's mismatch switched on and ngspice seeds 1 to 8. The command
prints only each figure's range, so the figures below are read from each sample's post.log and
run.log in the run folder. No row of these benches carries samples, so signoff judges only the
nominal run, and nothing here is seen by CI.

### Step

Run: `signoff sim signoff/colnotch.toml step --corner tt --samples 8 -j 3 --out
build/signoff/mismatch/step`, started 07:11:16, 21 min. The last three columns are read from the
run's step.dat at the last sample before the step (cycle 29, about 20 cycles after hold is released).

| Sample (seed) | Error (%FS) | At cycle | Power (mW) | out1 peak (V) | out2 peak (V) | kz | out before the step (mV) | o1 before the step (mV) | o1 drift over the 15 cycles before the step (mV) |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 0.016 | 0 | 0.187 | 0.578 | 0.650 | 8.6745e-6 | 0.00 | 0.00 | 0.00 |
| 1 | 0.187 | 200 | 0.192 | 0.591 | 0.651 | 8.6733e-6 | -1.82 | -5.42 | -0.93 |
| 2 | 0.180 | 200 | 0.190 | 0.586 | 0.644 | 8.6774e-6 | 4.88 | 0.48 | -1.07 |
| 3 | 0.031 | 145 | 0.182 | 0.579 | 0.655 | 8.6554e-6 | -2.86 | -3.19 | -0.11 |
| 4 | 0.256 | 200 | 0.185 | 0.588 | 0.650 | 8.6711e-6 | 1.05 | -4.25 | -1.34 |
| 5 | 0.092 | 200 | 0.186 | 0.578 | 0.652 | 8.6884e-6 | -0.86 | 0.88 | 0.43 |
| 6 | 0.172 | 200 | 0.187 | 0.587 | 0.648 | 8.6790e-6 | 2.70 | -1.34 | -1.00 |
| 7 | 0.016 | 0 | 0.189 | 0.582 | 0.649 | 8.6839e-6 | -0.19 | -0.47 | -0.06 |
| 8 | **0.388** | 200 | 0.186 | 0.565 | 0.656 | 8.6768e-6 | -4.88 | 3.44 | 2.06 |

Sample 8 misses the specification's 0.3% at tt (step_tracking_typ) with 0.388%, and sample 4
comes close with 0.256%. The error of six samples is largest at the last cycle, where the nominal
run's is largest at the step. It follows the drift of o1 in the 15 cycles before the step (2.06 mV
for sample 8, 0.06 mV for sample 7) in the same order, except among samples 1, 2 and 6, whose
errors lie within 0.015% of each other. So it is the filter's offset still settling, not its step
response. Mismatch leaves each OTA with an input offset and each switch pair with unequal
injected charge. Both act as a constant charge on each summing node every cycle, and the filter
answers that with its own poles (an envelope time constant of about 143 cycles). Hold is released
at about cycle 10 and the step comes at cycle 30, so the offset response is still moving through the 200
held cycles. The step post subtracts only the output's value before the step and compares the rest
with the difference equation of the sample's capacitors, which has no offset term, so the offset's
drift counts as tracking error.

We did not confirm this by subtraction. A scratch rerun of sample 4's deck with the step removed
(ngspice on a copy of the run folder, started 07:25:44) drew different mismatch from the sample
(its MIM values differ), so it cannot be subtracted from the sample. As one more draw with a
quiet input it shows the same kind of drift: the output moves by 8.1 mV and o1 by 25 mV between
cycle 30 and cycle 200.

### Step, rerun with the offset in the reference

The step post now starts the difference equation from both integrators' state 16 cycles before
the step, with a constant offset charge on each integrator fitted to the 15 cycles before the step
(README, "Results"). Run: `signoff sim signoff/colnotch.toml step --corner tt --samples 8 -j 3`,
started 2026-12-24 16:26, with the PWL clock. The mismatch draws differ from the first run's,
because the netlist changed in between.

| Sample (seed) | Error (%FS) | At cycle | Settled output offset (mV) | Fit residual (uV) |
|---|---|---|---|---|
| nominal | 0.0158 | 185 | -0.01 | 0.5 |
| 1 | 0.0167 | 195 | -4.53 | 0.4 |
| 2 | 0.0160 | 169 | -2.03 | 5.5 |
| 3 | 0.0161 | 0 | -6.37 | 1.4 |
| 4 | 0.0182 | 161 | -0.26 | 3.2 |
| 5 | 0.0183 | 190 | -2.24 | 1.1 |
| 6 | 0.0214 | 171 | 1.37 | 1.9 |
| 7 | **8.37** | 200 | 4.32 | 3.5 |
| 8 | 0.0160 | 0 | -2.04 | 1.0 |

Seven samples track within 0.022%, so the offset's settling was the whole of the earlier misses.
Sample 7 is a different failure. Its hold_n flip-flop (a dfrtn) fell 63 ns after the rising clock
edge of cycle 116, and the integrators were held for 8 cycles. A rerun of its deck to cycle 117
with the flip-flop's nodes saved (ngspice on a copy of the run folder, 16:58 and 17:06) repeats it. In one
3.5 ns step, in which p1 rose from 0.73 V to 1.78 V, the slave node went from 1.80 V to 0.19 V,
the master from 1.80 V to 0.13 V and D from 1.80 V to 0.13 V together, while en stayed at 1.80 V
and every clock edge was resolved in 9 or more steps. The supplies are ideal and p1 does not reach
the sequencer, so no circuit path can flip the cell. ngspice's Newton solution landed in the
other state of the bistable cell. The same deck with trtol 3, trtol 1, reltol 5e-4, reltol 3e-4 or
gear integration (17:12 and 17:24) does not reset, at 1.5 to 2.6 times the CPU time (404 to 704 s
against 267 s). None of these was adopted, because they would cost CI about as much again. A
cheaper setting was tried later and withdrawn (next section).

### Step, with the damped trapezoidal rule

With the trapezoidal rule damped slightly (`.option xmu=0.49`, since withdrawn, see the design
failures, "Hold flip-flop solved into reset in one mismatch sample"), sample 7's deck kept hold_n
high to the end. The whole bench was then run at tt with 8 samples twice: once with the
transistors' step alone (at c84784d, started 2026-12-25 06:12:46, 2222 s of CPU), and once with
the model run on each sample's transient as well. Run: `signoff sim signoff/colnotch.toml step
--corner tt --samples 8 -j 3 --out build/signoff/mismatch/step` at fa930f0, started 2026-12-25
06:51:36, 14 min and 2488 s of CPU. Both give the same transistor figures, which are:

| Sample (seed) | Error (%FS) | At cycle | Power (mW) | Settled output offset (mV) | kz | Model against transistors (%FS) | At cycle |
|---|---|---|---|---|---|---|---|
| nominal | 0.0160 | 0 | 0.18647 | -0.01 | 8.6745e-6 | 0.0435 | 2 |
| 1 | 0.0172 | 191 | 0.19059 | -4.53 | 8.6821e-6 | 0.678 | 62 |
| 2 | 0.0157 | 0 | 0.18958 | -2.04 | 8.6679e-6 | 0.158 | 0 |
| 3 | 0.0163 | 0 | 0.18227 | -6.36 | 8.6766e-6 | 0.607 | 199 |
| 4 | 0.0208 | 159 | 0.18446 | -0.26 | 8.6865e-6 | 0.674 | 22 |
| 5 | 0.0188 | 185 | 0.18590 | -2.24 | 8.6482e-6 | 0.344 | 199 |
| 6 | 0.0190 | 169 | 0.18626 | 1.37 | 8.6749e-6 | 0.267 | 24 |
| 7 | 0.0198 | 173 | 0.18985 | 4.32 | 8.6687e-6 | 0.454 | 0 |
| 8 | 0.0165 | 0 | 0.18552 | -2.04 | 8.6560e-6 | 0.469 | 4 |

Every sample tracked within 0.021%. The option was nonetheless withdrawn, because in the next
clean-clone CI run it made the sequencer assert hold again at cycle 51 of the step bench at
ss_cold, without mismatch. Sample 7 with the plain rule stays on the pending list.

The last two columns are the step bench's agreement figure in each sample. They are large
because the model follows the offsets of the OTA sweep's own mismatch draw, not those of the
filter's OTAs, and carries no charge injection, while the transistors settle to -6.4 mV to
+4.3 mV here. The locked agreement row is judged at nominal only, where it is 0.0435% with the
option and 0.0437% without, and this miss stands in the pending list. Samples 2 and 8 share
-2.04 mV by coincidence, since their offsets before the step are 0.83 mV and 3.94 mV.

### Step, with the sparse solver

The clocked decks that run the sequencer now use ngspice's sparse solver in place of KLU, which
avoided sample 7's reset at 1.26 times the CPU of its deck. Run: `signoff sim signoff/colnotch.toml
step --corner tt --samples 8 -j 8 --out build/signoff/mismatch/step` with the decks of 405f692,
started 2026-12-25 08:24:46, 11.5 min and 2927 s of CPU for 9 runs side by side.

| Sample (seed) | Error (%FS) | At cycle | Power (mW) | Settled output offset (mV) | Model against transistors (%FS) | At cycle |
|---|---|---|---|---|---|---|
| nominal | 0.0160 | 0 | 0.18645 | -0.01 | 0.0436 | 5 |
| 1 | 0.0164 | 194 | 0.19061 | -4.53 | 0.678 | 61 |
| 2 | 0.0156 | 0 | 0.18941 | -2.04 | 0.158 | 0 |
| 3 | 0.0162 | 0 | 0.18236 | -6.36 | 0.607 | 199 |
| 4 | 0.0183 | 163 | 0.18443 | -0.26 | 0.676 | 22 |
| 5 | 0.0176 | 182 | 0.18590 | -2.24 | 0.345 | 199 |
| 6 | 0.0206 | 167 | 0.18625 | 1.37 | 0.265 | 25 |
| 7 | 0.0183 | 197 | 0.18989 | 4.32 | 0.454 | 0 |
| 8 | 0.0160 | 0 | 0.18563 | -2.04 | 0.470 | 4 |

Every sample tracks within 0.021%, well inside the 0.3% at tt, and no flip-flop is reset. The
model's agreement under mismatch is as large as with the damped rule above, for the same reason.

### Enable

Run: `signoff sim signoff/colnotch.toml enable --corner tt --samples 8 -j 3 --out
build/signoff/mismatch/enable`, started 07:32:18, 32 min.

| Sample (seed) | CM settling, first / second enable (cycles) | CM offset from vcm (mV) |
|---|---|---|
| nominal | 1.43 / 1.43 | 1.29 |
| 1 | 1.43 / 1.43 | 0.79 |
| 2 | 1.43 / 1.43 | 2.44 |
| 3 | 0.43 / 0.43 | 5.39 |
| 4 | 1.43 / 1.43 | 2.25 |
| 5 | 1.43 / 1.43 | 2.53 |
| 6 | 1.43 / 1.43 | 0.48 |
| 7 | 1.43 / 1.43 | 3.03 |
| 8 | 1.43 / 1.43 | 4.07 |

Every sample settles within 1.43 cycles, far inside the specification's 20. Mismatch moves the
final output common mode by up to 5.4 mV from vcm. Note that the nominal run gives 1.29 mV where
run B of the README gave 0.77 mV at tt. The circuits differ between the two only by the MIM
terminal order of commit 2c134d6, which ngspice's bare capacitor cannot see, so we take the
difference to be numerical. It was not looked into further.

### Loop

Run: `signoff sim signoff/colnotch.toml loop --corner tt --samples 8 -j 3 --out
build/signoff/mismatch/loop`, started 08:04:30, 11 s.

| Sample (seed) | PM OTA1 / OTA2 (deg) | PM CMFB1 / CMFB2 (deg) | OTA gain (dB) | Power (mW) |
|---|---|---|---|---|
| nominal | 88.90 / 91.08 | 88.08 / 90.23 | 72.72 / 72.71 | 0.1851 |
| 1 | 89.04 / 91.07 | 88.25 / 90.26 | 72.64 / 72.90 | 0.1866 |
| 2 | 89.02 / 91.07 | 88.25 / 90.20 | 72.83 / 72.64 | 0.1864 |
| 3 | 88.86 / 91.09 | 88.01 / 90.22 | 72.53 / 72.67 | 0.1832 |
| 4 | 88.86 / 91.06 | 88.02 / 90.23 | 72.77 / 72.86 | 0.1841 |
| 5 | 88.76 / 91.07 | 87.99 / 90.18 | 72.92 / 72.65 | 0.1839 |
| 6 | 88.85 / 91.12 | 87.95 / 90.29 | 72.55 / 72.50 | 0.1865 |
| 7 | 89.16 / 91.09 | 88.33 / 90.28 | 72.73 / 72.89 | 0.1876 |
| 8 | 88.90 / 91.07 | 88.12 / 90.29 | 72.60 / 72.76 | 0.1845 |

Mismatch moves the phase margins by less than 0.4 degrees and the OTA gain by less than 0.25 dB.
The power here is that of one filter copy of the loop bench's two.

## Run times

Every run is one ngspice process on one core, so its CPU time equals its wall time within a few
seconds. The crossing runs took, per run:

| Bench | Wall time per run | Longest |
|---|---|---|
| clkgen | 2.1 to 2.5 min | ss_cold_high_supply |
| loop | 4 to 5 s | |
| step | 5.9 to 7.1 min | ff_cold, 14.5 min |
| enable | 9.2 to 13.6 min | ff_cold, 20.3 min |
| ramp_en_high | 15.3 to 15.4 min | |
| switch_resistance | 14 s | |

ff at -40 C takes about twice as long as any other corner because its edges are the fastest. The
first batch (the 20 block runs) took 39.5 min of wall time on 3 cores and 117 min of CPU, and the
second (three ramps and the switch sweep) 15.5 min and 46 min. The enable run at
ss_cold_high_supply was stopped for about 80 s while two decks were tried, which adds to its wall
time only. The step mismatch run took 21 min on 3 cores for its nine simulations, one of which was
stopped for 3.5 min while the scratch rerun used its core.

## Open points

- Step error under mismatch. With the offset in the reference, seven of eight samples at tt track
  within 0.022%. Sample 7 resets its hold flip-flop at cycle 116 in ngspice and misses with 8.37%.
  Tighter solver settings avoid that reset at 1.5 to 2.6 times the CPU time, and the choice
  between them, or a cheaper cure, is still open.
- Supply ramp with en high. At tt and ss_cold the sequencer wakes past hold and the summing nodes
  need 2.1 to 2.4 ms to return. A power-on clear of the sequencer's flip-flops would make this
  case safe, at the cost of a supply detector. The plan keeps the rule that en must be low while
  vdd ramps instead.
- The comment in the generated core netlist gives under 6.4 kOhm for the signal TG and about 12 ns
  for C at ss_cold. The sweep gives 7.70 kOhm and, with cap high, strays and the summing-node
  switch in series, 27.6 ns. The comment comes from the netlist generator and should carry the
  measured figures.
