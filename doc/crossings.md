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

Every block works at every crossing, and no row of the specification is missed. The sections
below give the figures.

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
