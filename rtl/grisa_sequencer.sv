// GRISA conversion sequencer, clock gate and core
`timescale 1ps / 1ps

module grisa_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       test,
  input  logic       ccmp,
  input  logic       fcmp,
  output logic       trk,
  output logic       cmpc,
  output logic [4:0] cp,
  output logic [4:0] cn,
  output logic       amp_go,
  output logic       rst_amp,
  output logic       cmpf,
  output logic [6:0] fp,
  output logic [6:0] fn,
  output logic [9:0] dout,
  output logic       dvalid
);

  logic clk_n;

  // Synthesis keeps the gate as one kit cell, so the clock stops here while en is low.
`ifdef SYNTHESIS
  sg13g2_nand2_1 clock_gate (.A(clk), .B(en), .Y(clk_n));
`else
  assign clk_n = ~(clk & en);
`endif

  grisa_sequencer_core core (
    .clk_n  (clk_n),
    .rst_n  (rst_n),
    .en     (en),
    .test   (test),
    .ccmp   (ccmp),
    .fcmp   (fcmp),
    .trk    (trk),
    .cmpc   (cmpc),
    .cp     (cp),
    .cn     (cn),
    .amp_go (amp_go),
    .rst_amp(rst_amp),
    .cmpf   (cmpf),
    .fp     (fp),
    .fn     (fn),
    .dout   (dout),
    .dvalid (dvalid)
  );

endmodule
