# Design failures

Each entry is a failure met while designing colnotch, with its cause and the fix. Runs are named by
the command that showed the failure.

## Clock generator gave no phases at ss, 1.62 V, -40 C

The first run latch held `run_latched` at 0.47 V through its keeper and pulled `run` down to 1.37 V,
so no phase ever started. Cause: a keeper strong enough to fight the pass gate at the slow corner.
Fix: the latch takes run through an inverter and its feedback is clocked. Shown by a scratch
transient of clkgen and the synthesised sequencer at ss, 1.62 V, -40 C.

## Non-overlap of 9.8 ns at ff, 1.98 V, -40 C

The delay chains had been sized at ff and 85 C, but ff at -40 C is faster. Fix: longer channels in
the delay and feedback inverters (len 3 and 3.75), which gives 11.4 ns there. Both figures are
from scratch transients of clkgen and the synthesised sequencer with reltol 1e-4, outside signoff.
That clock generator was later replaced by the ramp-delay one, whose figures `make clkgen` prints.

## A 1 ns runt on p1 at ff, 1.98 V, 85 C

When run rose while clk was high, the run latch with clocked feedback flipped its stored state
within one time step, and p1 gave a 1 ns pulse. The pulse went away with a 50 ps step limit, so the
flip was the simulator's, but the margin was thin as well: the latch opened on ck_n itself, so stop
could fall before ck_n held NOR1 low. Fix: the latch opens one stage later (on ck and a third clock
inverter), and it is dynamic, a pass gate into a 4 um by 4 um MIM, whose droop at ff and 85 C stays
under 0.2 V over half a clock period. The runt and the droop are from scratch transients of
clkgen and the sequencer at ff, 1.98 V, 85 C with reltol 1e-4, outside signoff.

## Sequencer hold set again at cycle 73

With the 20 fF floor in place, the kit's falling-edge flip-flop with set (dfbbn) that held hold
flipped back to 1 at cycle 73 of the step bench, although its D input was 0, and shorted both
integrators (24.1% of full scale in `signoff sim signoff/colnotch.toml step --corner tt`). Fix: the RTL keeps only hold_n, in a dfrtn cleared by en, and
hold is its inverse. Yosys is told not to use dfbbn.

## OTA gain of 64.5 dB with an input pair of L = 0.5 um

The output conductance of the short input pair held the gain under the 66 dB budget of the Q
error. Fix: pfet_01v8_lvt 40/1. The fold nodes also sat at 0.17 V, at the edge of the sinks'
saturation, so the bias raises vbnc (XNC4 0.42/2.2), which is worth about 8 dB. The loop bench
prints 72.7 dB for both OTAs at tt after the fix (`signoff sim signoff/colnotch.toml loop --corner tt`).

## Step bench drove only 0.6 V differential

The first step deck moved each input by 0.3 V, half of the 1.2 V differential step. Fix: 0.6 V a side,
and the post script refuses a step under 95% of full scale.

## Capacitor names cut short by `show c`

ngspice prints device names in its `show` tables cut to 20 characters, so
`c.xdut.xcore.xcd_p_001.c1` could not be told from its neighbours. Fix: the core's netlist
generator also writes a control block that prints every MIM device by its full name, and the step
post sums those values by role.

## Sequencer flip-flops lost their state in the filter transient

