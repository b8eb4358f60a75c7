// The core runs one 20-cycle conversion after another on the rising edge of clk_n, which is
// the falling edge of the bench clock. A cycle counter decides when each control line moves,
// the decisions are registered on the same edges, and the output register loads the clipped
// sum 64 C + F - 128 at the end of cycle 18. Comparator clocks are the high phase of clk
// gated by enables that only change while clk is low.
`timescale 1ps / 1ps

module grisa_sequencer_core (
  input  logic       clk_n,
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

  localparam logic [4:0] LAST_CYCLE = 5'd19;
  localparam logic [4:0] FIRST_COARSE = 5'd3;
  localparam logic [4:0] FIRST_FINE = 5'd11;
  localparam logic [4:0] LOAD_CYCLE = 5'd18;

  // Reset release
  logic hold_n;
  logic [1:0] release_sync;

  assign hold_n = rst_n & en;

  always_ff @(posedge clk_n or negedge hold_n) begin
    if (!hold_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  logic running;
  assign running = release_sync[1];

  // Cycle counter
  logic [4:0] cycle;
  logic [4:0] next_cycle;

  assign next_cycle = (cycle == LAST_CYCLE) ? 5'd0 : cycle + 5'd1;

  always_ff @(posedge clk_n or negedge running) begin
    if (!running) cycle <= LAST_CYCLE;
    else cycle <= next_cycle;
  end

  // Phase controls
  logic cmpc_en;
  logic cmpf_en;

  always_ff @(posedge clk_n or negedge running) begin
    if (!running) begin
      trk     <= 1'b0;
      cmpc_en <= 1'b0;
      cmpf_en <= 1'b0;
      amp_go  <= 1'b0;
      rst_amp <= 1'b1;
    end else begin
      trk     <= next_cycle < FIRST_COARSE;
      cmpc_en <= next_cycle >= FIRST_COARSE && next_cycle <= 5'd7;
      cmpf_en <= next_cycle >= FIRST_FINE && next_cycle <= LOAD_CYCLE;
      amp_go  <= next_cycle >= 5'd9 && next_cycle <= LOAD_CYCLE;
      rst_amp <= next_cycle <= 5'd7 || next_cycle == LAST_CYCLE;
    end
  end

  assign cmpc = ~clk_n & cmpc_en;
  assign cmpf = ~clk_n & cmpf_en;

  // Test-mode coarse pattern, sum 9 then sum 7
  logic step_up;
  logic [4:0] test_bits;

  assign test_bits = step_up ? 5'b01001 : 5'b01110;

  // Coarse decisions, kept in cp (b1 in bit 0) up to the edge that loads dout
  always_ff @(posedge clk_n or negedge running) begin
    if (!running) begin
      cp <= '0;
      cn <= '0;
    end else if (cycle == LOAD_CYCLE) begin
      cp <= '0;
      cn <= '0;
    end else begin
      for (int j = 0; j < 5; j++) begin
        if (cycle == FIRST_COARSE + 5'(j)) begin
          cp[j] <= test ? test_bits[j] : ccmp;
          cn[j] <= test ? !test_bits[j] : !ccmp;
        end
      end
    end
  end

  // Fine decisions, kept in fp (f1 in bit 0) in the same way
  always_ff @(posedge clk_n or negedge running) begin
    if (!running) begin
      fp <= '0;
      fn <= '0;
    end else if (cycle == LOAD_CYCLE) begin
      fp <= '0;
      fn <= '0;
    end else begin
      for (int j = 0; j < 7; j++) begin
        if (cycle == FIRST_FINE + 5'(j)) begin
          fp[j] <= fcmp;
          fn[j] <= !fcmp;
        end
      end
    end
  end

  // Output code
  logic [4:0] coarse_sum;
  logic [7:0] fine_code;
  logic [11:0] raw_code;
  logic [9:0] clipped;

  assign coarse_sum = {1'b0, cp[0], 3'b000} + {2'b00, cp[1], 2'b00}
                    + {3'b000, cp[2], 1'b0} + {4'b0000, cp[3]} + {4'b0000, cp[4]};

  // f8 is taken straight from the comparator, because dout loads on the edge that decides it.
  assign fine_code = {fp[0], fp[1], fp[2], fp[3], fp[4], fp[5], fp[6], fcmp};
  assign raw_code = {1'b0, coarse_sum, 6'b000000} + {4'b0000, fine_code};

  always_comb begin
    if (raw_code < 12'd128) clipped = 10'd0;
    else if (raw_code > 12'd1151) clipped = 10'd1023;
    else clipped = 10'(raw_code - 12'd128);
  end

  always_ff @(posedge clk_n or negedge running) begin
    if (!running) begin
      dout    <= '0;
      dvalid  <= 1'b0;
      step_up <= 1'b1;
    end else begin
      dvalid <= cycle == LOAD_CYCLE;
      if (cycle == LOAD_CYCLE) begin
        dout <= test ? {1'b0, step_up, fine_code} : clipped;
        if (test) step_up <= !step_up;
      end
    end
  end

endmodule
