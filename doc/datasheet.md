# colnotch datasheet

colnotch is a fully differential switched-capacitor notch biquad in SKY130 that takes 60 Hz mains
hum out of a signal ahead of an instrumentation ADC. It is a high-pass notch: its zeros sit at
60 Hz, its poles at 207 Hz with a Q of 0.726, and its passband gain is 0.5. It is clocked at
128 kHz and runs from 1.62 V to 1.98 V and from -40 C to 85 C.

    H(z) = (I/B) [(1 - 1/z)^2 + kz/z] / [(1 - 1/z)^2 + (E/B)(1 - 1/z) + kp/z]

with I/B = 0.5, kz = 8.674e-6, kp = 1.040e-4 and E/B = 0.01409. The ratio kz of the drawn
capacitors sets the notch's frequency, which moves by half of any error in kz. The OTAs' gain sets
its depth: at infinite gain the zeros lie on the unit circle, but with finite gain both
integrators leak, the zeros move inside the circle and the depth is about the gain plus 3 dB (see
"Notch depth and OTA gain").

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V | analog and logic supply |
| ibias | input | 10 uA into the pin | bias reference, sunk by a diode-connected NMOS |
| vcm | input | vdd/2 from a low-impedance source (100 Ohm in the whole-filter benches) | output common mode, normally the ADC's reference |
| en | input | CMOS, vdd | enable, asynchronous; must be low while vdd ramps |
| clk | input | CMOS, vdd, 128 kHz | sampling clock, 50% duty cycle |
| inp, inn | input | common mode vcm, 1.2 V differential full scale | signal input, into the unswitched I and through a transmission gate onto G's left plate in p2 |
| outp, outn | output | common mode vcm, 0.6 Vpp differential for a full-scale sine in the passband, up to 0.712 V differential peak for steps and pulses within full scale | filtered output, valid at the end of p2 (clk low) |

The input's full scale is 1.2 Vpp differential, with inp - inn between -0.6 V and +0.6 V. The
passband gain of 0.5 puts a full-scale sine at 0.6 Vpp differential on the outputs, but steps and
pulses swing them further, because the filter is a high-pass notch with its poles at a Q of 0.726.
A full-scale step moves the output by about 0.6 V at once, from wherever the input's history has
left it. The largest output that any input within full scale can give is 0.6 V times the sum of the
magnitudes of the impulse response. For the ideal difference equations of the drawn capacitors that
is 0.712 V differential at the end of p2 (0.356 V a side from vcm), reached by an input that
switches between the ends of its range at the impulse response's sign changes, counted back from
the sample. A full-scale pulse of 208 cycles (1.6 ms), after the input has settled at the other
end, gives 0.705 V, because by the pulse's second edge the output has swung back through vcm to
0.11 V on the other side, and the edge starts from there. These figures come from the calculator's
`ideal_response` at nominal cap, and cap low and high move them by less than 0.1 mV (scratch
calculation of 2026-12-26). The step rows drive the output sampled at the end of p2 to 0.591 V
(step bench at every corner, run started 2026-12-24 06:52), and no transistor run of the whole
filter in the project has gone further.

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| Supply vdd (V) | 1.62 | 1.8 | 1.98 |
| Temperature (C) | -40 | 27 | 85 |
| Clock (kHz) | | 128 | |
| Bias current (uA) | | 10 | |
| Input, differential (V peak to peak) | | | 1.2 |
| Load on outp and outn (pF, each to ground) | | 2 | |
| Source resistance of inp, inn, clk and en (kOhm) | | 1 | |

The benches drive clk and en through 1 kOhm with 5 ns edges, and the inputs through 1 kOhm.

## Enable sequence

en must be low while vdd ramps, because only en clears the sequencer. When en rises, the
sequencer passes it through two flip-flops on falling clk edges and then raises run, which starts
the clock generator with a whole p2. hold is asserted from reset until 8 cycles of run have passed:
during hold each summing node is tied to vcmi, each OTA's outputs are shorted together and the CMFB
sense capacitors are precharged, so both integrators start from zero charge. hold opens at the end
of p1 in the tenth falling clk edge after en rose. With vcm from a low-impedance source (100 Ohm in
the enable bench), both OTAs' output common mode is within 5 mV of its final level, and stays
there, from 2.5 cycles after en rises at every corner (2.43 cycles at worst, at ss, run A). en low
clears run and hold at once, without a clock edge, and a new enable repeats the sequence.

