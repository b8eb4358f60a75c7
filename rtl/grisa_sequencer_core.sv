// The core runs one 20-cycle conversion after another on the rising edge of clk_n, which is
// the falling edge of the bench clock. A cycle counter decides when each control line moves,
// the decisions are registered on the same edges, and the output register loads the clipped
// sum 64 C + F - 128 at the end of cycle 18. In test mode, which is sampled once at the start
// of a conversion, the coarse decisions are replaced by a fixed step of one coarse LSB.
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
  localparam logic [4:0] LAST_COARSE = 5'd7;
  localparam logic [4:0] AMPLIFY = 5'd9;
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

  // Mode of the conversion that starts on this edge
  logic test_run;

  always_ff @(posedge clk_n or negedge running) begin
    if (!running) test_run <= 1'b0;
    else if (cycle == LAST_CYCLE) test_run <= test;
  end

  // Phase controls
  // rst_amp is high for cycle 19 and whenever the core is held, and it also clears both
  // comparators' latches. Because the output register takes f8 straight from the fine
  // comparator on the edge that raises rst_amp, that clear must arrive after the register's
  // hold time, which the clock-to-output delay and the analog top's buffers give.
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
      cmpc_en <= !test_run && next_cycle >= FIRST_COARSE && next_cycle <= LAST_COARSE;
      cmpf_en <= next_cycle >= FIRST_FINE && next_cycle <= LOAD_CYCLE;
      amp_go  <= next_cycle >= AMPLIFY && next_cycle <= LOAD_CYCLE;
      rst_amp <= next_cycle == LAST_CYCLE;
    end
  end

  assign cmpc = ~clk_n & cmpc_en;
  assign cmpf = ~clk_n & cmpf_en;

  // Test-mode coarse code: b1 to b4 step between 1000 and 0111 and both halves of b5 rest,
  // which puts the DAC half a unit above or below a shorted input.
  logic step_up;
  logic [4:0] test_p;
  logic [4:0] test_n;

  assign test_p = step_up ? 5'b00001 : 5'b01110;
  assign test_n = step_up ? 5'b01110 : 5'b00001;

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
          cp[j] <= test_run ? test_p[j] : ccmp;
          cn[j] <= test_run ? test_n[j] : !ccmp;
        end
      end
    end
  end

  // Fine decision slots
  // At the slow corner the fine comparator decides late in the high phase, so fcmp must
  // reach each register through a single multiplexer, whose select is decoded from the
  // cycle counter early in the cycle.
  logic [6:0] fine_slot;
  logic fine_clear;

  always_comb begin
    for (int j = 0; j < 7; j++) fine_slot[j] = cycle == FIRST_FINE + 5'(j);
    fine_clear = cycle == LOAD_CYCLE;
  end

  // Fine decisions, kept in fp (f1 in bit 0) up to the edge that loads dout
  always_ff @(posedge clk_n or negedge running) begin
    if (!running) begin
      fp <= '0;
      fn <= '0;
    end else begin
      for (int j = 0; j < 7; j++) begin
        if (fine_slot[j]) begin
          fp[j] <= fcmp;
          fn[j] <= !fcmp;
        end else if (fine_clear) begin
          fp[j] <= 1'b0;
          fn[j] <= 1'b0;
        end
      end
    end
  end

  // Output code
  // f8 comes straight from the comparator, because dout loads on the edge that decides it.
  // The sum with f8 low is even, so f8 can't carry and falls on the same side of both clip
  // bounds either way. Only dout[0] waits for fcmp, through one multiplexer.
  logic [4:0] coarse_sum;
  logic [6:0] fine_upper;
  logic [11:0] raw_even;
  logic [9:0] word;
  logic word_clipped;

  assign coarse_sum = {1'b0, cp[0], 3'b000} + {2'b00, cp[1], 2'b00}
                    + {3'b000, cp[2], 1'b0} + {4'b0000, cp[3]} + {4'b0000, cp[4]};
  assign fine_upper = {fp[0], fp[1], fp[2], fp[3], fp[4], fp[5], fp[6]};
  assign raw_even = {1'b0, coarse_sum, 6'b000000} + {4'b0000, fine_upper, 1'b0};

  always_comb begin
    word_clipped = 1'b1;
    if (test_run) begin
      word = {1'b0, step_up, fine_upper, 1'b0};
      word_clipped = 1'b0;
    end else if (raw_even < 12'd128) begin
      word = 10'd0;
    end else if (raw_even > 12'd1151) begin
      word = 10'd1023;
    end else begin
      word = 10'(raw_even - 12'd128);
      word_clipped = 1'b0;
    end
  end

  // A normal conversion sets step_up, so test mode always begins with a step up.
  always_ff @(posedge clk_n or negedge running) begin
    if (!running) begin
      dout    <= '0;
      dvalid  <= 1'b0;
      step_up <= 1'b1;
    end else begin
      dvalid <= cycle == LOAD_CYCLE;
      if (cycle == LOAD_CYCLE) begin
        dout    <= {word[9:1], word_clipped ? word[0] : fcmp};
        step_up <= !test_run || !step_up;
      end
    end
  end

endmodule
