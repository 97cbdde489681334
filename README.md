# colnotch

colnotch is a fully differential switched-capacitor notch biquad in SKY130 that removes 60 Hz mains
hum ahead of the ADC of an instrumentation front end. It is a high-pass notch with its zeros at
60 Hz on the unit circle, its poles at 207 Hz with a Q of 0.726, and a passband gain of 0.5, clocked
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

The capacitor table `ip/colnotch_captable.csv` is written by the calculator (`python3 -m
colnotch.calc`), and the core netlist is typed out from it by `python3 -m colnotch.corenet`. Both
are generated files and say so. The
sequencer is synthesised by Yosys to sky130_fd_sc_hd cells in the build (`make seq`), and
`colnotch.seqnet` writes its SPICE from the kit cells' transistor netlists.

## Results

Every figure below is from the schematic, with estimated wire loads, simulated by ngspice through
`signoff`. None is from the model or an extracted layout yet, because neither exists. The runs are
named by their command and start time (UTC), made on this commit's circuits.

| Figure | Limit of the specification | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|
| step error (% of 1.2 V) | 0.3 at tt, 0.5 at every corner | 0.016 | 0.017 | 0.019 | 0.020 | A |
| power (mW) | 0.6 at tt | 0.187 | 0.162 | 0.166 | 0.213 | A |
| out1 peak on the step (V differential) | | 0.579 | 0.585 | 0.591 | 0.577 | A |
| out2 peak on the step (V differential) | | 0.650 | 0.688 | 0.686 | 0.609 | A |
| output CM settling after enable (cycles) | 20 | 1.43 | 2.43 | 2.43 | 0.43 | B |
| output CM offset from vcm at the end (mV) | | 0.77 | 0.15 | 0.83 | 1.86 | B |
| phase margin OTA1 / OTA2 (deg) | 60 | 88.9 / 91.1 | 105.4 / 92.8 | 95.1 / 91.5 | 85.6 / 90.5 | C |
| phase margin CMFB1 / CMFB2 (deg) | 60 | 88.1 / 90.2 | 108.5 / 91.1 | 95.2 / 90.8 | 84.8 / 89.5 | C |
| OTA DC gain at the output CM (dB) | | 72.7 / 72.7 | 73.2 / 73.2 | 73.0 / 73.0 | 71.7 / 71.7 | C |
| dynamic range, 20 Hz to 10 kHz (dB), estimate | 60 | 71.9 | 72.7 | 71.5 | 71.4 | D |

- A: `signoff sim signoff/colnotch.toml step`, started 2026-12-24 01:03, all four corners side by side.
- B: `signoff sim signoff/colnotch.toml enable`, started 2026-12-24 01:03. Settling is counted from
  each rising en to the last cycle outside 5 mV of the final level, the worse of power-up and a
  second enable after 10 cycles low.
- C: `signoff sim signoff/colnotch.toml loop`, started 2026-12-24 00:51.
- D: `signoff sim signoff/colnotch.toml noise`, started 2026-12-24 00:51. The dynamic range is an
  estimate from .noise of each OTA in its phase networks plus kT/C of every switched capacitor,
  because ngspice has no periodic noise analysis. Total noise at o2 is 54.0 uV rms at tt.

The clock generator's own bench (`make clkgen`, which runs `signoff sim signoff/colnotch.toml
clkgen`; run E, started 2026-12-24 01:03) gives the phase timing that the switches rely on. They
need at least 10 ns of non-overlap and 5 ns of delay at the fastest corner.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| non-overlap (ns) | 31.4 | 62.7 | 58.8 | 19.8 |
| delay of p1d/p2d after p1/p2 (ns) | 18.2 | 35.6 | 33.6 | 11.3 |
| slowest edge, 10 to 90% (ns) | 2.40 | 3.38 | 3.23 | 2.05 |
| supply current (uA) | 2.49 | 2.18 | 2.24 | 4.37 |

The peaks are the largest differential value at any time point of the 200 held cycles, so they
include the switching spikes. Sampled at the end of each p2, the step moves out1 by 0.550 V and out2
by 0.592 V at all four corners of run A, within the 0.6 V differential of the swing budget and as
the calculator gives.

The step error is the worst deviation, over 200 cycles, of the output sampled at the end of p2
(less its value before the step) from the difference equation of the core's MIM devices as ngspice
evaluates them at that corner. Only the drawn capacitors enter that reference, never wire loads or
coupling. The model rows (attenuation at 60 Hz, Q error, THD, agreement), the logic's bench, reset
test and flow, the drawn core and the mismatch runs are not built yet and stand in
`signoff/pending`.

Every simulation carries 20 fF from each node to ground (ngspice's cshunt) with chgtol 1e-16 and
the KLU solver, set once in `signoff/colnotch.toml`. The floor stands for wiring that the schematics
leave out, and without it the kit's flip-flops of the sequencer lose their state in ngspice (see
Design failures, "Sequencer flip-flops lost their state in the filter transient").

Run A took 5 min 33 s for the four corners side by side (16 min 22 s of CPU), and run B 7 min 51 s.
The tt step transient alone took 3 min 21 s of one core in the last run made of it alone
(`signoff sim signoff/colnotch.toml step --corner tt`, started 2026-12-24 00:37, with the clock
generator before its last change), within the 5-minute budget of review finding R9.

The whole CI, `.ci/run` on a clean clone with an empty HOME (started 2026-12-24 01:20), took
6 min 38 s on 8 cores (40 min of CPU). Its `signoff run` ended SIGNOFF OPEN, every miss being on the
pending list, with the same worst-corner figures as the table above.

## Set-up

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Yosys (with read_slang built in),
Python 3 with numpy and pytest, and `signoff`, the sign-off command installed on this machine. The
project's sign-off is `signoff run` on each configuration in `signoff/`. Only a run whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on the pending list.

    make          # builds the sequencer and runs the step bench at tt, printing its figures
    make test     # what CI runs: build, pytest, the pending list, signoff run on every configuration

`.ci/run` installs what is missing and calls `make test`. What is not met or not built yet is listed
in `signoff/pending`, which CI prints.