A source of higher impedance settles more slowly. During hold the CMFBs' precharge switches tie
both OTAs' outputs to vcm, so the OTAs' common-mode output current flows in the vcm pin and moves
vcm for the whole of hold, and after hold opens the switched-capacitor CMFB needs several cycles to
pull the output common mode back. A divider for vcm should therefore be buffered.

| Step | Falling clk edges after en rises |
|---|---|
| run rises | 2 |
| hold opens | 10 |
| first valid output (end of the next p2) | 10.5 |

## Performance

Every row of the specification is listed with its limit, the typical value (tt: 1.8 V, 27 C) and
the worst value over the four corners (tt; ss at 1.62 V and -40 C; ss at 1.62 V and 85 C; ff at
1.98 V and 85 C, with the capacitor and resistor corners of the same names). The source says what
made the figure. Model rows come from the real-number model with each corner's OTA curves from DC
sweeps and each branch's capacitance from the extracted core. Transistor rows come from ngspice
with the core extracted (capacitance only) and the other blocks as schematics with estimated wire
loads. The runs are listed below the table.

| Row | Limit | Typical | Worst | Source | Run |
|---|---|---|---|---|---|
| Attenuation at 60.0 Hz against 1 kHz (dB) | at least 46 | 73.98 | 71.88 (ff_hot, sample 5) | model, every corner and 8 mismatch samples | D |
| Attenuation at 60.0 Hz, stretch (dB) | at least 60 | 73.98 | 72.53 (ff_hot) | model | D |
| Pole Q against infinite gain (%) | at most 0.1 | 0.047 | 0.056 (ff_hot) | model | A |
| THD at 1 kHz, 1.2 Vpp differential in (dBc) | at most -60 | -125.3 | -114.1 (ss_hot) | model | A |
| THD at 1 kHz, stretch (dBc) | at most -70 | -125.3 | -114.1 | model | A |
| Model step against the transistors' (%FS) | at most 0.2 | 0.044 | 0.055 (ff_hot) | model on the step bench's transistor run | A |
| Step against the difference equation, tt (%FS) | at most 0.3 | 0.0160 | | transistors, extracted core | A |
| Step against the difference equation, every corner (%FS) | at most 0.5 | 0.0160 | 0.0192 (ff_hot) | transistors, extracted core | A |
| Power at tt (mW) | at most 0.6 | 0.186 | | transistors, extracted core | A |
| Dynamic range, 20 Hz to 10 kHz (dB), estimate | at least 60 | 71.9 | 71.4 (ff_hot) | transistors, .noise plus kT/C | A |
| Phase margin, OTA1 and OTA2 (deg) | at least 60 | 88.5, 90.7 | 87.9 (ff_hot) | transistors, extracted core | A |
| Phase margin, CMFB1 and CMFB2 (deg) | at least 60 | 87.0, 90.2 | 85.4 (ff_hot) | transistors, extracted core | A |
| Output CM settling after enable (cycles) | at most 20 | 1.43 | 2.43 (ss) | transistors, extracted core | A |
| Sequencer bench failures | 0 | 0 | | RTL around the model, Icarus | A |
| Unknown outputs after reset | 0 | 0 | | RTL, Icarus | A |
| Routing, DRC and antenna violations | 0 | 0 | | sequencer, stock OpenROAD flow | A |
| Worst slack, slow Liberty corner, 5% derate (ns) | at least 0 | 0.709 (hold) | | sequencer, routed | A |
| Worst slack, fast Liberty corner, 5% derate (ns) | at least 0 | 0.163 (hold) | | sequencer, routed | A |

The project adds rows of its own for what every switch and the long runs rely on:

| Row | Limit | Typical | Worst | Source | Run |
|---|---|---|---|---|---|
| Clock non-overlap (ns) | at least 10 | 31.3 | 19.7 (ff_hot) | clock generator, transistors | A |
| Delay of p1d and p2d (ns) | at least 5 | 18.1 | 11.2 (ff_hot) | clock generator, transistors | A |
| First hold after en (cycles) | 7.5 to 8.5 | 8.000 | 8.001 (ss) | sequencer and clock generator, transistors | A |
| Holds after the first, falls of run, missed p1, coarse clock edges | 0 each | 0 | 0 | sequencer and clock generator, transistors | A |
| kz against its target, 8 samples (%) | at most 1 | 0.359 (worst sample) | 0.359 (tt) | extracted core, capacitance bench | B |