With ngspice's default tolerances the kit flip-flops of `colnotch_seq` raised run one cycle early,
released hold after 1 to 4 cycles instead of 8, and once set hold again at about cycle 100, which
shorted both integrators in the middle of the step (`signoff sim signoff/colnotch.toml step --corner tt`
gave 46.6% and then 7.8% of full scale). Cause: the kit's cell netlists carry no junction areas, so
their internal nodes hold very little charge, and at reltol 1e-3 the Newton solution at a clock edge
can flip a latch. A smaller time step (2 ns), trtol 1, gear integration and bypass off did not cure
it. reltol 1e-4 did, but took the tt step transient past signoff's 30-minute limit. Fix: every node
carries 20 fF to ground (ngspice's cshunt), a floor for the wiring that the schematics leave out,
with chgtol 1e-16 and KLU. With that the sequencer raises run on the second falling edge after en
and holds for exactly 8 cycles at the default reltol, at about a quarter of the time points.

## Summing-node spine over the strips coupled 2% into G and A

The first drawing of the core stacked six strips a column on one plate and ran a met4 spine over
them to reach the top plates. The extraction (`signoff extract signoff/core.toml colnotch_core`)
counts met4 over a MIM plate as coupling to the bottom plate through the capm, so every unit had
2.5% of its value from its top-plate lead to its bottom plate, but G and A, with one short lead
each, only about 2.1%. That left 1.06 fF across G, 1.11 fF across A, 9.2 fF from c_left_p to
c_right_n, and kz 0.66% low on the extracted core. Fix: top plates are contacted only at the strip
ends, with contacts in proportion to each capacitor's value, so that the lead coupling is the same
share (0.33%) of every capacitor, and no summing-node track runs past another capacitor's plate.
kz then moves by 0.003% between the drawn and the extracted core.

## Sequence bench of 3000 cycles ran past signoff's 30 minutes

The first sequence bench held en high for 3000 cycles and did not finish at ff_hot within the
30-minute limit of a run (`signoff sim signoff/colnotch.toml sequence --corner ff_hot`, started
2026-12-24 06:11). The sequencer and clock generator cost about 0.6 s of CPU a cycle, nearly as much
as the whole filter, because the kit cells' edges set the time steps in both. Fix: 1000 cycles at
every corner, which keeps each run near 10 minutes.

## Spontaneous resets of the sequencer at ff_hot

With a 60 Hz sine at the input, the whole filter at ff_hot reset its sequencer now and then:
en_meta, run and hold_n of every flip-flop fell together while en stayed at 1.98 V, the clocks
stopped for two cycles and the integrators were held for eight. Two 3000-cycle runs of the step
bench's deck with the extracted core, a sine in place of the step, outside signoff (started
2026-12-24 07:21) showed one reset with 0.3 V a side (cycle 1248) and five with 0.15 V a side
(cycles 1042, 1082, 2018, 2244, 2681). At each one ngspice crossed the 5 ns rising clock edge in
one or two steps, where it normally takes about ten, and in the next step every flip-flop's
solution landed in its reset state.

The clock was a PULSE source, which repeats from the start of its rise. When a time point lands
there, the source works out where it is in its period from `floor(t / period)` and asks for a
breakpoint at the end of the rise. From 2^-7 s on (cycle 1000 at 128 kHz) ngspice's rounding of
the time now and then puts that point at the end of the previous period instead, the breakpoint
is not set, and the next step runs across the whole edge. In the 0.15 V run to cycle 1100 (started
09:36), 26 rising edges after cycle 1000 were crossed in fewer than three steps and none before
it but one at cycle 15, and the two resets came at two of them. The kit flip-flops usually survive
such a step, so the resets looked rare and random. Cause: the clock source's breakpoints, not the
circuit.

The first fix was wrong. We took the 2.5 ns steps of one reset for an eighth of the 20 ns print
step and moved the benches to a 2 ns print step, and the rerun to cycle 1100 happened to show no
reset. Its waveform has 30 coarse rising edges after cycle 1000, as many as before. Runs of the
sequencer and clock generator alone at ff_hot, 300 cycles with the clock started late (outside
signoff, started 15:04 to 15:40), show the print step plays no part and the clock source does:

