// =============================================================================
// seq.sv
// Frame sequencer of the readout channel
// =============================================================================
`timescale 1ns / 1ps

module seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [1:0] settle,
  output logic       ready,
  output logic       valid,
  output logic       en_a,
  output logic       hold,
  output logic       bleed,
  output logic       rst,
  output logic       clamp,
  output logic       smp
);

  // ---------------------------------------------------------------------------
  // Frame timing in clock cycles
  // ---------------------------------------------------------------------------
  localparam int WAKE_CYCLES  = 20;
  localparam int SAMPLE_PHASE = 100;   // smp opens half a cycle after this phase starts
  localparam int RESET_PHASE  = 101;   // rst closes
  localparam int CLAMP_PHASE  = 108;   // clamp and smp close again
  localparam int FRAME_CYCLES = 110;

  typedef enum logic [2:0] {
    OFF    = 3'd0,
    WAKE   = 3'd1,
    SETTLE = 3'd2,
    RUN    = 3'd3,
    LEAVE  = 3'd4
  } state_t;

  state_t      state, state_next;
  logic [10:0] count, count_next, settle_last;
  logic        first, first_next;
  logic        en_meta, en_sync, started;
  logic        gclk;

  // EN synchroniser
  // The first stage is a latch on the free clock, open while CLK is high and
  // cleared by RST_N, so EN reaches the clock gate only through it. It moves
  // only while the gate's latch is closed, and a value caught metastable at a
  // falling edge has the low half-cycle to settle before the gate and the
  // second stage sample it. The same latch carries the first count's request
  // until the gated clock has started, so the release of RST_N opens the gate
  // half a cycle or more after every flop has left reset. RST_N keeps that
  // request off the latch input in reset, where it costs 5.6 nA with CLK
  // running.
  sync_latch u_en_meta (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (en | (first & rst_n & !started)),
    .q     (en_meta)
  );

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync <= 1'b0;
      started <= 1'b0;
    end else begin
      en_sync <= en_meta & started;
      started <= 1'b1;
    end
  end

  // Input clock gate
  // The gate stays open until the power-down entry has finished and both
  // synchroniser stages are low, so a short EN pulse is never left half-way
  // in the synchroniser, and after reset until the electrode has had one
  // settle count on hold. It is shut during reset.
  clock_gate u_gate (
    .clk    (clk),
    .enable (en_meta | en_sync | (first & started) | (state != OFF)),
    .gclk   (gclk)
  );

  // Settle count, chosen for the electrode
  always_comb begin
    case (settle)
      2'd0:    settle_last = 11'd63;
      2'd1:    settle_last = 11'd159;
      2'd2:    settle_last = 11'd479;
      default: settle_last = 11'd1279;
    endcase
  end


  // ---------------------------------------------------------------------------
  // State machine
  // ---------------------------------------------------------------------------
  always_comb begin
    state_next = state;
    count_next = count + 11'd1;
    first_next = first;

    case (state)
      // The electrode may start far from VREF after power-up. Hold must then
      // stay on for one settle count before the usual wake, counted in
      // power-down or, when EN comes first, at the start of the first wake.
      OFF: begin
        if (en_sync) begin
          state_next = WAKE;
          count_next = '0;
        end else if (!first) begin
          count_next = '0;
        end else if (count == settle_last) begin
          count_next = '0;
          first_next = 1'b0;
        end
      end

      WAKE: begin
        if (!en_sync) begin
          state_next = LEAVE;
        end else if (first) begin
          if (count == settle_last) begin
            count_next = '0;
            first_next = 1'b0;
          end
        end else if (count == 11'(WAKE_CYCLES - 1)) begin
          state_next = SETTLE;
          count_next = '0;
        end
      end

      SETTLE: begin
        if (!en_sync) begin
          state_next = LEAVE;
        end else if (count == settle_last) begin
          state_next = RUN;
          count_next = '0;
        end
      end

      RUN: begin
        if (!en_sync) begin
          state_next = LEAVE;
        end else if (count == 11'(FRAME_CYCLES - 1)) begin
          count_next = '0;
        end
      end

      LEAVE: begin
        state_next = OFF;
        count_next = '0;
      end

      default: begin
        state_next = OFF;
        count_next = '0;
      end
    endcase
  end

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      count <= '0;
      first <= 1'b1;
    end else begin
      state <= state_next;
      count <= count_next;
      first <= first_next;
    end
  end

  // ---------------------------------------------------------------------------
  // Rising-edge controls
  // ---------------------------------------------------------------------------
  // bleed sinks a small current from SN for the first half of the settle
  // count, so the regulating NMOS conducts whatever the sign of the OTA's
  // offset, and the loop has the second half to recover before the first frame.
  logic in_frame_next;
  assign in_frame_next = (state_next == RUN);

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      en_a  <= 1'b0;
      hold  <= 1'b1;
      bleed <= 1'b0;
      rst   <= 1'b1;
      ready <= 1'b0;
      valid <= 1'b0;
    end else begin
      en_a  <= (state_next != OFF);
      hold  <= !(state_next == SETTLE || in_frame_next);
      bleed <= (state_next == SETTLE) && count_next <= (settle_last >> 1);
      rst   <= !(in_frame_next && count_next < 11'(RESET_PHASE));
      ready <= in_frame_next;
      valid <= in_frame_next && count_next >= 11'(RESET_PHASE) && count_next < 11'(CLAMP_PHASE);
    end
  end

  // ---------------------------------------------------------------------------
  // Falling-edge controls
  // ---------------------------------------------------------------------------
  // The clamp opens half a cycle after the reset, and the sample opens half a
  // cycle before the reset closes, so both sit on falling edges.
  logic in_frame;
  assign in_frame = (state == RUN);

  always_ff @(negedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      clamp <= 1'b1;
      smp   <= 1'b1;
    end else begin
      clamp <= !(in_frame && count < 11'(CLAMP_PHASE));
      smp   <= !(in_frame && count >= 11'(SAMPLE_PHASE) && count < 11'(CLAMP_PHASE));
    end
  end

endmodule


// =============================================================================
// Latch open while the clock is high
// =============================================================================
module sync_latch (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

`ifdef SYNTHESIS
  sg13g2_dlhrq_1 u_cell (
    .Q       (q),
    .D       (d),
    .GATE    (clk),
    .RESET_B (rst_n)
  );
`else
  // Non-blocking, so that a flop on the same edge takes the old value
  always_latch begin
    if (!rst_n)   q <= 1'b0;
    else if (clk) q <= d;
  end
`endif

endmodule


// =============================================================================
// Latch clock gate
// =============================================================================
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_cell (
    .GCLK (gclk),
    .CLK  (clk),
    .GATE (enable)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gclk = clk & enable_latched;
`endif

endmodule
