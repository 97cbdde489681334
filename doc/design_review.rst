Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation, and again later
for two cases found by a second reading of the plan. Each row keeps the failing case, how much it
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
     - The step bench takes every capacitor from ngspice in the same run (``show c``), and the
       reference is computed from those values.
     - Step bench post script; its test with a capacitor table of unequal sides.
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
     - Step bench at ss_cold. The switch-resistance sweep is a crossing run that has not been made yet.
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
     - The supply ramp with en high is a crossing run that has not been made yet.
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
     - The step reference sums only the drawn MIM devices of the core. The model's branch charges
       are to be measured on the extracted netlist when the model is built.
     - Step bench post script (drawn devices by name). The model is not built yet.
   * - S2
     - An enable bench that compares the common mode with its own value at cycle 40 passes a level
       that stays 200 mV off, and misses slow drift.
     - blocks
     - Settling is measured against the final level of a 250-cycle run, and a final level more than
       25 mV from vcm counts as never settled, for both enables.
     - Enable bench post script and its tests.