| Clock | Clock starts | Print step, tmax | Coarse rising edges | First hold (cycles) | Holds after the first |
|---|---|---|---|---|---|
| PULSE | 0 | 20, 50, 100 or 200 ns, 1 us | 3 (identical time points) | 8.0 | 0 |
| PULSE | 7.8 ms | 20 ns, 200 ns | 100 | 6.5 | 0 |
| PULSE | 7.8 ms | 2 ns, 200 ns | 96 | 3.0 | 1 |
| PULSE | 16 ms | 20 ns, 200 ns | 86 | 7.0 | 0 |
| PULSE | 16 ms | 2 ns, 200 ns | 87 | 6.0 | 2 |
| PULSE | 7.8 ms | 20 ns, 400 ns | 130 | 8.0 | 0 |
| PULSE | 16 ms | 20 ns, 400 ns | 139 | 7.0 | 0 |
| PULSE | 16 ms | 20 ns, 1 us | 139 | 8.0 | 0 |
| PULSE | 16 ms | 20 ns, 2 us | 145 | 8.0 | 0 |
| PWL, repeats in the high phase | 16 ms | 20 ns, 200 ns | 0 | 8.0 | 0 |
| PWL, repeats in the high phase | 16 ms | 20 ns, 2.5 us | 0 | 8.0 | 0 |

A first try of the late sequence bench with the PULSE clock and a 2.5 us step limit (`signoff sim
signoff/colnotch.toml sequence`, started 15:22) caught the failure at two corners over 1000
cycles: a first hold of 6 cycles at tt, and at ff_hot a second hold, a fall of run and two
missed phases. 480 of the 1002 rising edges at tt were coarse.

Fix: every clocked bench drives the clock from a PWL source that repeats from the middle of its
high phase, so that the rounding can only touch a breakpoint where nothing moves, and its largest
step (200 ns) stays shorter than the quarter period from there to the next edge. A test of the
decks refuses a repeating PULSE whose edges are not resolved by the step limit alone. The
sequence bench now starts its clock at 2^-6 s, where a 3000-cycle run's time is rounded most
coarsely, and counts the clock edges crossed in fewer than three steps as a row of its own. The
0.15 V sine deck with the PWL clock ran to cycle 2000 (outside signoff, started 15:40, 4492 s of
CPU) with every rising edge taken in 19 steps or more and no hold after the first. The sequence
bench (`signoff sim signoff/colnotch.toml sequence`, started 16:26) gave no coarse edge, a first
hold of 8.0 cycles and no hold after it at all four corners.

## Offset settling counted as step error

Out of CI, the step bench at tt with 8 mismatch samples (`signoff sim signoff/colnotch.toml step
--corner tt --samples 8`, started 2026-12-24 07:11) gave up to 0.388 %FS on one sample, over the
0.3% of the typical row. Mismatch leaves each OTA an input offset and each switch pair unequal
charge, which act as a constant charge on each summing node every cycle. The filter answers that
with its own poles (an envelope time constant of about 143 cycles), so the offset was still
settling when the step came 20 cycles after hold, and the post compared the output, less its
value before the step, with a difference equation that started from rest and had no offset.
Fix: the reference starts from both integrators' state 16 cycles before the step and carries a
constant charge on each integrator, fitted to the 15 cycles before the step. The post fails if
the fit leaves more than 1 mV, and prints the output offset that the fitted charge settles to.

## Hold flip-flop solved into reset in one mismatch sample

In the step bench at tt with mismatch sample 7 (`signoff sim signoff/colnotch.toml step --corner tt
--samples 8`, started 2026-12-24 16:26), the hold_n flip-flop of the sequencer fell at cycle 116,
63 ns after a rising clock edge that was resolved in fine steps. The integrators were held for 8
cycles and the step error was 8.37%. In one 3.5 ns step, in which p1 rose by 1 V, the cell's
master, slave and D nodes all went to the other state, while en stayed high. No circuit path
reaches the cell from p1 with ideal supplies, so ngspice's Newton solution of the bistable cell
jumped. trtol 3 or 1, reltol 5e-4 or 3e-4 and gear integration each avoid it in a rerun of that
deck, at 1.5 to 2.6 times the CPU time, which would nearly double the time of CI.