The dynamic range is an estimate from .noise of each OTA in its phase networks plus kT/C of every
switched capacitor, because ngspice has no periodic noise analysis. The noise at the output is
54.0 uV rms differential at tt and 57.1 uV at ff_hot.

- A: `signoff run signoff/colnotch.toml` in `.ci/run` on a clean clone with an empty HOME,
  started 2026-12-25 08:34 UTC at 405f692 (run C of the README). The sequence rows there are judged
  in two windows of 250 cycles each, late in the run.
- B: `signoff run signoff/core.toml -j 3`, started 2026-12-24 06:50 UTC.
- D: the same as A, started 2026-12-25 17:59 UTC at 7f39fa6 (run D of the README), the first with
  the model's lag and sampling instants (Design failures, "Model blind to time inside a phase").
  Every row that is not the model's reads the same as in A; the model's attenuation moved from
  73.89, 74.88, 74.64 and 73.07 dB (tt, ss_cold, ss_hot, ff_hot, run A) to 73.98, 74.22, 73.82
  and 72.53 dB, and its Q and THD by no more than their last digit.

## Response

![Magnitude response at every corner](response.png)

The model's small-signal response at each corner's nominal parameters (run A), from its response
to an impulse once the offset has settled. The four corners lie on top of each other at this
scale, because the capacitor ratios move by less than 0.1% between corners. The gain at 60.0 Hz is
-80.0 dB at tt and -79.2 dB to -81.0 dB over the corners, 73.1 dB to 74.9 dB below the gain at
1 kHz. The attenuation row measures the same ratio with coherent sines at 60.0 Hz and 1 kHz, and
over the mismatch samples too. The gain is 0.495 at 1 kHz and 0.042 at DC (I/B kz/kp).

## Step response

![Step response, transistors and model](step.png)

A 1.2 V differential step enters in cycle 30 at tt (run A). The step bench runs the model on its
own transient, with the corner's OTA sweeps and charges, so the two curves share one sampled input
and one hold release. The transistors' output at the end of every p2 and the model's output differ
by at most 0.044% of full scale, and most of that difference is there before the step: the
transistors' output sits 0.51 mV off after hold opens, from the switches' charge injection, which
the model does not carry. The samples after the step, where OTA2 slews, add only 0.001% on top. At
the other corners the difference is 0.033% to 0.055%, largest at ff_hot, at the first sample after
the step. Under mismatch the model's offsets do not follow the transistors': over 8 samples at tt
the difference is 0.16% to 0.68% (Crossings, "Mismatch"), which stands in the pending list.

## Output offset

There is no trim, so the output offset is given untrimmed. The model carries each OTA's input
offset from its DC sweep in the same mismatch sample. Over the 8 mismatch samples the model's
output offset is -2.05 mV to +2.18 mV at tt, and within -2.11 mV to +2.21 mV at every corner (run A).
The model has no charge injection. The transistors, with mismatch in every device, settle to
-6.37 mV to +4.32 mV at tt over 8 other samples (step bench fit, `signoff sim
signoff/colnotch.toml step --corner tt --samples 8`, started 2026-12-24 16:26 UTC), so a system
that needs the offset below a few millivolts must calibrate it out after the ADC.

## THD and notch on the transistors

The specification judges the attenuation at 60.0 Hz, Q and THD on the model. Two long benches
outside CI hold the model against the whole filter on transistors. `make thd` and `make notch` run
them on the extracted core at every corner side by side, and `make thd-schematic` and `make
notch-schematic` on the schematic core. Each bench also runs the model on the transistors' own
sampled input, with the same corner's OTA sweeps and charges and with hold released on the same
edge, and prints the CPU time of its ngspice run and of the whole run.

