// ----------------------------------------------------------------------
// logic_broken.sv  Tuning logic that does not compile
// ----------------------------------------------------------------------

module lavbiq_tune (
  input  logic       clk,
  output logic [6:0] trim
);
  always_ff @(posedge clk) trim <= trim +
endmodule