Attempt, withdrawn: the step deck damped the trapezoidal rule slightly (`.option xmu=0.49`), and so
did the enable, sequence and supply-ramp decks. Sample 7's deck, rerun with ngspice in a copy of
its run folder, then kept hold_n high to the end and gave 0.0198%, in 261 s of CPU against 267 s
for the same deck without the option run beside it. The sparse solver (1.26 times the CPU) and
chgtol 1e-17 (1.13 times) avoid the reset too. At nominal tt the option moved the step error from
0.0158% to 0.0160% and the power from 0.18645 mW to 0.18647 mW, and all eight samples at tt tracked
within 0.0157% to 0.0208% (`signoff sim signoff/colnotch.toml step --corner tt --samples 8 -j 3
--out build/signoff/mismatch/step`, started 2026-12-25 06:12:46 UTC, and again with the model in
the bench at 06:51:36, Crossings, "Mismatch"). The enable and sequence benches kept their figures
at every corner. But in the clean-clone `.ci/run` started 07:10:34 at 91960d4, the step bench at
ss_cold without mismatch asserted hold again at cycle 51 and held the integrators for 8 cycles
(35.9%FS), which it had never done with the plain rule. So the option moves the failure rather
than removing it, and it was taken out of every deck again.

Fix: the clocked decks that run the sequencer (step, enable, sequence and supply ramp) use
ngspice's sparse solver in place of KLU (`.option sparse`), which avoided the reset in sample 7's
deck at 1.26 times its CPU. The whole bench at tt with 8 samples then tracks within 0.0156% to
0.0206% (`signoff sim signoff/colnotch.toml step --corner tt --samples 8 -j 8 --out
build/signoff/mismatch/step` at 405f692's decks, started 2026-12-25 08:24:46 UTC, Crossings,
"Mismatch"), and the clean-clone CI run C of the README passes at every corner with it.

The margin is thin in any case, because the deck steps over the phase edges. p1 rises
with no time point between 10% and 90% of its swing, and each p1 edge kicks hold_n down by 0.08 V
to 0.12 V in the bench, with or without the option. The nominal deck cut to 11 cycles shows a
kick of 0.28 V at a 0.5 ns step limit (174 000 points) and 0.29 V with trtol 1 and reltol 1e-4,
where p1's edge takes 32 points, and p2's edge lifts hold_n to about 2.0 V in both. So the kick
belongs to the circuit and not to the solver. Its path was not traced, and 1.51 V is still a
high for the logic.

## Sign-off run of 39 minutes with the model benches

With the model, agreement, logic and flow benches added, `signoff run signoff/colnotch.toml` on a
clean clone (started 2026-12-24 20:36) took 2358 s and 13750 s of CPU, over the 30 minutes that CI
aims at on 8 cores and at the 120 minutes that CI has on 2 cores. signoff queues runs in the order
of the rows, the specification's first, so the four sequence runs of 1000 cycles (15 minutes each)
started only at minute 17, when every other run had started. The agreement bench repeats the step
bench's transient at every corner, which adds about 36 minutes of CPU. Fix:
- The sequence bench runs two windows of 250 cycles side by side, with the clock started at
  15.625 ms and 19.625 ms (the rows' `at = {window = [0, 1]}`), so the cycles still lie where a long
  run's time is rounded most coarsely. Run with the PULSE clock in place of the PWL (outside
  signoff, started 21:19), each window at ff_hot has 116 or 117 clock edges crossed in fewer than
  three steps, so the bench still catches the failure it was built for. Run with the PWL clock at
  tt at the same time, each has none.
- The enable bench steps at most 200 ns, as the step bench does, in place of 50 ns. At tt it gives
  the same settling (1.434 cycles) from 66 000 time points instead of 102 000. The output CM offset
  at the end of the run, which no row judges, moved from 1.09 mV to 2.23 mV at ff_hot.
- The clock generator bench steps at most 0.5 ns, a tenth of the clock's edge, in place of 0.1 ns.
  At ff_hot the non-overlap moved from 19.8 ns to 19.7 ns and the delay from 11.3 ns to 11.2 ns, and
  a run takes about 30 s instead of about 150 s.
