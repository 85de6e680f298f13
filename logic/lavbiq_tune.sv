// ----------------------------------------------------------------------
// lavbiq_tune.sv  Cutoff tuning search and master sequencing
// ----------------------------------------------------------------------

module lavbiq_tune #(
  parameter int WAIT_PERIODS  = 160,
  parameter int RESET_PERIODS = 4,
  parameter int HALF_WINDOW   = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tune,
  input  logic       ready,
  input  logic       cmp,
  output logic [6:0] trim,
  output logic       en,
  output logic       reset,
  output logic       chop,
  output logic       strobe,
  output logic       done
);

  localparam int STEP_PERIODS = RESET_PERIODS + 2 * HALF_WINDOW + 1;
  localparam int COUNT_MAX    = (WAIT_PERIODS > STEP_PERIODS) ? WAIT_PERIODS : STEP_PERIODS;
  localparam int COUNT_BITS   = $clog2(COUNT_MAX);

  // The reset code (64) is trim = 0, so every flop clears to the default mode
  typedef enum logic [1:0] {
    START  = 2'd0,
    WAIT   = 2'd1,
    SEARCH = 2'd2,
    HOLD   = 2'd3
  } state_t;

  // ----------------------------------------------------------------------
  // Reset release
  // ----------------------------------------------------------------------
  logic reset_meta, reset_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_sync_n, reset_meta} <= 2'b00;
    else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

  // ----------------------------------------------------------------------
  // Input synchronisers
  // ----------------------------------------------------------------------
  logic tune_meta, tune_sync, tune_last;
  logic ready_meta, ready_sync;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      {tune_last, tune_sync, tune_meta} <= 3'b000;
      {ready_sync, ready_meta}          <= 2'b00;
    end else begin
      {tune_last, tune_sync, tune_meta} <= {tune_sync, tune_meta, tune};
      {ready_sync, ready_meta}          <= {ready_meta, ready};
    end

  wire request = tune_sync & ~tune_last;

  // ----------------------------------------------------------------------
  // Search
  // ----------------------------------------------------------------------
  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic [2:0]            step;

  // trim is the offset from the reset code, so the code is trim with its
  // top bit inverted
  wire [6:0] code      = trim ^ 7'h40;
  wire [6:0] trial_bit = 7'h40 >> step;
  wire [6:0] kept      = cmp ? code : code & ~trial_bit;
  wire [6:0] next_code = (step == 3'd6) ? kept : kept | (trial_bit >> 1);
  wire [6:0] last_code = (cmp && code != 7'h7f) ? code + 7'd1 : code;

  wire [COUNT_BITS-1:0] next_count = count + 1'b1;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      state  <= START;
      count  <= '0;
      step   <= 3'd0;
      trim   <= 7'd0;
      en     <= 1'b0;
      reset  <= 1'b0;
      chop   <= 1'b0;
      strobe <= 1'b0;
      done   <= 1'b0;
    end else if (request || state == START) begin
      state  <= WAIT;
      count  <= '0;
      step   <= 3'd0;
      trim   <= 7'd0;
      en     <= 1'b1;
      reset  <= 1'b0;
      chop   <= 1'b0;
      strobe <= 1'b0;
      done   <= 1'b0;
    end else begin
      case (state)

        // Master start-up, then the first step at code 64
        WAIT:
          if (count == COUNT_BITS'(WAIT_PERIODS - 1)) begin
            if (ready_sync) begin
              state <= SEARCH;
              count <= '0;
              reset <= 1'b1;
            end
          end else begin
            count <= next_count;
          end

        // One step: reset, two half windows, strobe
        SEARCH:
          if (count == COUNT_BITS'(STEP_PERIODS - 1)) begin
            count  <= '0;
            strobe <= 1'b0;
            if (step == 3'd7) begin
              state <= HOLD;
              trim  <= last_code ^ 7'h40;
              en    <= 1'b0;
              done  <= 1'b1;
            end else begin
              step  <= step + 3'd1;
              trim  <= next_code ^ 7'h40;
              reset <= 1'b1;
            end
          end else begin
            count  <= next_count;
            reset  <= next_count < COUNT_BITS'(RESET_PERIODS);
            chop   <= next_count >= COUNT_BITS'(RESET_PERIODS + HALF_WINDOW)
                   && next_count <  COUNT_BITS'(RESET_PERIODS + 2 * HALF_WINDOW);
            strobe <= next_count == COUNT_BITS'(STEP_PERIODS - 1);
          end

        default: ;

      endcase
    end

endmodule
