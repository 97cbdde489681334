// Real-number model of colnotch, the fully differential switched-capacitor notch biquad. At the
// end of every phase it solves each summing node's charge balance, with the OTA's input voltage
// given by its offset and its gain against output voltage, so finite gain moves Q and the notch
// and the gain's curvature gives distortion. Capacitances, node loads and OTA curves come from a
// parameter file that colnotch.model writes from simulations of the same corner and sample
// (+model_parameters=FILE in place of the PARAMETERS default).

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
  output real  outp,
  output real  outn,
  output real  out1    // o1p - o1n
);

  localparam int P = 0, N = 1;

  // Parameters, per side
  real vcm;
  real cap_d[2], cap_g[2], cap_c[2], cap_b[2], cap_i[2], cap_a[2], cap_e[2];
  real load1[2], load2[2];
  real offset[2];
  int  points[2];
  real table_v[2][MAX_POINTS], table_gain[2][MAX_POINTS];

  // State: each summing node's island charge, differential outputs, charges sampled in p2
  real q1[2], q2[2];
  real v1, v2;
  real sampled_in[2], sampled_out2[2];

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
    read_value("D_p", cap_d[P]); read_value("D_n", cap_d[N]);
    read_value("G_p", cap_g[P]); read_value("G_n", cap_g[N]);
    read_value("C_p", cap_c[P]); read_value("C_n", cap_c[N]);
    read_value("B_p", cap_b[P]); read_value("B_n", cap_b[N]);
    read_value("I_p", cap_i[P]); read_value("I_n", cap_i[N]);
    read_value("A_p", cap_a[P]); read_value("A_n", cap_a[N]);
    read_value("E_p", cap_e[P]); read_value("E_n", cap_e[N]);
    read_value("load_s1p", load1[P]); read_value("load_s1n", load1[N]);
    read_value("load_s2p", load2[P]); read_value("load_s2n", load2[N]);
    read_ota(0);
    read_ota(1);
    read_value("end", value);
    $fclose(file);
    clear();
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

  // Summing node: per side, q = total e - feedback o - drive, with o = +-v/2 and
  // vid = e_n - e_p set by the OTA; returns v and leaves the node voltages in node_p, node_n
  real node_p, node_n;

  function automatic real balance(input int ota, input real q_p, q_n, drive_p, drive_n,
                                  feedback_p, feedback_n, total_p, total_n, start);
    real a, b, v, vid, change;
    a = (q_n + drive_n) / total_n - (q_p + drive_p) / total_p;
    b = 0.5 * (feedback_n / total_n + feedback_p / total_p);
    v = start;
    for (int iteration = 0; iteration < 50; iteration++) begin
      vid = input_voltage(ota, v);
      change = (a - b * v - vid) / (-b - input_slope);
      v = v - change;
      if (change < 1e-14 && change > -1e-14) begin
        node_p = (q_p + drive_p + feedback_p * v / 2) / total_p;
        node_n = (q_n + drive_n - feedback_n * v / 2) / total_n;
        return v;
      end
    end
    $fatal(1, "colnotch_model: OTA%0d balance did not converge", ota + 1);
    return v;
  endfunction

  function automatic real side(input int s, input real v);
    return s == P ? v / 2 : -v / 2;
  endfunction

  // Hold: summing nodes at vcmi and outputs shorted, so only I keeps a charge
  task automatic clear();
    v1 = 0.0;
    v2 = 0.0;
    for (int s = 0; s < 2; s++) begin
      q1[s] = 0.0;
      q2[s] = -cap_i[s] * signal(s);
      sampled_in[s] = signal(s);
      sampled_out2[s] = 0.0;
    end
  endtask

  function automatic real signal(input int s);
    return (s == P ? inp : inn) - vcm;
  endfunction

  // End of p1: node 1 transfers, node 2 holds with B and I
  always @(negedge clk) if (run) begin
    if (hold) clear();
    else begin
      // G and C bring the charge they took in p2
      for (int s = 0; s < 2; s++)
        q1[s] -= cap_g[s] * sampled_in[s] + cap_c[s] * sampled_out2[s];
      v1 = balance(0, q1[P], q1[N], 0.0, 0.0, cap_d[P], cap_d[N], load1[P], load1[N], v1);

      // and leave with what the node's voltage puts on them
      q1[P] -= (cap_g[P] + cap_c[P]) * node_p;
      q1[N] -= (cap_g[N] + cap_c[N]) * node_n;

      v2 = balance(1, q2[P], q2[N], cap_i[P] * signal(P), cap_i[N] * signal(N),
                   cap_b[P], cap_b[N], load2[P] - cap_a[P] - cap_e[P],
                   load2[N] - cap_a[N] - cap_e[N], v2);
    end
  end

  // End of p2: node 2 transfers with A from o1 and E from o2, node 1 holds
  always @(posedge clk) if (run) begin
    if (hold) clear();
    else begin
      v2 = balance(1, q2[P], q2[N], cap_i[P] * signal(P) + cap_a[P] * side(P, v1),
                   cap_i[N] * signal(N) + cap_a[N] * side(N, v1),
                   cap_b[P] + cap_e[P], cap_b[N] + cap_e[N], load2[P], load2[N], v2);

      // A and E leave with their charge
      q2[P] -= cap_a[P] * (node_p - side(P, v1)) + cap_e[P] * (node_p - side(P, v2));
      q2[N] -= cap_a[N] * (node_n - side(N, v1)) + cap_e[N] * (node_n - side(N, v2));

      // G and C sample for the next p1
      for (int s = 0; s < 2; s++) begin
        sampled_in[s] = signal(s);
        sampled_out2[s] = side(s, v2);
      end
    end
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
