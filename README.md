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

with I/B = 0.5, kz = 8.674e-6, kp = 1.040e-4 and E/B = 0.01409. The top level crosses o2 onto the
outputs so that the passband is not inverted.

| Block | File | Function |
|---|---|---|
| colnotch | `ip/colnotch.spice` | top level, with the estimated wire loads; en must be low while vdd ramps |
| colnotch_bias | `ip/colnotch_bias.spice` | cascode mirrors from the 10 uA bench current, vcmi for the summing nodes |
| colnotch_ota | `ip/colnotch_ota.spice` | folded cascode with a pfet_01v8_lvt input pair, used twice |
| colnotch_cmfb | `ip/colnotch_cmfb.spice` | switched-capacitor CMFB, sense capacitors precharged during hold |
| colnotch_clkgen | `ip/colnotch_clkgen.spice` | non-overlapping phases and delayed phases for bottom-plate switching |
| colnotch_core | `ip/colnotch_core.spice` | both capacitor arrays, one instance a unit, and every switch (generated) |
| colnotch_seq | `rtl/colnotch_seq.sv` | synchronises en, starts the clocks, holds the integrators for 8 cycles |

The capacitor table `ip/colnotch_captable.csv` is written by the calculator (`python3 -m
colnotch.calc`), and the core netlist and the bench include `benches/core_capacitors.inc` are typed
out from it by `python3 -m colnotch.corenet`. All three are generated files and say so. The
sequencer is synthesised by Yosys to sky130_fd_sc_hd cells in the build (`make seq`), and
`colnotch.seqnet` writes its SPICE from the kit cells' transistor netlists.

## Results

RESULTS

## Set-up

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Yosys (with read_slang built in),
Python 3 with numpy and pytest, and `signoff`, the sign-off command installed on this machine. The
project's sign-off is `signoff run` on each configuration in `signoff/`. Only a run whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on the pending list.

    make          # builds the sequencer and runs the step bench at tt, printing its figures
    make test     # what CI runs: build, pytest, the pending list, signoff run on every configuration

`.ci/run` installs what is missing and calls `make test`. What is not met or not built yet is listed
in `signoff/pending`, which CI prints.
