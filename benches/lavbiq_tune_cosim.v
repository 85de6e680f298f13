// ----------------------------------------------------------------------
// lavbiq_tune_cosim.v  Tuning logic with one vector each way
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// ngspice's Verilator build reorders named ports, so the logic's pins are
// packed into one input and one output vector. d_cosim lists each vector
// from its top bit down:
//   inputs   cmp ready tune rst_n clk                              in[4:0]
//   outputs  done strobe chop reset en trim6 trim5 ... trim0        out[11:0]
// The file is plain Verilog with a .v name, because ngspice's vlnggen
// names its library after the first .v file that it is given.
module lavbiq_tune_cosim (
  input  wire [4:0]  in,
  output wire [11:0] out
);

  lavbiq_tune tune (
    .clk    (in[0]),
    .rst_n  (in[1]),
    .tune   (in[2]),
    .ready  (in[3]),
    .cmp    (in[4]),
    .trim   (out[6:0]),
    .en     (out[7]),
    .reset  (out[8]),
    .chop   (out[9]),
    .strobe (out[10]),
    .done   (out[11])
  );

endmodule
