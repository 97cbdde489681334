// Real-number model of colnotch, the fully differential switched-capacitor notch biquad. At the
// end of every phase it solves the charge balance of all four summing nodes at once, with every
// charge that the capacitance bench measures from the six driven terminals into them, switched
// and unswitched, and with each OTA's input voltage given by its offset and its gain against
// output voltage. Finite gain moves Q and the notch, and the gain's curvature gives distortion.
// The charge matrix, the node loads and the OTA curves come from a parameter file that
// colnotch.model writes from simulations of the same corner and sample (+model_parameters=FILE in
// place of the PARAMETERS default).
//
// Two effects of time within a phase enter at its end. The input cap I feeds s2 all the time, so
// o2 is still moving as a phase ends, at a rate that the input's rate sets through the charge
// matrix. OTA2 needs an input voltage to drive that rate into its load, lag = C_load / gm, which
// the file gives for the end of p1 and of p2. And every left plate's charge is frozen as its
// node-side switch opens, when p2 falls, which is +sample_lead=SECONDS after the instant at which
// the model takes its phase end (0 if not given); the left plates take their terminals' level
// moved on by the rate over that time.

`timescale 1ns/1ps

module colnotch_model #(
  parameter string PARAMETERS = "model.par",
  parameter int    MAX_POINTS = 256
) (
  input  logic clk,    // p1 while high, p2 while low, once run is asserted
  input  logic run,
  input  logic hold,
  input  real  inp,
  input  real  inn,
  input  real  rate,   // d(inp - inn)/dt at the end of the phase, in V/s
  output real  outp,
  output real  outn,
  output real  out1    // o1p - o1n
);

  // Terminals and summing nodes, in the order of the parameter file
  localparam int INP = 0, INN = 1, O1P = 2, O1N = 3, O2P = 4, O2N = 5, TERMINALS = 6;
  localparam int S1P = 0, S1N = 1, S2P = 2, S2N = 3, NODES = 4;
  localparam bit P1 = 1'b0, P2 = 1'b1;

  function automatic string terminal_name(input int t);
    case (t)
      INP: return "inp";
      INN: return "inn";
      O1P: return "o1p";
      O1N: return "o1n";
      O2P: return "o2p";
      default: return "o2n";
    endcase
  endfunction

  function automatic string node_name(input int s);
    case (s)
      S1P: return "s1p";
      S1N: return "s1n";
      S2P: return "s2p";
      default: return "s2n";
    endcase
  endfunction

  // Parameters
  // Charges per volt of each terminal into each node's source, as the capacitance bench gives
  // them: unswitched with every move of the terminal, switched with its level in the node's
  // transfer phase. Loads are everything on a node in its transfer and in its hold phase.
  real vcm;
  real unswitched[TERMINALS][NODES], switched[TERMINALS][NODES];
  real transfer_load[NODES], hold_load[NODES];
  real offset[2];
  // OTA2's input voltage per V/s of its output, at the end of p1 and of p2. Nothing feeds s1
  // between transfers, so o1 holds still as a phase ends and OTA1 needs no such term.
  real lag[2];
  real sample_lead;
  int  points[2];
  real table_v[2][MAX_POINTS], table_gain[2][MAX_POINTS];

  // State: differential outputs, node voltages against vcmi and terminal voltages against vcm at
  // the end of the last phase, and the terminals at the end of the last p2, where every left
  // plate samples
  real v1, v2;
  real node[NODES];
  real last[TERMINALS];
  real sampled[TERMINALS];
  // Output rates at the end of the last phase, in V/s
  real rate1, rate2;
  // Each phase's b's (below), and its output rates per V/s of the input
  real slope[2][4];
  real rate_gain[2][2];

  // Parameter file
  integer file;
  string  path;

  task automatic read_value(input string name, output real value);
    string found;
    if ($fscanf(file, "%s %f\n", found, value) != 2 || found != name)
      $fatal(1, "colnotch_model: %s: expected %s, found '%s'", path, name, found);
  endtask

  task automatic read_ota(input int ota);
    real value;
    string name;
    name = $sformatf("ota%0d_offset", ota + 1);
    read_value(name, value);
    offset[ota] = value;
    name = $sformatf("ota%0d_points", ota + 1);
    read_value(name, value);
    points[ota] = int'(value);
    if (points[ota] < 2 || points[ota] > MAX_POINTS)
      $fatal(1, "colnotch_model: %s: OTA%0d has %0d gain points", path, ota + 1, points[ota]);
    for (int k = 0; k < points[ota]; k++) begin
      string found;
      real v, a;
      if ($fscanf(file, "%s %f %f\n", found, v, a) != 3 || found != $sformatf("ota%0d", ota + 1))
        $fatal(1, "colnotch_model: %s: gain point %0d of OTA%0d is garbled", path, k, ota + 1);
      table_v[ota][k] = v;
      table_gain[ota][k] = a;
      if (table_gain[ota][k] <= 0.0 || (k > 0 && table_v[ota][k] <= table_v[ota][k - 1]))
        $fatal(1, "colnotch_model: %s: gain point %0d of OTA%0d is out of order or not positive",
               path, k, ota + 1);
    end
  endtask

  initial begin
    real value;
    path = PARAMETERS;
    void'($value$plusargs("model_parameters=%s", path));
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "colnotch_model: cannot open %s", path);
    read_value("vcm", vcm);
    for (int t = 0; t < TERMINALS; t++)
      for (int s = 0; s < NODES; s++)
        read_value({"unswitched_", terminal_name(t), "_", node_name(s)}, unswitched[t][s]);
    for (int t = 0; t < TERMINALS; t++)
      for (int s = 0; s < NODES; s++)
        read_value({"switched_", terminal_name(t), "_", node_name(s)}, switched[t][s]);
    for (int s = 0; s < NODES; s++) begin
      read_value({"transfer_load_", node_name(s)}, transfer_load[s]);
      read_value({"hold_load_", node_name(s)}, hold_load[s]);
      if (hold_load[s] <= 0.0 || transfer_load[s] < hold_load[s])
        $fatal(1, "colnotch_model: %s: the loads of %s are not positive or out of order",
               path, node_name(s));
    end
    read_ota(0);
    read_ota(1);
    read_value("ota2_lag_p1", lag[P1]);
    read_value("ota2_lag_p2", lag[P2]);
    if (lag[P1] < 0.0 || lag[P2] < 0.0)
      $fatal(1, "colnotch_model: %s: OTA2's lag is negative", path);
    read_value("end", value);
    sample_lead = 0.0;
    if ($value$plusargs("sample_lead=%f", value)) sample_lead = value;
    $fclose(file);
    clear();
    prepare();
  end

  // OTA: input voltage for a differential output v, vid = offset + v / gain(v), with the gain
  // interpolated linearly in v
  function automatic int segment(input int ota, input real v);
    int low, high, middle;
    if (v < table_v[ota][0] || v > table_v[ota][points[ota] - 1])
      $fatal(1, "colnotch_model: OTA%0d output %g V lies outside its swept range", ota + 1, v);
    low = 0;
    high = points[ota] - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (v < table_v[ota][middle]) high = middle;
      else low = middle;
    end
    return low;
  endfunction

  // and leaves dvid/dv in input_slope
  real input_slope;

  function automatic real input_voltage(input int ota, input real v);
    int k;
    real rise, gain;
    k = segment(ota, v);
    rise = (table_gain[ota][k + 1] - table_gain[ota][k]) / (table_v[ota][k + 1] - table_v[ota][k]);
    gain = table_gain[ota][k] + rise * (v - table_v[ota][k]);
    input_slope = 1.0 / gain - v * rise / (gain * gain);
    return offset[ota] + v / gain;
  endfunction

  // Terminal voltage against vcm, or with rates set its rate, with the outputs (or their rates) at
  // first (o1p - o1n) and second (o2p - o2n)
  function automatic real terminal_value(input bit rates, input int t, input real first,
                                         input real second, input real input_rate);
    case (t)
      INP: return rates ? input_rate / 2 : inp - vcm;
      INN: return rates ? -input_rate / 2 : inn - vcm;
      O1P: return first / 2;
      O1N: return -first / 2;
      O2P: return second / 2;
      default: return -second / 2;
    endcase
  endfunction

  function automatic real terminal(input int t, input real first, input real second);
    return terminal_value(1'b0, t, first, second, 0.0);
  endfunction

  function automatic real terminal_rate(input int t, input real first, input real second,
                                        input real input_rate);
    return terminal_value(1'b1, t, first, second, input_rate);
  endfunction

  // Rate of a node's voltage for given output rates. With the switches still, the unswitched
  // branches move it, and so do s2's switched branches in p2, whose left plates follow their
  // terminals until p2 falls. s1's switched branches carry what their left plates sampled.
  function automatic real node_rate(input int s, input bit phase, input real first,
                                    input real second, input real input_rate);
    real charge;
    bit transfer, second_node;
    second_node = s == S2P || s == S2N;
    transfer = second_node ? phase == P2 : phase == P1;
    charge = 0.0;
    for (int t = 0; t < TERMINALS; t++) begin
      charge += unswitched[t][s] * terminal_rate(t, first, second, input_rate);
      if (transfer && second_node)
        charge += switched[t][s] * terminal_rate(t, first, second, input_rate);
    end
    return charge / (transfer ? transfer_load[s] : hold_load[s]);
  endfunction

  // The output rates that hold both OTAs' inputs still against the input's rate, which are
  // proportional to it
  task automatic output_rates(input bit phase);
    rate1 = rate * rate_gain[phase][0];
    rate2 = rate * rate_gain[phase][1];
  endtask

  // Node voltage at the end of a phase. Its unswitched part kept its charge from the last phase,
  // and in its transfer phase the switched branches join it with the charge of their left plates
  // and leave again at the phase's end. s1 takes what its left plates sampled in the last p2, and
  // s2 the levels of this p2.
  function automatic real node_voltage(input int s, input bit phase, input real first,
                                       input real second);
    real charge, level;
    bit transfer;
    transfer = (s == S2P || s == S2N) ? phase == P2 : phase == P1;
    charge = hold_load[s] * node[s];
    for (int t = 0; t < TERMINALS; t++) begin
      level = terminal(t, first, second);
      charge += unswitched[t][s] * (level - last[t]);
      if (transfer) charge += switched[t][s] * ((s == S1P || s == S1N) ? sampled[t] : level);
    end
    return charge / (transfer ? transfer_load[s] : hold_load[s]);
  endfunction

  // Each OTA's input, vid1 = s1n - s1p and vid2 = s2n - s2p, is affine in the outputs (v1, v2):
  // vid1 = a1 + b11 v1 + b12 v2 and vid2 = a2 + b21 v1 + b22 v2, for the node voltages or, with
  // rates set, for their rates against the outputs' rates.
  // The b's are the same at every phase end, so prepare() works them out once, and the phase's end
  // needs only the a's.
  task automatic differences(input bit rates, input bit phase, input bit slopes,
                             output real a1, output real b11, output real b12, output real a2,
                             output real b21, output real b22);
    real start[NODES], by_first[NODES], by_second[NODES];
    for (int s = 0; s < NODES; s++) begin
      start[s] = rates ? node_rate(s, phase, 0.0, 0.0, 1.0) : node_voltage(s, phase, 0.0, 0.0);
      if (slopes) begin
        by_first[s] = (rates ? node_rate(s, phase, 1.0, 0.0, 1.0)
                             : node_voltage(s, phase, 1.0, 0.0)) - start[s];
        by_second[s] = (rates ? node_rate(s, phase, 0.0, 1.0, 1.0)
                              : node_voltage(s, phase, 0.0, 1.0)) - start[s];
      end
    end
    a1 = start[S1N] - start[S1P];
    a2 = start[S2N] - start[S2P];
    if (slopes) begin
      b11 = by_first[S1N] - by_first[S1P];
      b12 = by_second[S1N] - by_second[S1P];
      b21 = by_first[S2N] - by_first[S2P];
      b22 = by_second[S2N] - by_second[S2P];
    end
  endtask

  task automatic prepare();
    real a1, b11, b12, a2, b21, b22, determinant;
    for (int phase = 0; phase < 2; phase++) begin
      differences(1'b0, phase, 1'b1, a1, b11, b12, a2, b21, b22);
      slope[phase][0] = b11;
      slope[phase][1] = b12;
      slope[phase][2] = b21;
      slope[phase][3] = b22;
      differences(1'b1, phase, 1'b1, a1, b11, b12, a2, b21, b22);
      determinant = b11 * b22 - b12 * b21;
      rate_gain[phase][0] = (b12 * a2 - b22 * a1) / determinant;
      rate_gain[phase][1] = (b21 * a1 - b11 * a2) / determinant;
    end
  endtask

  // Both OTAs at the end of a phase: every node voltage is affine in (v1, v2), and each OTA sets
  // the difference of its two nodes.
  task automatic balance(input bit phase);
    real a1, b11, b12, a2, b21, b22;
    real r1, r2, j11, j22, slope1, slope2, determinant, change1, change2;
    differences(1'b0, phase, 1'b0, a1, b11, b12, a2, b21, b22);
    b11 = slope[phase][0];
    b12 = slope[phase][1];
    b21 = slope[phase][2];
    b22 = slope[phase][3];
    output_rates(phase);
    for (int iteration = 0; iteration < 50; iteration++) begin
      r1 = a1 + b11 * v1 + b12 * v2 - input_voltage(0, v1);
      slope1 = input_slope;
      r2 = a2 + b21 * v1 + b22 * v2 - input_voltage(1, v2) - lag[phase] * rate2;
      slope2 = input_slope;
      j11 = b11 - slope1;
      j22 = b22 - slope2;
      determinant = j11 * j22 - b12 * b21;
      change1 = (r1 * j22 - r2 * b12) / determinant;
      change2 = (j11 * r2 - b21 * r1) / determinant;
      v1 -= change1;
      v2 -= change2;
      if (change1 < 1e-14 && change1 > -1e-14 && change2 < 1e-14 && change2 > -1e-14) begin
        for (int s = 0; s < NODES; s++) begin
          node[s] = node_voltage(s, phase, v1, v2);
          // s2's switched branches stay on it until p2 falls, sample_lead later, while their
          // left plates follow o1 and o2. The charge that they take on meanwhile is left on s2.
          if (phase == P2 && (s == S2P || s == S2N))
            for (int t = 0; t < TERMINALS; t++)
              node[s] += sample_lead * switched[t][s] * terminal_rate(t, rate1, rate2, rate)
                         / hold_load[s];
        end
        for (int t = 0; t < TERMINALS; t++) begin
          last[t] = terminal(t, v1, v2);
          if (phase == P2)
            sampled[t] = last[t] + sample_lead * terminal_rate(t, rate1, rate2, rate);
        end
        return;
      end
    end
    $fatal(1, "colnotch_model: the OTAs' balance did not converge");
  endtask

  // Hold: summing nodes at vcmi and outputs shorted, while the terminals move freely
  task automatic clear();
    v1 = 0.0;
    v2 = 0.0;
    rate1 = 0.0;
    rate2 = 0.0;
    for (int s = 0; s < NODES; s++) node[s] = 0.0;
    for (int t = 0; t < TERMINALS; t++) begin
      last[t] = terminal(t, 0.0, 0.0);
      sampled[t] = last[t];
    end
  endtask

  // End of p1: s1 transfers, s2 holds
  always @(negedge clk) if (run) begin
    if (hold) clear();
    else balance(P1);
  end

  // End of p2: s2 transfers, s1 holds, and every left plate samples
  always @(posedge clk) if (run) begin
    if (hold) clear();
    else balance(P2);
  end

  // Hold acts without the clock: the switches are static.
  always @(posedge hold) clear();

  // The top level crosses o2 onto the outputs.
  always @* begin
    outp = vcm - v2 / 2;
    outn = vcm + v2 / 2;
    out1 = v1;
  end

endmodule
