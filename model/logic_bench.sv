// Self-checking bench of colnotch_seq driving run and hold of colnotch_model.

`timescale 1ns/1fs

module logic_bench;

  localparam realtime PERIOD = 7812.5;
  localparam realtime HALF = PERIOD / 2;
  localparam realtime NEAR = 0.001;
  // The zero-delay logic has settled this long after an event, well before the next one.
  localparam realtime SETTLE = 1e-5;
  localparam int      RUN_EDGE = 2;
  localparam int      RELEASE_EDGE = 10;
  localparam real     TOLERANCE = 1e-9;

  logic clk = 1'b1;
  logic en;
  logic run, hold, hold_n;
  real  inp, inn, outp, outn, out1;
  real  rate = 0.0;   // the step moves between phase ends, so the input is still at each

  colnotch_seq sequencer (.*);
  colnotch_model model (.*);

  always #HALF clk = !clk;

  // Stimulus and expected output after hold opens
  real stimulus[$], expected[$];

  initial begin
    string  name;
    integer file, count;
    real    level, output_v;
    if (!$value$plusargs("expected=%s", name))
      $fatal(1, "logic_bench: give +expected=FILE");
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "logic_bench: cannot open %s", name);
    forever begin
      count = $fscanf(file, "%f %f\n", level, output_v);
      if (count != 2) begin
        if ($feof(file) && count <= 0) break;
        $fatal(1, "logic_bench: %s line %0d is garbled", name, stimulus.size() + 1);
      end
      stimulus.push_back(level);
      expected.push_back(output_v);
    end
    $fclose(file);
    if (stimulus.size() < 50 || stimulus.size() > 300)
      $fatal(1, "logic_bench: %s holds %0d cycles, where the enables leave room for 50 to 300",
             name, stimulus.size());
  end

  task automatic drive(input real level);
    inp = model.vcm + level / 2;
    inn = model.vcm - level / 2;
  endtask

  // Failures
  int failures = 0, checks = 0, compared = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %.3f ns: %s", $realtime, what);
  endtask

  function automatic bit finite(input real value);
    return value - value == 0.0;
  endfunction

  // Reference: falling clk edges since en rose
  int edges = 0;

  always @(negedge clk) if (en === 1'b1) edges++;
  always @(negedge en) edges = 0;

  // Reset test
  // It counts from the first falling clk edge, because en low from time zero gives the
  // asynchronous clear no edge in simulation.
  bit started = 0, resetting = 1;
  bit [5:0] unknown = '0;

  initial @(negedge clk) started = 1;
  always @(posedge en) resetting = 0;

  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic note_unknowns();
    unknown |= {!known(run), !known(hold), !known(hold_n),
                !finite(outp), !finite(outn), !finite(out1)};
  endtask

  // Sequencer and held model after every event
  always @(clk or en) begin
    #SETTLE;
    if (started) begin
      logic want_run, want_hold;
      want_run = edges >= RUN_EDGE;
      want_hold = edges < RELEASE_EDGE;
      checks++;
      if (resetting) note_unknowns();
      if (run !== want_run)
        fail($sformatf("run is %b with en %b, %0d falling edges after en rose", run, en, edges));
      if (hold !== want_hold)
        fail($sformatf("hold is %b with en %b, %0d falling edges after en rose", hold, en, edges));
      if (hold_n !== !want_hold)
        fail($sformatf("hold_n is %b with en %b, %0d falling edges after en rose", hold_n, en,
                       edges));
      if (!finite(outp) || !finite(outn) || !finite(out1))
        fail($sformatf("model output not finite (outp %g, outn %g, out1 %g)", outp, outn, out1));
      else if (want_hold && (outp != model.vcm || outn != model.vcm || out1 != 0.0))
        fail($sformatf("model not cleared during hold (outp - outn %g V, out1 %g V)",
                       outp - outn, out1));
    end
  end

  // Filter after hold
  // position counts the ends of p2 since hold opened, and is -1 while the model is not compared.
  // The input changes in mid p2, away from the edges where the model samples it.
  int position = -1, followed = 0;

  always @(negedge hold) if (started) position = 0;

  always @(negedge en) begin
    position = -1;
    drive(0.0);
  end

  always @(posedge en) followed = 0;

  always @(negedge clk) begin
    #(HALF / 2);
    if (position >= 0 && position < stimulus.size()) drive(stimulus[position]);
  end

  always @(posedge clk) begin
    #SETTLE;
    if (position >= 0 && position < stimulus.size()) begin
      real error;
      error = outp - outn - expected[position];
      compared++;
      followed++;
      if (!(error <= TOLERANCE && error >= -TOLERANCE))
        fail($sformatf("outp - outn is %.12f V at cycle %0d after hold, expected %.12f V",
                       outp - outn, position, expected[position]));
      position++;
    end
  end

  // Enables
  task automatic set_en(input logic level, input int cycle, input realtime offset);
    #(cycle * PERIOD + offset - $realtime) en = level;
  endtask

  task automatic expect_followed(input int cycles);
    if (followed != cycles)
      fail($sformatf("the filter was compared over %0d cycles of this enable, expected %0d",
                     followed, cycles));
  endtask

  initial begin
    en = 1'b0;
    #1 drive(0.0);

    // whole stimulus, en rising in mid p1 and dropped during run in mid p2
    set_en(1'b1, 6, HALF / 2);
    set_en(1'b0, 320, 3 * HALF / 2);
    expect_followed(stimulus.size());

    // dropped during hold, 1 ps after a rising edge
    set_en(1'b1, 325, HALF - NEAR);
    set_en(1'b0, 330, NEAR);
    expect_followed(0);

    // 1 ps after a falling edge, so the next one is the first, and dropped 1 ps after that
    set_en(1'b1, 335, HALF + NEAR);
    set_en(1'b0, 336, HALF + NEAR);
    expect_followed(0);

    // 1 ps before a rising edge, dropped during run 1 ps before a falling edge
    set_en(1'b1, 340, PERIOD - NEAR);
    set_en(1'b0, 390, HALF - NEAR);
    expect_followed(40);

    // 1 ps after a rising edge, dropped 1 ps before the edge that would release hold
    set_en(1'b1, 400, NEAR);
    set_en(1'b0, 409, HALF - NEAR);
    expect_followed(0);

    // a pulse within p1, which no edge sees
    set_en(1'b1, 420, 100.0);
    set_en(1'b0, 420, 200.0);

    // dropped 1 ps after run rises
    set_en(1'b1, 430, HALF / 2);
    set_en(1'b0, 431, HALF + NEAR);
    expect_followed(0);

    // whole stimulus again, en rising in mid p2
    set_en(1'b1, 440, 3 * HALF / 2);
    set_en(1'b0, 760, HALF / 2);
    expect_followed(stimulus.size());

    #(4 * PERIOD);
    $display("checks = %0d", checks);
    $display("compared_outputs = %0d", compared);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("logic_bench: end of run");
    $finish;
  end

endmodule
