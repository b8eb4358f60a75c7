// Sequencer core for ngspice d_cosim, ports as bit vectors
`timescale 1ps / 1ps

module grisa_sequencer_cosim (
  input  wire [0:5]  in,
  output wire [0:28] control,
  output wire [0:10] code
);

  // The Icarus shim sets every input to 0 before the processes start, so a reset held
  // from time 0 gives the flip-flops no edge. We therefore present rst_n and en as x
  // until 1 ps, and the change from x makes the edge.
  reg started = 1'b0;
  initial #1 started = 1'b1;

  wire clk_n = in[0];
  wire rst_n = started ? in[1] : 1'bx;
  wire en = started ? in[2] : 1'bx;
  wire test = in[3];
  wire ccmp = in[4];
  wire fcmp = in[5];

  wire trk, cmpc, amp_go, rst_amp, cmpf, dvalid;
  wire [4:0] cp, cn;
  wire [6:0] fp, fn;
  wire [9:0] dout;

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

  // d_cosim connects its first node to the leftmost bit, so the vectors count up from 0.
  // The Icarus shim handles at most 32 bits a port and hangs on a wider one, so the
  // outputs are split in two ports that follow each other in the node list.
  assign control = {trk, cmpc, cp[0], cp[1], cp[2], cp[3], cp[4], cn[0], cn[1], cn[2], cn[3], cn[4],
                    amp_go, rst_amp, cmpf, fp[0], fp[1], fp[2], fp[3], fp[4], fp[5], fp[6],
                    fn[0], fn[1], fn[2], fn[3], fn[4], fn[5], fn[6]};
  assign code = {dout[0], dout[1], dout[2], dout[3], dout[4], dout[5], dout[6], dout[7], dout[8], dout[9],
                 dvalid};

  // Stop the run on any x or z at the ports once the reset has had its edge
  always @(in or control or code) begin
    if ($time > 1 && ^{in, control, code} === 1'bx) begin
      $display("ERROR: x or z at the sequencer ports at %0t ps: in %b control %b code %b",
               $time, in, control, code);
      $finish;
    end
  end

endmodule