- The two configurations run side by side in `make signoff`.

The first clean-clone CI with these changes (`.ci/run`, started 21:29) took 34 min 49 s and 237 min
of user CPU. The model's capacitance runs then moved to a 1e-5 tolerance and the sequence bench to
a 1.5 us step limit, and the next (started 22:19) took 33 min 5 s and 240 min. A trial of the
enable bench at a 1 us step limit (outside signoff, started 22:05) saved only 12% of its time
points and moved its CM offset at ff_hot again, to 2.52 mV, so it was not adopted. Not mended:
CI still misses its 30 minutes, listed in `signoff/pending`. The work left is the agreement
bench's second step transient at every corner, the 36 runs of the model bench and the enable
bench's 250 cycles after its second enable, which the design review's S2 asks for.

## Sequence window counted every clock edge as coarse

The first try of the second window started its clock 500 cycles after the first, at 19.53125 ms.
The post reads the clock's start from the log, where ngspice prints it with six digits, as 19.5312
ms, 5 ns early, so every edge window missed its edge and the run reported 1006 coarse edges at
ff_hot (`signoff sim signoff/colnotch.toml sequence --corner ff_hot --at window=0,1`, started 21:04). The row failed
as it should for a check that cannot find its edges. Fix: the windows start on round times,
15.625 ms and 19.625 ms, which six digits hold exactly.

## Model without the cross terms and the switched strays' leak

The model kept only the seven named branches a side of the capacitance bench's matrix, took the leak
of the switched capacitors but not of their node-side strays, and left the OTAs' input capacitance
and the top level's wire load off the summing nodes. Its notch was 0.4 dB to 1.4 dB deeper and its Q
error 40% to 47% smaller than with all of these. Cause: the strays had been estimated at 8 fF a
plate, but on the extracted core the switched branches take about 200 fF off s1 and 150 fF off s2
beyond G + C and A + E (about 100 fF and 75 fF a branch, 20 fF of each the simulator's floor, the
rest the drawn leads to the switch band). Fix: the model solves all four summing nodes at once from
the whole measured matrix, the capacitance bench measures each node's load in its hold phase as
well, and the OTAs' gate capacitance and the wire loads are added to both. The figures of the model
bench before (run A of the README at 237e6cc) and after (`signoff sim signoff/colnotch.toml model -j
2`, started 2026-12-25 05:38 UTC, the same figures as runs B and C of the README):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| attenuation at 60.0 Hz, nominal (dB), before / after | 74.24 / 73.89 | 75.86 / 74.88 | 75.57 / 74.64 | 74.42 / 73.07 |
| attenuation at 60.0 Hz, worst of 8 samples (dB), before / after | 72.32 / 72.53 | 74.44 / 74.27 | 74.19 / 74.04 | 73.33 / 72.66 |
| Q error (%), before / after | 0.0265 / 0.0467 | 0.0251 / 0.0416 | 0.0257 / 0.0426 | 0.0297 / 0.0561 |
| THD at 1 kHz (dBc), before / after | -125.4 / -125.3 | -124.5 / -124.4 | -114.2 / -114.1 | -126.4 / -126.3 |

The untrimmed output offset over the 8 samples went from -1.78 mV to +1.89 mV at tt to -2.05 mV to
+2.18 mV, and over every corner from within -1.86 mV to +1.90 mV to within -2.11 mV to +2.21 mV. It
grows with the switched load on s1, since each OTA's offset leaves the node on every switched
branch. The cross terms alone make the notch 0.62 dB deeper at tt (73.27 dB without
them, `python3 -m colnotch.crossterms` on the tt folder of the run above), because the largest of
them, o1p into s1n and inp into s2n, raise kz by about 0.02% towards its target. The model's
agreement with the transistors' step is given in the README, from run C.

## Distortion record read the start-up transient

