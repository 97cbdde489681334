Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation, again for two
cases found by a second reading of the plan (S1, S2), and once more after the first whole circuit
had run, from its netlists, benches and runs (F1 to F7), after the real-number model and its
benches were built (M1, M2), and once more from the model, the drawn core, the datasheet and a
clean-clone CI run's folders (G1 to G9). Each row keeps the failing case, how much it
matters, what was changed, and the run or test that covers it. Severity is *blocks* where a row of the
specification would fail, and *margin* where only margin is lost.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a passband gain I/B of 1 the high-pass path puts the whole 1.2 V differential step on out2
       (0.59 V a side), which no folded cascode holds at 1.62 V, so the step and agreement rows fail.
     - blocks
     - I/B = 0.5, and the swing budget is taken from the step. out1 is scaled by D and A to stay
       within 0.6 V differential.
     - Step bench prints ``out1_peak_v`` and ``out2_peak_v`` at every corner (largest value at any
       time point, switching spikes included); calculator test of both outputs' step and sine peaks.
   * - R2
     - The MIM edge term moves a square fractional capacitor more than the unit between cap corners,
       so kz moves about 2.5% and the notch loses about 15 dB.
     - margin
     - Every capacitor is sized with the kit's law and drawn with the unit's ratio of edge to area.
     - Calculator test of kz at cap low, nominal and high.
   * - R3
     - The netlist holds only w and l, so a model or reference computed from it misses the corner's
       dw and every mismatch draw.
     - blocks
     - The step bench finds every MIM device of the core in the netlist it simulates, schematic or
       extracted, by the nets on its plates, and prints each one's capacitance from ngspice in the
       same run. The reference is computed from those values. The capacitance bench measures each
       branch's transferred charge in its own run at the same corner and sample.
     - Step bench and its tests (devices found by their nets, swapped plates refused); the
       capacitance bench's samples, which differ from each other as signoff requires.
   * - R4
     - Junction balance cannot cancel the integrators' leak, which lowers Q by about 1.35/A.
     - margin
     - Both summing nodes carry the same switch set; the OTA gain budget is 66 dB at the output
       common mode. The calculator reports dQ/d(1/A).
     - Calculator test of the leak term against a direct charge solve; ``gain_ota1_db`` and
       ``gain_ota2_db`` in the loop bench.
   * - R5
     - A standard-threshold PMOS input pair with its gates at 0.5 V has no headroom at ss and -40 C.
     - blocks
     - pfet_01v8_lvt input pair with L of 0.5 um or more.
     - Loop and step benches at ss_cold and ss_hot.
   * - R6
     - Standard-threshold transmission gates are off near mid-rail at ss, -40 C and 1.62 V.
     - margin
     - Every switch that meets a signal or vcm is an lvt transmission gate.
     - Step bench at ss_cold; the switch-resistance sweep at ss, -40 C, 1.62 V among the crossing
       runs (Crossings, "Switch resistance").
   * - R7
     - Hold cleared only D and B, so the CMFB sense capacitors start empty and the output common mode
       is still 80 mV off at cycle 20.
     - blocks
     - Hold precharges the sense capacitors to their final charge.
     - Enable bench, worse of power-up and a second enable.
   * - R8
     - A supply ramp with en already high can leave the sequencer past its hold count, so the
       integrators start with arbitrary charge.
     - margin
     - en must be low while vdd ramps (port table and datasheet).
     - The supply ramp with en high among the crossing runs (Crossings, "Supply ramp with en
       high"), with what the circuit does recorded.
   * - R9
     - The long transients can push the whole sign-off run past 30 minutes.
     - margin
     - Only the needed nodes are saved, runs go side by side on 8 cores, and the CI time is recorded.
       The sequencer's kit flip-flops forced a further change of simulator options (see the design
       failures), after which the tt step transient takes 3 min 21 s.
     - The CI log; the README records the times.
   * - S1
     - Extracted coupling across G's plates would count as node load in a capacitance deck, although
       it adds to G, so a bad notch could pass the model.
     - margin
     - The step reference sums only the drawn MIM devices of the core. The capacitance bench measures
       each branch's transferred charge on the extracted core, so coupling across a branch's plates
       lands in that branch and coupling from a signal into a summing node is a cross term.
     - Capacitance bench and its tests (a coupling capacitor across G shows up in G, one from the
       input into s1 as a cross term); its kz row in the core's configuration.
   * - S2
     - An enable bench that compares the common mode with its own value at cycle 40 passes a level
       that stays 200 mV off, and misses slow drift.
     - blocks
     - Settling is measured against the final level of a 250-cycle run, and a final level more than
       25 mV from vcm counts as never settled, for both enables.
     - Enable bench post script and its tests.
   * - F1
     - The kit's extraction and LVS take the first terminal of ``cap_mim_m3_1`` as the top plate and do
       not permute it, but the core listed the signal side first on every MIM. Drawn as intended
       it fails LVS, and drawn to match it puts every met3 plate's substrate capacitance and noise
       on the summing nodes.
     - blocks
     - The core generator writes the top plate first on the summing-node side (D, B, I and the
       node side of C, G, A, E). The CMFB's sense and refresh capacitors have their top plates on
       the control side, so that the bottom plates' strays load the driven outputs.
     - Test of the core generator that every MIM's first terminal is a summing-node-side net; LVS
       of the drawn core.
   * - F2
     - No row used the clock generator's bench, so CI never checked the non-overlap and delay that
       every switch relies on.
     - margin
     - The project's own rows ``clock_nonoverlap`` (at least 10 ns) and ``clock_delay`` (at least
       5 ns) at every corner.
     - The clkgen bench in every sign-off run; the crossings give 16.6 ns and 9.5 ns at ff, -40 C,
       1.98 V, the fastest case.
   * - F3
     - One more switch on s1 moves Q by 8e-9 at a gain of 1000, and Q moves by -1.24/A, the
       integrators' leak, so the balanced node loads (1.03 D and 1.54 B) buy almost nothing against
       the OTA gain.
     - report
     - Q is held by the OTA's 72 dB. The datasheet is to state dQ/Q per 1/A and that nulling the
       leak would take about 2.5 B of unswitched load on node 2, which is not spent.
     - The calculator's tests of the leak and the sensitivity; the capacitance bench prints the
       node loads of the extracted core (1.037 D and 1.542 B at tt). The datasheet comes with the
       model.
   * - F4
     - With finite gain the zeros leave the unit circle, and the notch depth is about the OTA gain
       plus 3 dB (74.6 dB at 72 dB). Mismatch of G and A is the next limit.
     - report
     - None needed at 72 dB. The kz row holds the capacitor ratios, and the model's attenuation row
       over 8 samples holds the depth.
     - The kz row at three corners and 8 samples each. The model is not built yet.
   * - F5
     - On the step's 20 ns input edge the unswitched I pushes node 2 about 0.45 V off vcmi and OTA2
       slews for part of the first cycle, where the step error is largest.
     - report
     - None needed (0.016 to 0.023 %FS). The model's agreement is to be read at that sample first.
     - Step bench at every corner and crossing, which prints the cycle of the worst error.
   * - F6
     - A 60 Hz sine held for thousands of cycles at ff_hot reset the whole sequencer now and then,
       holding the integrators for 8 cycles each time. No bench ran past cycle 320.
     - blocks
     - The clock was a PULSE source, which repeats from the start of its rise. After 2^-7 s ngspice's
       rounding of time now and then skipped the breakpoint at the end of the rise, the edge was
       crossed in one step, and the kit flip-flops could land in reset. Every clocked bench now
       drives the clock from a PWL source that repeats in the middle of its high phase (see the
       design failures, "Spontaneous resets of the sequencer at ff_hot"). An earlier fix, a 2 ns
       print step, did not address it, because the print step does not set ngspice's steps.
     - The sequencer and clock generator runs with the clock started late, which show coarse edges
       and wrong holds with the PULSE and none with the PWL. The sequence bench starts its clock at
       2^-6 s and its rows (no hold after the first, a first hold of 8 cycles, no fall of run, no
       missed phase, no clock edge crossed in fewer than three steps, over 1000 cycles) run at
       every corner in CI. A test of the decks refuses a repeating PULSE clock.
   * - F7
     - Out of CI, the step bench at tt with 8 mismatch samples gave 0.016 to 0.388 %FS, so sample 8
       missed the 0.3% of the typical step row. The errors ranked with how far o1 was still
       drifting before the step.
     - blocks
     - The offset was still settling after hold when the step came, and the reference, which
       started from rest, had no offset. The reference now starts from both integrators' state
       before the step and carries a constant offset charge on each, fitted to the 15 cycles before
       the step (see the design failures, "Offset settling counted as step error").
     - The step post's tests (an offset settling before the step is not counted, a drift that
       starts with the step is) and the rerun of the mismatch samples (Crossings, "Mismatch"),
       where seven samples track within 0.022%. The eighth (sample 7) missed because ngspice
       solved its hold flip-flop into reset at cycle 116 with KLU. The clocked decks now use the
       sparse solver, and all eight track within 0.021% (Crossings, "Mismatch").
   * - M1
     - The plan's model carries the OTAs' input offsets from their DC sweeps, but no charge
       injection, so the untrimmed output offset that the datasheet must give would come out too
       small. Over 8 mismatch samples at tt the model gives -1.78 mV to +1.89 mV, while the
       transistors settle to -6.37 mV to +4.32 mV.
     - margin
     - The datasheet gives both figures and names their sources. The model is left without charge
       injection, because it depends on the switches' edges, which the model does not carry.
     - Model bench (``output_offset_mv`` of every sample) and the step bench's fitted
       ``offset_settled_mv`` under mismatch (Crossings, "Mismatch").
   * - M2
     - The plan's CI budget of 30 minutes on 8 cores does not hold once the model benches are in:
       the agreement bench repeats the step transient at every corner, and signoff starts the
       project's own rows last, so the 15-minute sequence runs began at minute 17 and the whole
       run took 39 minutes and 229 minutes of CPU.
     - blocks
     - The sequence bench runs two late windows of 250 cycles side by side, the enable and clock
       generator benches take longer steps where their figures do not move, and both
       configurations run side by side (see the design failures, "Sign-off run of 39 minutes with
       the model benches"). CI still takes 33 minutes, which stands in the pending list.
     - The clean-clone CI run that the README names, with its wall and CPU time; the PULSE-clock
       run of the two windows, which still finds over 100 coarse edges in each.
   * - G1
     - The capacitance bench measures every terminal's charge into every summing node, but the
       model kept only the seven named branches a side. A switched coupling from G's driven plate
       to s2, or from o1 to s1, moves kz directly (0.1 fF costs the notch about 9 dB), and nothing
       would have seen a drawing that added one.
     - blocks
     - The model solves all four summing nodes together at the end of every phase from the whole
       measured matrix, six terminals into four nodes, switched and unswitched, cross-side
       included. The datasheet lists the largest cross terms of the extracted core and what each
       does to the notch (``python3 -m colnotch.crossterms``).
     - Model tests: 0.3 fF switched from each input into its own s2 takes the model's attenuation
       from over 90 dB to 56.9 dB, the hand calculation's figure within 0.2 dB; 1% of D from o1p to
       s1n and from o1n to s1p moves Q as the calculator does for D less the coupling. With the
       named branches alone the model still matches the calculator's charge equations to 1e-12 V.
   * - G2
     - The datasheet said that the notch depth does not depend on the OTAs and that the zeros sit
       on the unit circle. With finite gain both integrators leak, the zeros move inside the circle
       and the depth is about the gain plus 3 dB.
     - blocks
     - The README and datasheet say that kz sets the notch's frequency and the OTAs' gain its
       depth. The model bench prints the gain that the 46 dB row needs, from the calculator's state
       matrix with the corner's measured branches and node loads, and the margin of the OTAs'
       gain from the model's own sweeps over it, at every corner and sample.
     - Calculator tests of the depth at finite gain (40 dB gives 42.8 dB, 72.7 dB gives 75.3 dB)
       and of the gain for a given depth; the model bench's ``gain_for_notch_limit_db`` and
       ``gain_margin_db`` in every run.
   * - G3
     - The model took the leak of the switched capacitors themselves, but not of their node-side
       strays, which charge to the summing node's error voltage in the transfer phase and leave
       with it. Its tests had no plate stray.
     - margin
     - The capacitance bench measures each node's load in its transfer phase and in its hold
       phase, and the model's node keeps only the hold-phase load's charge from one phase to the
       next. On the extracted core the switched branches take about 200 fF off s1 and 150 fF off
       s2 beyond G + C and A + E, far more than the 8 fF a plate of the calculator's estimate, so
       the model's worst Q error over the corners rose from 0.030% to 0.056% (ff_hot), with the
       OTAs' input capacitance of G4 included.
     - Capacitance bench tests of the hold-phase loads on the stand-in core; model tests with 8 fF
       a plate: the calculator's charge equations to 1e-12 V, and its Q error and the change that
       the strays make to it, each within a tenth.
   * - G4
     - The model's node loads left out the OTAs' input capacitance and the top level's wire load
       on the summing nodes.
     - margin
     - The model bench's OTA deck prints each input device's gate capacitance at the operating
       point of the same corner and sample (102 fF to 129 fF over the corners), the model reads the
       top level's wire capacitors on the summing nodes (10 fF each), and both are added to each
       node's load in both phases.
     - Model tests of the wire loads read from the top level, of the input device that loads each
       summing node, and of the loads' sum.
   * - G5
     - The model's THD carries only the OTAs' curvature, and no transistor THD figure was on file.
     - report
     - ``make thd`` and ``make thd-schematic`` run the whole filter at 1 kHz and 1.2 Vpp
       differential at every corner, 512 cycles sampled where the ADC samples, with the poles'
       transient fitted out, beside the model on the same sampled input. The model reads only the
       OTAs' third harmonic (-125.4 to -114.1 dBc). At the slow corners both cores add 2 dB to
       4 dB of third harmonic from the switches, and the extracted core at ss_cold reads -117.6 dBc,
       6.8 dB over the model, which the datasheet states with its run. At tt and ff_hot the
       extracted core's numerical charge kicks put its figures (-113.5 and -111.5 dBc) above the
       model's by more than 6 dB, as bounds and not readings, and they stand in the pending list.
     - ``make thd`` (run T2 of the datasheet), ``make thd-schematic`` (run S); tone tests of the
       harmonics, of a record without its tone and of the transient's fit.
   * - G6
     - The agreement bench simulated the same step transient as the step bench at every corner,
       about a sixth of CI's CPU time.
     - margin
     - The step bench runs the model on its own transient, with this corner's OTA sweeps and
       charges and with hold released on the same edge, and prints ``agreement_pct``, which the
       locked ``model_agreement`` row reads. The agreement bench is gone.
     - The step bench at every corner in CI; step tests of hold's release cycle, of the sampled
       input, of the worst difference in either order and of a run too short for the held cycles.
       The clean-clone CI run that the README names (run C) took 17 min 16 s and 118.9 min of CPU.
   * - G7
     - ``benches/loop.sp`` said that its wire loads were the top level's, but they are two to four
       times heavier, and the port table said that inp and inn see only unswitched capacitors,
       though they also drive G's sampling switch.
     - note
     - The loop bench's comment gives both sets of loads. The port table gives both of the
       inputs' paths.
     - Read in the bench and the datasheet.
   * - G8
     - The extracted core at ss_cold read -91.9 dBc against the schematic core's -114.3, mostly
       second harmonic, in the review's run.
     - margin
     - Not reproduced, and the drawing is unchanged. The core has not changed since the review's
       commit. At ss_cold the extracted core reads -117.6 dBc and at ss_hot -112.4 (run T2),
       against the schematic's -120.6 and -111.8 (run S), within 3 dB. Runs that removed one suspect at a
       time (coupling to the clock lines, to the inputs, every coupling, the halves' asymmetry, the
       solver) all read -118 to -122 dBc (table below). Making each coupling equal to its mirror
       image takes the second harmonic from -124.6 to -134.7 dBc, so the drawing's asymmetry sets
       it, 15 dB over the schematic's but under the third. The review read its records with a plain
       FFT from 1288 cycles after hold, whose floor is the start-up transient's leakage at about
       -106 dBc, so its -114.3 on the schematic cannot have been read the same way.
     - Suspect runs below; ``make thd`` and ``make thd-schematic`` at the slow corners.
   * - G9
     - The drawn notch was 0.4 dB to 2.4 dB shallower than the model, with more of its residual in
       phase with the input.
     - margin
     - Three effects of time inside a phase were missing from the model, shown by regressions of
       the whole filter's own summing-node voltages on the input's rate (scratch runs at every
       corner) and now in it: OTA2's lag behind the continuous input branch I (133 ns to 188 ns,
       measured by the lag bench in the filter with ideal phases), the left plates' sample as p2
       falls, 53.2 ns after the benches sample, and s2's branches leaving with o2 moved on. They
       took the model's error on a two-tone kHz record from 387 uV to 25 uV rms, and on the notch
       records of ``make notch`` the quadrature of the residual now agrees within 1.1e-5 at every
       corner. The transistors still hold 2.2e-5 to 4.3e-5 more in phase, the model stays 0.9 dB
       to 1.0 dB optimistic on the extracted core, and on the schematic core it agrees within
       0.2 dB at tt and ss_hot and is 1.0 dB to 1.1 dB optimistic at ss_cold and ff_hot. Part of
       the in-phase excess is the switches' charge injection with the clock generator's own edges,
       which raise kz by 0.03% to 0.04% at tt and the slow corners over the capacitance bench's
       3 ns pulses; with those charges the gap is 0.7 dB to 0.9 dB, and the model keeps the pulses
       at a fifth of the CPU (``make capacitance-clkgen``). Those records were taken while ngspice
       stepped over the clock generator's edges, which also made the records wander and reset the
       sequencer at ss_cold, and the benches now set breakpoints around the edges.
       With the edges resolved (run R, 1200-cycle records), tt reads 74.41 dB with 0.16 uV of
       wander (1.65 uV stepped) and the model is 0.36 dB optimistic there, within the aim;
       ss_hot reads 73.50 dB against 73.41 stepped, with 0.1 uV of wander, and the model stays
       0.93 dB optimistic; ss_cold reads
       76.59 dB against 74.01 stepped, but wanders by 1.0 uV, 3% of its notch tone, so it is not
       a reading. The resolved run at ff_hot had not finished.
       The 0.5 dB aim is not met, and the row stands in the pending list.
     - ``make notch`` (run N of the datasheet), ``make notch-schematic`` (run S2), the model on
       their inputs (M2); model tests of the lag as an offset of lag times o2's rate on a ramp, of
       the left plates' lead as a moved input, of s2's branches leaving linearly in the lead, and
       of rates of another shape; lag bench tests of its deck and of its reading against a still
       base; tone tests of the clock edges' groups and breakpoints.
   * - D1
     - Settling of 2.5 cycles was given without vcm's source (100 Ohm in the benches), and the
       output as 0.6 V differential, which pulses exceed.
     - note
     - The datasheet's ports and enable sequence name the source and the largest output.
     - Datasheet.

