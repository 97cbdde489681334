// The sequencer starts colnotch after enable. It synchronises en to clk with two
// flip-flops and drives the synchronised value out as run, which starts the
// clock generator. hold is asserted from reset until 8 full clock cycles after
// run has risen, so the integrators and the CMFB start from a known charge.
// en low clears every flip-flop at once.

module colnotch_seq (
  input  logic clk,
  input  logic en,     // asynchronous; must be low while vdd ramps, because only en clears the flip-flops
  output logic run,
  output logic hold,
  output logic hold_n
);

  // Every flip-flop takes the falling edge of clk, where p1 ends and p2 begins.
  // run and hold then change before the clock generator has turned p1 off, and
  // the clock generator starts its phases with a whole p2. hold opens about
  // when the summing-node switches of p1 open, and well before p2 closes.

  logic       en_meta;
  logic [2:0] count;

  // en synchroniser
  always_ff @(negedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      run     <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      run     <= en_meta;
    end
  end

  // hold for 8 cycles of run
  // Only hold_n is stored, in a flip-flop that en clears, and hold is its inverse. The kit's
  // falling-edge flip-flop with set (dfbbn) lost its state in the filter's ngspice runs.
  always_ff @(negedge clk or negedge en) begin
    if (!en) begin
      count  <= 3'd0;
      hold_n <= 1'b0;
    end else if (run && !hold_n) begin
      count <= count + 3'd1;
      if (count == 3'd7)
        hold_n <= 1'b1;
    end
  end

  assign hold = !hold_n;

endmodule