The first THD bench took a coherent record of 512 cycles from 1288 cycles after hold opens and
read it with a plain FFT. Both cores read about -106 dBc at ss_cold, spread over every harmonic and
falling with its order. Cause: nine time constants of the poles still leave some 30 uV of the
207 Hz start-up transient in the record, and its leakage into the harmonic bins alone reads
-106 dBc. Fix: the bench fits a damped mode at the poles beside the first five harmonics and takes
it out before the FFT. The same records then read -119.6 dBc (extracted) and -118.9 dBc
(schematic), and a record from 800 cycles after hold opens gives the same figures within 1 dB.
Shown by scratch runs of the THD deck at ss_cold outside signoff, started 2026-12-25 10:17 UTC
(listed under G8 in the design review).

## Charge kicks in the extracted core at ff_hot

The first notch bench fitted 1000 cycles from 800 cycles after hold opens. At ff_hot on the
extracted core its figure went from 66.3 dB to 79.0 dB as the window moved by 200 cycles, and the
fitted pole strayed from 207 Hz to 290 Hz. Cause: the output wandered by 3 to 6 uV rms, about a
tenth of the notch tone. The wander is made of kicks of 2 to 3.5 uV at random cycles, each decaying
with the filter's poles, about 1e-16 C on D, which is the header's charge tolerance. With every
coupling capacitor of the extracted core moved to ground at both ends, the same run left 0.04 uV,
and the THD records at ss_cold leave under 0.2 uV. Fix: the notch deck sets chgtol to 1e-18, which
took the wander of a 1000-cycle run at ff_hot to 1.0 uV (KLU left 2.0 uV), at 1.8 times the CPU.
A relative tolerance of 1e-4 had not finished 1000 cycles after 75 minutes and was stopped. The
record is now 2000 cycles from 400 cycles after hold opens, near a whole period of 60 Hz, where a
wander of 1 uV moves the figure by about 0.2 dB in the model, and the fit refuses a record that
leaves more than 2% of the notch tone. Shown by scratch runs at ff_hot outside signoff, started
10:21 and 11:15 UTC.

## Scratch runs without signoff's compatibility mode

signoff runs ngspice with its own `.spiceinit` (`ngbehavior=hsa` among others). Scratch runs of
the same decks outside signoff did not read it, and the OTA sweep at ff_hot gave a gain of 3969
there against 3855 under signoff, 0.26 dB apart. Fix: figures in the datasheet come from
`signoff sim` runs only. The scratch runs named in the design review compare variants run alike,
and say so.

## Model blind to time inside a phase

On the transistors' own input the model missed the whole filter by 387 uV rms on two tones at
1.1 kHz and 3.3 kHz (0.55 V differential peak, tt), and at 60 Hz its notch residual held 7e-5 to
9e-5 less in phase and 2e-5 to 3e-5 more in quadrature than the transistors' at every corner (the
records of `make notch` at 380cc32). Cause, found by regressions of the whole filter's own
summing-node voltages (scratch runs of 170 cycles at each corner, 2026-12-25 from 15:31 UTC):
s2 sat off the DC gain curve by 7.6e-8 s times the input's rate at tt, to 0.08 uV rms, because the
input cap I feeds s2 all the time, o2 is still moving as a phase ends, and OTA2 needs an input
voltage of lag times o2's rate to drive its load. The model took every phase as settled. Two
smaller effects of the same kind: every left plate's charge is frozen when p2 falls, 53 ns after
the benches sample, and s2's switched branches stay on s2 until then while o2 moves. Fix: the model
takes the input's rate beside its level, OTA2's lag at the end of p1 and of p2 from the lag bench
(137.1 ns and 154.0 ns at tt, within 0.1% of the regressions at all four corners), the left plates'
sample moved on by the rate over the lead, and the charge that E takes on during the lead left on
s2. The kHz error fell to 25 uV rms with the lag alone. On the filter with ideal amplifiers for
OTAs and ideal phases, the departure of s2's branches took the model's output error from a gain
error of 1.0e-4 to 1.7e-5 (scratch runs, 17:00 UTC). On the records of `make notch` the
quadrature of the residual then agrees within 1.1e-5 at every corner. The specification's
attenuation row, on the model's own sines, moved from 73.89, 74.88, 74.64 and 73.07 dB at tt,
ss_cold, ss_hot and ff_hot (run C of the README) to 73.98, 74.22, 73.82 and 72.53 dB (run D), and
its worst mismatch sample from 72.53 dB to 71.88 dB; Q, THD and the step's agreement kept their
figures. What stays is given in the design review, G9.

