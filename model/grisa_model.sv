// The channel in the model: the sequencer's RTL driving the real-number analog top
`timescale 1ps / 1ps

module grisa_model (
  input  real        vdd,
  input  real        vcm,
  input  real        vrefp,
  input  real        vrefn,
  input  real        inp,
  input  real        inn,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       test,
  input  logic [3:0] dly,
  output logic       trk,
  output logic       cmpc,
  output logic [4:0] cp,
  output logic [4:0] cn,
  output logic       amp_go,
  output logic       rst_amp,
  output logic       cmpf,
  output logic [6:0] fp,
  output logic [6:0] fn,
  output logic       ccmp,
  output logic       fcmp,
  output logic [9:0] dout,
  output logic       dvalid
);

  grisa_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .en(en), .test(test), .ccmp(ccmp), .fcmp(fcmp),
    .trk(trk), .cmpc(cmpc), .cp(cp), .cn(cn), .amp_go(amp_go), .rst_amp(rst_amp),
    .cmpf(cmpf), .fp(fp), .fn(fn), .dout(dout), .dvalid(dvalid)
  );

  grisa_analog_model analog (
    .vdda(vdd), .vddd(vdd), .vss(0.0), .inp(inp), .inn(inn), .vcm(vcm), .vrefp(vrefp),
    .vrefn(vrefn), .dly(dly), .trk(trk), .cmpc(cmpc), .cp(cp), .cn(cn), .amp_go(amp_go),
    .rst_amp(rst_amp), .cmpf(cmpf), .fp(fp), .fn(fn), .ccmp(ccmp), .fcmp(fcmp)
  );

endmodule
