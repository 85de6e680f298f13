// ----------------------------------------------------------------------
// lavbiq_tune_reset_tb.sv  Reset test, clock running or held still
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module lavbiq_tune_reset_tb;

  localparam real PERIOD  = 250.0;
  localparam real SAMPLE  = 10.0;
  localparam real HELD    = 2000.0;
  localparam real RELEASE = 200000.0;

  // ----------------------------------------------------------------------
  // Device under test
  // ----------------------------------------------------------------------
  logic       clk = 1'b0;
  logic       still;
  logic       rst_n, tune, ready, cmp;
  logic [6:0] trim;
  logic       en, reset, chop, strobe, done;

  lavbiq_tune dut (.*);

  // +still holds the clock low for the whole run
  initial still = $test$plusargs("still");

  always #(PERIOD / 2) if (!still) clk = ~clk;

  // Master stand-in at fixed levels
  always @(en) ready = en;
  always @(posedge strobe) cmp = ~cmp;

  // ----------------------------------------------------------------------
  // Samples
  // ----------------------------------------------------------------------
  int failures = 0;
  int unknowns = 0;
  int edges    = 0;

  // Icarus answers $isunknown of a concatenation wrongly, so the outputs
  // are reduced by XOR, which gives x for any x or z bit
  function automatic logic unknown(input logic [11:0] outputs);
    return (^outputs) === 1'bx;
  endfunction

  always @(posedge clk) edges++;

  // rst_n must be driven from an initial block: a declaration's value or a
  // constant assignment at time 0 raises no negedge in Icarus
  initial begin
    rst_n = 1'b0;
    tune  = 1'b0;
    ready = 1'b0;
    cmp   = 1'b0;

    // Held in reset
    #1;
    while ($realtime < HELD) begin
      if (unknown({trim, en, reset, chop, strobe, done})) unknowns++;
      else if ({trim, en, reset, chop, strobe, done} !== '0) failures++;
      #(SAMPLE);
    end

    // Released, with a request halfway
    rst_n = 1'b1;
    while ($realtime < HELD + RELEASE) begin
      if (unknown({trim, en, reset, chop, strobe, done})) unknowns++;
      if ($realtime > HELD + RELEASE / 2) tune = 1'b1;
      #(SAMPLE);
    end

    // Without a clock nothing may move after the release
    if (still && (edges != 0 || {trim, en, reset, chop, strobe, done} !== '0)) failures++;
    if (!still && done !== 1'b1) failures++;

    if (still) $display("clock = still");
    else       $display("clock = running");
    $display("edges = %0d", edges);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