The THD bench drives 1 kHz at 1.2 Vpp differential from a 1 kOhm source and takes 512 cycles (four
periods) sampled 50 ns before each rising clock edge, as the ADC would. The poles' start-up
transient is fitted as a damped mode beside the first five harmonics and taken out before the FFT,
because its leakage alone reads about -106 dBc (Design failures, "Distortion record read the
start-up transient"). THD counts every harmonic up to the Nyquist frequency, as the model's row
does.

| THD at 1 kHz, 1.2 Vpp differential (dBc) | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|
| model, the specification's row | -125.3 | -124.4 | -114.1 | -126.3 | A |
| model on the THD bench's own input | -125.4 | -124.4 | -114.1 | -126.3 | T2 |
| transistors, schematic core | | -120.6 | -111.8 | | S |
| transistors, extracted core | -113.5 (kicks, see below) | -117.6 | -112.4 | -111.5 (kicks) | T2 |
| second and third harmonic, schematic core | | -142.9, -121.6 | -132.9, -111.9 | | S |
| second and third harmonic, extracted core | -119.3, -130.5 | -124.4, -118.6 | -134.5, -112.4 | -113.5, -117.5 | T2 |

At the slow corners the extracted core distorts like the schematic core, within 3 dB, and both
add 2 dB to 6 dB to the model's third harmonic of the OTAs, which the switches' resistance and
charge bring. The most distortion is at ss_hot, not at ff_hot, where the OTAs' gain is least. At tt
and ff_hot the extracted core's output wanders by 1.2 uV and 0.65 uV rms from numerical charge kicks
(Design failures, "Charge kicks in the extracted core at ff_hot"), and the even harmonics there
(-113.5 dBc second at ff_hot) carry that wander, so these two figures are bounds, not readings. In
run T1 at ss_hot the sequencer reset itself at cycle 1319 (hold rose again 100 ns after a rising
clock edge, within one 9 ns step), which stands in the pending list. These THD runs stepped over
the clock generator's edges; since 7f39fa6 the THD bench sets breakpoints around them, as the notch
bench does, and it has not been run again.

- T2: `make thd` in a clean clone at dfb3f91, started 2026-12-25 13:24 UTC, 52.5 to 54.5 min of
  ngspice CPU a corner.
- T1: `make thd` at 0f97a71 (a record from 1288 cycles, the header's charge tolerance), started
  12:06 UTC: -110.1 dBc at tt and -119.8 at ss_cold on the extracted core, about 57 to 62 min of
  CPU a corner.
- S: `signoff sim signoff/colnotch.toml thd -j 2 --schematic --corner ss_cold,ss_hot` at 0f97a71,
  started 12:06 UTC, 56 to 57 min a corner.

The notch bench drives 60.0 Hz at 0.45 V and 1 kHz at 0.15 V differential peak together and fits
both tones, a constant and the poles' transient to 2000 cycles from 400 cycles after hold opens.
The output at 60.0 Hz is divided by the input there and by the gain at 1 kHz, and the quotient is
split into the part in phase with the input and the part in quadrature. In the model, this short
record gives its own figure from three whole periods of 60 Hz after 2200 cycles within 0.005 dB at
every corner (`short_method_error_db`). The model runs on the transistors' sampled input and its
rate, with its left plates sampling 53.2 ns after the benches sample (Design failures, "Model
blind to time inside a phase").

| Attenuation at 60.0 Hz against 1 kHz (dB) | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|
| model, the specification's row | 73.98 | 74.22 | 73.82 | 72.53 | D |
| transistors, schematic core | 75.64 | 75.34 | 75.75 (wander 0.83 uV) | 73.28 (wander 1.87 uV) | S2 |
| model on the same input, schematic core | 75.65 | 76.31 | 75.91 | 74.36 | S2, M2 |
| transistors, extracted core, edges stepped over | 73.84 | 73.87 (1340 cycles) | 73.47 | 72.15 (wander 1.81 uV) | N |
| model on the same input, extracted core | 74.77 | 74.88 | 74.44 | 73.07 | N, M2 |
| the same, charges with the clock generator's edges | 74.66 | 74.58 | 74.14 | 73.07 | N, M2 |
| transistors, extracted core, edges resolved, 1200 cycles | 74.41 (wander 0.16 uV) | 76.59 (wander 1.01 uV) | 73.50 (wander 0.10 uV) | not finished | R |
| model on the same input, extracted core, 1200 cycles | 74.77 | 74.87 | 74.43 | | R, M2 |
| transistors, edges stepped over, the same 1200 cycles | 77.63 (wander 1.65 uV) | 74.01 | 73.41 | | N, M2 |

The transistors' records of runs S2 and N were taken while ngspice stepped over the clock
generator's edges (Design failures, "Long runs stepped over the clock generator's edges"). Their
outputs wander by up to 2.1 uV rms on the extracted core and 1.9 uV on the schematic core, and
the bench refused the records whose wander exceeds 2% of the notch tone; they are read here with
that check relaxed. The ss_cold record of run N ends at cycle 1750, where the sequencer reset
itself, so it is read over 1340 cycles. On the extracted core the model is 0.9 dB to 1.0 dB
optimistic at every corner. The part of the residual in quadrature agrees within 1.1e-5 of the
input, and the transistors hold 2.2e-5 to 4.3e-5 more in phase, which in the model is what kz
about 0.03% to 0.05% higher gives. With the clock generator driving the core's switches in the
capacitance bench, kz comes out 0.040%, 0.031% and 0.029% higher at tt, ss_cold and ss_hot and
0.012% lower at ff_hot than with the bench's 3 ns pulses (`make capacitance-clkgen`, scratch runs of
the same at 16:05 UTC), and the gap narrows to 0.7 dB to 0.9 dB. The model keeps the pulses, at a
fifth of the CPU. On the schematic core the model agrees within 0.2 dB at tt and ss_hot and is
1.0 dB optimistic at ss_cold and 1.1 dB at ff_hot, where the record wanders most.
With ngspice made to resolve the clock generator's edges (run R), the extracted core at tt reads
74.41 dB over a record of 1200 cycles from 400 after hold opens, and its wander falls from 1.65 uV
(the same window of run N) to 0.16 uV, so at tt the stepped edges were the wander. The model on
its input is 0.36 dB optimistic there, with the quadrature within 3e-6 and 2.3e-5 more in phase in
the transistors. At ss_hot the resolved run
reads 73.50 dB against 73.41 dB over the same window of run N, both wandering by only 0.1 uV, and the model on its input stays 0.93 dB
optimistic. At ss_cold the resolved record reads 76.59 dB, 2.6 dB deeper than the same window of
run N (74.01 dB), with 3.6e-5 less both in phase and in quadrature, and the model is 1.7 dB
pessimistic there; but that record wanders by 1.0 uV rms, 3% of its notch tone and over the
bench's check, where run N's window wandered by 0.29 uV, so it cannot be read to 0.5 dB. The runs
of R at ff_hot had not finished when this was written and was stopped.

- N: `make notch` at 380cc32, started 2026-12-25 12:28 UTC, about 95 min of ngspice CPU a corner.
  The runs at ss_cold and ss_hot finished their transients and were stopped in the model's part.
- S2: `make notch-schematic` in a clean clone at e5a6cd2, started 2026-12-25 15:48 UTC, 79 to 86
  min of ngspice CPU a corner at tt and ss_cold. The bench printed the model of that commit.
- M2: the model at 7f39fa6 on each record's own sampled input and rate, with each corner's
  parameters worked out again from the run's header and netlist, once with the capacitance bench's
  pulses and once with the clock generator (scratch script, 2026-12-25 18:40 UTC).
- R: the notch deck with breakpoints every 0.5 ns from 2 ns before to 2 ns after each group of
  the clock generator's edges. At ss_cold through the benches' own `tones.run` of 7f39fa6 (the short
  run for the edges, then the deck cut to 1612 cycles), started 2026-12-25 17:58 UTC, 94.8 min of
  CPU; it found the groups 4.65 ns, 43.4 ns and 109.5 ns after each clock edge. The same at ss_hot,
  103.4 min of CPU, groups at 4.35 ns, 40.8 ns and 102.8 ns, and at tt, 111.4 min, groups at
  3.83 ns, 24.2 ns and 57.9 ns. Scratch runs.

## Notch depth and OTA gain

kz sets where the notch lies and the OTAs' gain sets how deep it is. Each integrator leaks
because its summing node sits at -Vout/A, and every switched branch carries that error voltage
off the node once a cycle, so the zeros move just inside the unit circle. The depth is then
about the gain plus 3 dB: the calculator's state matrix gives 42.8 dB of notch at 40 dB of gain
and 75.3 dB at 72.7 dB. With the branches and node loads measured on the extracted core, the 46 dB
row needs about 44.4 dB of gain. The model bench prints that figure and the margin of the smaller
OTA gain from its own sweeps over it, at every corner and mismatch sample (run A):

| Corner | OTA gain at the output CM (dB) | Gain for 46 dB of notch (dB) | Margin (dB) | Least margin over 8 samples (dB) |
|---|---|---|---|---|
| tt | 72.72 | 44.43 | 28.29 | 28.09 |
| ss_cold | 73.20 | 44.26 | 28.95 | 28.73 |
| ss_hot | 72.99 | 44.26 | 28.74 | 28.59 |
| ff_hot | 71.72 | 44.61 | 27.11 | 26.93 |

Mismatch of G and A (about 0.1% a side) takes a little more off the worst sample, whose notch is
72.53 dB (tt, sample 8).

## Cross terms

The capacitance bench measures the charge of every driven terminal into every summing node, and
the model takes all of them. The terms that belong to no branch are coupling between the drawn
leads. The largest on the extracted core at tt, and what removing each from the model does to the
notch (`python3 -m colnotch.crossterms`, on the tt folder of run A):

| Term | fF | Notch without it (dB) | Notch deeper with it (dB) |
|---|---|---|---|
| o1p into s1n, unswitched | 9.775 | 73.781 | 0.110 |
| o1n into s1p, unswitched | 6.994 | 73.815 | 0.076 |
| o2p into s2n, unswitched | 2.363 | 73.890 | 0.001 |
| o2n into s2p, unswitched | 1.964 | 73.890 | 0.001 |
| inp into s2n, unswitched | 1.205 | 73.779 | 0.112 |
| inn into s2p, unswitched | 0.771 | 73.823 | 0.068 |
| o1p into s2n, unswitched | 0.305 | 73.860 | 0.030 |
| o1n into s2n, unswitched | 0.129 | 73.904 | -0.013 |

With every term the model's notch is 73.891 dB, and with no cross term at all 73.272 dB.
Removing any one of them, or all, moves the Q change by 0.00001% at most.

The cross-side couplings from o1 into s1 work against D and those from the inputs into s2 against
I, so both raise kz, by about 0.02% in all, which brings it towards its target. The switched
cross terms measure 0.04 fF or less. A switched 0.3 fF from each input into its own s2 would take
the notch to about 57 dB.

## Q and OTA gain

With both OTAs at gain A, Q moves by -2.0/A in the model at tt (-0.0467% at 72.7 dB, run A), and
the calculator's state matrix with the same branches and node loads gives -2.04/A. Two terms add
up to it. Each summing node's gain error scales every coefficient on it, and Q moves by half the
difference of the two nodes' errors. Node 2 carries I all the time, so its load is 1.56 B against
1.04 D on node 1 in the transfer phase, which raises Q by 0.25/A. The leak lowers it by 2.30/A.
Every switched branch leaves with its capacitor and its node-side strays charged to the node's
error voltage, and on the extracted core those strays are about 100 fF a branch on s1 and 75 fF on
s2 (the leads to the switch band and the simulator's 20 fF floor on every node) beside G + C of
1.25 pF and A + E of 0.22 pF. The calculator's estimate of 8 fF a plate gives -1.24/A. Fan-in
balance gives both nodes the same set of switches, so their junctions and injected charge, and
the way these drift with temperature, land alike on both. At these capacitor sizes a few
femtofarads of junction move Q by about 1e-7, so the balance keeps the node-error term at the
0.25/A that I sets and cannot cancel the leak. Nulling the leak with load would take the
node-error term to 2.30/A, about 55 pF (4.6 B) of unswitched capacitance more on node 2 a side, which we do
not spend. The q_error row is therefore held by the OTAs' gain: 71.7 dB to 73.2 dB at the output
common mode gives a Q error of 0.042% to 0.056% in the model, about half of the 0.1% limit.

## Layout

![colnotch_core](core_layout.png)

The core holds both integrators' capacitor arrays, common-centroid with a ring of dummy units, and
their switches. It measures 557 um by 439 um. Its drawing is described in the README.

## Figures and plots

The plots are drawn by `doc/plots.py` from the folders that a sign-off run leaves in
`build/signoff/colnotch/spec` (`make plots`), and the layout picture by `layout/render.py`
(`make render`).
