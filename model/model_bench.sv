// Runs colnotch_model on a file of input samples, four a line for each cycle (differential volts
// at the end of p1 and at the end of p2, then the input's rate in V/s at those two instants), and
// writes outp - outn and o1p - o1n at the end of every p2. run is high throughout, and hold for
// the first +hold cycles (8 if not given). The model reads its parameters from
// +model_parameters=FILE, and the left plates sample +sample_lead=SECONDS after each p2 ends.

`timescale 1ns/1ps

module model_bench;

  localparam real HALF = 3906.25;

  logic clk = 1'b0, run = 1'b1, hold = 1'b1;
  real  inp, inn, rate, outp, outn, out1;

  colnotch_model dut (.*);

  initial begin
    string input_name, output_name;
    integer source, sink, hold_cycles, cycle, count;
    real first, second, first_rate, second_rate;

    if (!$value$plusargs("input=%s", input_name) || !$value$plusargs("output=%s", output_name))
      $fatal(1, "model_bench: give +input=FILE and +output=FILE");
    if (!$value$plusargs("hold=%d", hold_cycles)) hold_cycles = 8;
    source = $fopen(input_name, "r");
    if (source == 0) $fatal(1, "model_bench: cannot open %s", input_name);
    sink = $fopen(output_name, "w");
    if (sink == 0) $fatal(1, "model_bench: cannot write %s", output_name);

    #1 clk = 1'b1;
    #1;
    for (cycle = 0; ; cycle++) begin
      count = $fscanf(source, "%f %f %f %f\n", first, second, first_rate, second_rate);
      if (count != 4) begin
        if ($feof(source) && count <= 0) break;
        $fatal(1, "model_bench: %s line %0d is garbled", input_name, cycle + 1);
      end

      // p1, ending as clk falls
      inp = dut.vcm + first / 2;
      inn = dut.vcm - first / 2;
      rate = first_rate;
      #(HALF - 1) clk = 1'b0;

      // Hold opens just after p1 ends, as the sequencer releases it on that edge.
      #1 if (cycle == hold_cycles - 1) hold = 1'b0;

      // p2, ending as clk rises
      inp = dut.vcm + second / 2;
      inn = dut.vcm - second / 2;
      rate = second_rate;
      #(HALF - 1) clk = 1'b1;
      #1 $fwrite(sink, "%.17e %.17e\n", outp - outn, out1);
    end
    if (cycle == 0) $fatal(1, "model_bench: %s holds no sample", input_name);
    $fclose(source);
    $fclose(sink);
    $finish;
  end

endmodule
