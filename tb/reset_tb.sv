// =============================================================================
// reset_tb.sv
// Sequencer outputs known through and after reset
// =============================================================================
`timescale 1ns / 1ps

module reset_tb;

  localparam realtime PERIOD      = 1000.0;   // 1 MHz bench clock
  localparam int      RESET_END   = 20;       // cycles of RST_N low from time zero
  localparam int      SECOND_LOW  = 700;      // RST_N again, in a frame
  localparam int      SECOND_END  = 720;
  localparam int      EN_LOW      = 420;      // power-down and wake between the resets
  localparam int      EN_HIGH     = 480;
  localparam int      LAST_CYCLE  = 1100;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en = 1'b1;
  logic [1:0] settle = 2'd0;
  logic       ready, valid, en_a, hold, bleed, rst, clamp, smp;

  seq dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .en     (en),
    .settle (settle),
    .ready  (ready),
    .valid  (valid),
    .en_a   (en_a),
    .hold   (hold),
    .bleed  (bleed),
    .rst    (rst),
    .clamp  (clamp),
    .smp    (smp)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // Inputs change a quarter cycle after a rising edge, away from both edges.
  task automatic at_cycle(input int cycle);
    #(cycle * PERIOD + PERIOD / 4 - $realtime);
  endtask

  // ---------------------------------------------------------------------------
  // Unknown outputs
  // ---------------------------------------------------------------------------
  localparam int OUTPUTS = 8;
  string   names [OUTPUTS] = '{"READY", "VALID", "en_a", "hold", "bleed", "rst", "clamp", "smp"};
  logic    values [OUTPUTS];
  bit      unknown [OUTPUTS];
  realtime first_seen [OUTPUTS];
  bit      ran_frame = 1'b0;

  assign values = '{ready, valid, en_a, hold, bleed, rst, clamp, smp};

  // Samples fall a quarter cycle after every clock edge, from 250 ns on, so
  // the reset state is judged from the first clock edge onwards.
  initial begin
    #(PERIOD / 4);
    forever begin
      for (int i = 0; i < OUTPUTS; i++)
        if ($isunknown(values[i]) && !unknown[i]) begin
          unknown[i]    = 1'b1;
          first_seen[i] = $realtime;
        end
      if (ready === 1'b1) ran_frame = 1'b1;
      #(PERIOD / 2);
    end
  end

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  initial begin
    int count;

    // RST_N goes from unknown to low at time zero, as at power-up. The RTL's
    // resets are edge-triggered and the clock gate is shut in reset, so a
    // level set before time zero would leave every RTL flop unknown.
    rst_n = 1'b0;
    at_cycle(RESET_END);
    rst_n = 1'b1;
    at_cycle(EN_LOW);
    en = 1'b0;
    at_cycle(EN_HIGH);
    en = 1'b1;
    at_cycle(SECOND_LOW);
    rst_n = 1'b0;
    at_cycle(SECOND_END);
    rst_n = 1'b1;
    at_cycle(LAST_CYCLE);

    // A netlist that never reaches a frame tells nothing about its outputs.
    if (!ran_frame)
      $fatal(1, "reset_tb: READY never rose, the sequencer did not run");

    count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i]) begin
        count++;
        $display("unknown: %s at %0.0f ns", names[i], first_seen[i]);
      end
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
