// ----------------------------------------------------------------------
// lavbiq_tune_tb.sv  Self-checking testbench of the tuning logic
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module lavbiq_tune_tb;

  localparam real PERIOD        = 250.0;
  localparam int  WAIT_PERIODS  = 160;
  localparam int  STEP_PERIODS  = 21;
  localparam int  STEPS         = 8;

  // Edges from the first clock edge after the request up to the one that
  // raises done: two of the tune synchroniser, one that starts the search,
  // the wait and eight steps
  localparam int  START_EDGE    = 3;
  localparam int  DONE_EDGES    = START_EDGE + WAIT_PERIODS + STEPS * STEP_PERIODS;

  // Master model: comparator and bias-ready delays
  localparam real CMP_DELAY     = 5.0;
  localparam real SCRAMBLE      = 10.0;
  localparam real READY_OFFSET  = 100.0;

  // ----------------------------------------------------------------------
  // Device under test
  // ----------------------------------------------------------------------
  logic       clk = 1'b0, clock_on = 1'b1;
  logic       rst_n, tune, ready, cmp;
  logic [6:0] trim;
  logic       en, reset, chop, strobe, done;

  lavbiq_tune dut (.*);

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  wire [6:0] code = trim ^ 7'h40;

  // ----------------------------------------------------------------------
  // Master model
  // ----------------------------------------------------------------------
  real threshold    = 0.0;
  int  ready_delay  = 0;
  int  ready_token  = 0;

  function automatic logic decision(input logic [6:0] at_code, input real limit);
    return real'(at_code) < limit;
  endfunction

  // ready rises a set number of periods after en and drops with it. A
  // second rise of en during the delay is missed, and ready then stays low,
  // which the checks report.
  always @(posedge en) begin : bias_ready
    int token;
    token = ++ready_token;
    #(ready_delay * PERIOD + READY_OFFSET);
    if (en === 1'b1 && token == ready_token) ready = 1'b1;
  end

  always @(negedge en) begin
    ready_token++;
    ready = 1'b0;
  end

  // The comparator shows the opposite of its next decision from reset
  // until the strobe, so a sample at any other edge reads wrong
  always @(posedge reset) #(SCRAMBLE) cmp = ~decision(code, threshold);
  always @(posedge strobe) #(CMP_DELAY) cmp = decision(code, threshold);

  // ----------------------------------------------------------------------
  // Counts
  // ----------------------------------------------------------------------
  int failures = 0;
  int unknowns = 0;
  int reported = 0;
  int calibrations = 0;

  task automatic fail(input string what);
    failures++;
    if (reported < 20) begin
      reported++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // Icarus answers $isunknown of a concatenation wrongly, so the outputs
  // are reduced by XOR, which gives x for any x or z bit
  function automatic logic unknown(input logic [11:0] outputs);
    return (^outputs) === 1'bx;
  endfunction

  always @(negedge clk)
    if (unknown({trim, en, reset, chop, strobe, done})) unknowns++;

  // ----------------------------------------------------------------------
  // Reference sequence
  // ----------------------------------------------------------------------
  // Outputs after edge n, counted from the first edge after the request.
  // first_step is the edge that starts step 1, and trials holds each
  // step's code.
  typedef struct packed {
    logic [6:0] trim;
    logic       en, reset, chop, strobe, done;
  } outputs_t;

  function automatic outputs_t expected(input int n, input int first_step,
                                        input logic [STEPS-1:0][6:0] trials, input logic [6:0] final_code);
    outputs_t out = '0;
    int       k, p;
    if (n < first_step) begin
      out.en = 1'b1;
    end else if (n < first_step + STEPS * STEP_PERIODS) begin
      k          = (n - first_step) / STEP_PERIODS;
      p          = (n - first_step) % STEP_PERIODS;
      out.trim   = trials[k] ^ 7'h40;
      out.en     = 1'b1;
      out.reset  = p < 4;
      out.chop   = p >= 12 && p < 20;
      out.strobe = p == 20;
    end else begin
      out.trim = final_code ^ 7'h40;
      out.done = 1'b1;
    end
    return out;
  endfunction

  // Successive approximation on the model's decisions, then the redundant step
  task automatic search(input real limit, output logic [STEPS-1:0][6:0] trials, output logic [6:0] final_code);
    logic [6:0] kept = '0;
    for (int b = 6; b >= 0; b--) begin
      trials[6 - b] = kept | (7'd1 << b);
      if (decision(trials[6 - b], limit)) kept = trials[6 - b];
    end
    trials[7]  = kept;
    final_code = (decision(kept, limit) && kept != 7'd127) ? kept + 7'd1 : kept;
  endtask

  // Rounding rule: the smallest code whose decision is 0, within 0 to 127
  function automatic int rounded(input real limit);
    int c = int'($ceil(limit));
    return c < 0 ? 0 : (c > 127 ? 127 : c);
  endfunction

  // ----------------------------------------------------------------------
  // One calibration
  // ----------------------------------------------------------------------
  // ready_edge is the first edge that samples ready high (0 when it is
  // high already). abort_at stops checking after that edge, for a test
  // that breaks into the search.
  task automatic follow(input int ready_edge, input int abort_at);
    logic [STEPS-1:0][6:0] trials;
    logic [6:0] final_code;
    outputs_t   want, seen;
    int         first_step, last, done_edge, first_reset;
    logic       done_low;

    search(threshold, trials, final_code);
    first_step  = (ready_edge + 2 > START_EDGE + WAIT_PERIODS) ? ready_edge + 2 : START_EDGE + WAIT_PERIODS;
    last        = first_step + STEPS * STEP_PERIODS + 4;
    done_edge   = 0;
    first_reset = 0;
    done_low    = 1'b0;
    calibrations++;

    for (int n = 1; n <= last && n <= abort_at; n++) begin
      @(posedge clk);
      #1;
      if (n == 4) tune = 1'b0;
      seen = {trim, en, reset, chop, strobe, done};
      if (done === 1'b1 && done_edge == 0 && done_low) done_edge = n;
      if (done === 1'b0 && n >= START_EDGE) done_low = 1'b1;
      if (reset === 1'b1 && first_reset == 0) first_reset = n;
      if (n < START_EDGE) continue;
      want = expected(n, first_step, trials, final_code);
      if (seen !== want)
        fail($sformatf("threshold %0.3f edge %0d: trim en reset chop strobe done %b %b%b%b%b%b, expected %b %b%b%b%b%b",
                       threshold, n, seen.trim, seen.en, seen.reset, seen.chop, seen.strobe, seen.done,
                       want.trim, want.en, want.reset, want.chop, want.strobe, want.done));
    end
    if (abort_at < last) return;

    // Timing
    if (ready_edge + 2 <= START_EDGE + WAIT_PERIODS && done_edge != DONE_EDGES)
      fail($sformatf("threshold %0.3f: done after %0d edges, expected %0d", threshold, done_edge, DONE_EDGES));
    if (first_reset != first_step)
      fail($sformatf("first reset at edge %0d, expected %0d", first_reset, first_step));
    if (ready_edge + 2 > START_EDGE + WAIT_PERIODS && first_reset != ready_edge + 2)
      fail($sformatf("first reset at edge %0d with ready seen at edge %0d", first_reset, ready_edge));

    // Result
    if (code !== 7'(rounded(threshold)))
      fail($sformatf("threshold %0.3f: code %0d, expected %0d", threshold, code, rounded(threshold)));
    if (threshold + 0.5 >= 0.0 && threshold + 0.5 <= 127.0
        && (real'(code) - (threshold + 0.5) > 0.5 || (threshold + 0.5) - real'(code) > 0.5))
      fail($sformatf("threshold %0.3f: code %0d more than half a step from the target", threshold, code));
  endtask

  // Request on a tune edge, half a period ahead of a clock edge
  task automatic request(input real limit, input int delay_periods, input int abort_at = 1 << 30);
    @(negedge clk);
    threshold   = limit;
    ready_delay = delay_periods;
    tune        = 1'b1;
    follow((en === 1'b1 && ready === 1'b1) ? 0 : START_EDGE + delay_periods + 1, abort_at);
  endtask

  // Asserted between clock edges, checked before the next one
  task automatic check_cleared(input string when);
    #10;
    if (unknown({trim, en, reset, chop, strobe, done})) unknowns++;
    if ({trim, en, reset, chop, strobe, done} !== '0)
      fail($sformatf("%s: outputs %b %b%b%b%b%b after rst_n fell", when, trim, en, reset, chop, strobe, done));
  endtask

  // ----------------------------------------------------------------------
  // Tests
  // ----------------------------------------------------------------------
  initial begin
    rst_n = 1'b0;
    tune  = 1'b0;
    ready = 1'b0;
    cmp   = 1'b0;

    // Start on release of rst_n
    repeat (3) @(posedge clk);
    threshold = 37.3;
    @(negedge clk);
    rst_n = 1'b1;
    follow(START_EDGE + 1, 1 << 30);

    // Every target across the range and past both ends
    for (int i = 0; i <= 1056; i++)
      request(-2.0 + 0.125 * i, (i % 64 == 5) ? 150 + i / 64 : 0);

    // Late bias-ready
    request(90.6, 300);
    request(12.1, 158);
    request(12.1, 159);
    request(12.1, 161);

    // Requests during the wait, a step and the redundant step, and one that
    // is still in the synchroniser when the search ends
    request(55.5, 0, 60);
    request(101.9, 0);
    request(3.2, 0, START_EDGE + WAIT_PERIODS + 4 * STEP_PERIODS + 10);
    request(77.7, 0);
    request(126.4, 0, START_EDGE + WAIT_PERIODS + 7 * STEP_PERIODS + 3);
    request(0.4, 0);
    request(64.0, 0, START_EDGE + WAIT_PERIODS + 8 * STEP_PERIODS - 2);
    request(64.01, 0);

    // rst_n mid-window with the clock running
    request(20.0, 0, START_EDGE + WAIT_PERIODS + 3 * STEP_PERIODS + 7);
    #30;
    rst_n = 1'b0;
    check_cleared("clock running");
    repeat (5) @(posedge clk);
    check_cleared("clock running, held");
    threshold = 45.9;
    @(negedge clk);
    rst_n = 1'b1;
    follow(START_EDGE + 1, 1 << 30);

    // rst_n mid-window with the clock stopped
    request(110.2, 0, START_EDGE + WAIT_PERIODS + 5 * STEP_PERIODS + 14);
    #20;
    clock_on = 1'b0;
    #1000;
    rst_n = 1'b0;
    check_cleared("clock stopped");
    #5000;
    check_cleared("clock stopped, held");
    clock_on = 1'b1;
    threshold = 99.5;
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    follow(START_EDGE + 1, 1 << 30);

    // rst_n after done
    #30;
    rst_n = 1'b0;
    check_cleared("after done");

    $display("calibrations = %0d", calibrations);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