## Lag bench read the sweep's offset in mismatch samples

The first lag bench took OTA2's input less its offset and gain from the OTA sweep as the dynamic
part. In the clean-clone CI run at 7e49452 (started 2026-12-25 17:24 UTC) 10 of the model bench's
32 mismatch runs stopped on a lag of -2.4 ns and the like. Cause: each ngspice run draws its own
mismatch, so the sweep's OTA has another offset than the lag deck's, and 1 mV of offset over
o2's 10 kV/s reads as 100 ns. Fix: the deck holds the input still for a cycle after hold opens and
ramps it from the next, and the lag is the change of OTA2's input less its gain term between the
still and the ramping phase end, over the change of o2's rate. At nominal tt the lag is the same to
0.01 ns, and three mismatch samples at tt give 133.8 ns to 140.3 ns at the end of p1
(`signoff sim signoff/colnotch.toml model --corner tt --samples 3`, 17:55 UTC).

## Long runs stepped over the clock generator's edges

The phases switch in 0.2 ns to 0.9 ns, 3.8 ns, 24 ns and 58 ns after each clock edge at tt, where no
source sets a breakpoint, and in the long runs ngspice took each of the later two groups in one
step of 4 ns to 10 ns, with no time point between 10% and 90% of the swing. The edges then fell up
to 3 ns apart from cycle to cycle, and the charge that the switches inject with them varied with
it. In a scratch deck the output moved 1.7 uV in 24 cycles away from the same deck with a
breakpoint every 0.5 ns over the 130 ns after each clock edge. In the notch run at ss_cold (`make
notch`, 380cc32), where the groups fall 4.7 ns, 43 ns and 110 ns after the clock edge, hold rose
again at cycle 1757 inside one step of 10.5 ns that ended 13 ns before the last group, after steps
of 13 ns in the cycle before had left hold ringing by 0.02 V from step to step, the trapezoidal
rule's ringing. Fix: the notch and THD benches first run 24 cycles of the same deck on that grid,
find where each phase crosses half the supply, and set breakpoints every 0.5 ns from 2 ns before
to 2 ns after each group of edges in the long run. In the scratch deck that resolved every edge's
swing from 10% to 90% (0.2 ns to 0.9 ns), left the output within 0.06 uV of the grid's, and cost
1.2 to 1.35 times the plain run's CPU, against 4 times for the grid (scratch runs of 2026-12-25,
16:45 to 17:05 UTC). The clock generator's inner stages switch before its outputs and still fall
between breakpoints. Through the benches' own code, 1612 cycles with the edges resolved took the
wander at tt from 1.65 uV to 0.16 uV, read the notch within 0.09 dB of the stepped run at ss_hot,
and 2.6 dB deeper at ss_cold, where the resolved record still wanders by 1.0 uV (run R of the
datasheet).

## Scratch decks at another corner's supply

The scratch decks of the clock-edge runs above were cut from a deck of the ff_hot folder, whose last
line sets the supply to 1.98 V after the header's, so the runs named tt, ss_hot and ss_cold ran at
1.98 V. They found the phases' edges 13 ns to 20 ns earlier than the benches' own decks at those
corners, and three long notch runs started with breakpoints at those times were stopped. Fix: the
benches find the edges from their own deck at the run's corner, and the comparisons in the design
review name only runs whose deck sets the corner's supply last, as signoff's decks do.