Suspect runs for G8
-------------------

Each run is the THD deck of 32ba516 at ss_cold with one suspect removed from the extracted core's
netlist, run with ngspice outside signoff (started 2026-12-25 10:17 UTC, the KLU run at 11:15),
without signoff's compatibility mode, so they compare with each other and not with the datasheet.
A record of 512 cycles from 1288 cycles after hold opens is read once with a plain FFT, whose floor
is the start-up transient's leakage, and once with the transient fitted out.

.. list-table::
   :header-rows: 1

   * - Core's netlist
     - THD, plain FFT (dBc)
     - THD, transient out (dBc)
     - HD2 (dBc)
     - HD3 (dBc)
   * - extracted
     - -105.8
     - -119.6
     - -124.6
     - -121.5
   * - schematic
     - -106.5
     - -118.9
     - -139.2
     - -119.3
   * - extracted, every coupling capacitor moved to ground at both ends
     - -106.1
     - -121.8
     - -126.2
     - -125.1
   * - extracted, couplings to the clock and hold lines moved to ground
     - -106.1
     - -118.1
     - -123.7
     - -119.7
   * - extracted, couplings to inp and inn moved to ground
     - -105.9
     - -119.2
     - -125.3
     - -120.8
   * - extracted, each coupling and its mirror image between the halves set to their mean
     - -106.2
     - -120.8
     - -134.7
     - -121.7
   * - extracted, KLU in place of the sparse solver
     - -105.8
     - -120.0
     - -124.5
     - -122.5
