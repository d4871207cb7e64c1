// =============================================================================
// seq_tb.sv
// Self-checking testbench of the sequencer around the model
// =============================================================================
`timescale 1ns / 1ps

module seq_tb;

  // ---------------------------------------------------------------------------
  // Bench settings
  // ---------------------------------------------------------------------------
  localparam realtime PERIOD       = 1000.0;   // 1 MHz bench clock, rising edge n at n us
  localparam int      WAKE_CYCLES  = 20;
  localparam int      FRAME_CYCLES = 110;
  localparam real     FULL_SCALE   = 50e-9;

  // 5 pC on 4 pF swings the integrator 1.25 V. The CDS divider and the
  // junctions on INT take about 6% of that, and the band leaves room for the
  // model's fit. A clamp that never opens reads near zero, and a sample taken
  // on the edge that closes the reset reads about 0.2 V low.
  localparam real     SWING_MIN    = 1.10;
  localparam real     SWING_MAX    = 1.35;

  localparam int      HISTORY      = 40000;
  localparam int      FRAMES_KEPT  = 200;

  // ---------------------------------------------------------------------------
  // Model
  // ---------------------------------------------------------------------------
  real        vdd = 3.3, vdd_dig = 1.2, vss = 0.0, vref = 0.45;
  real        i_we = FULL_SCALE;
  real        vout;
  logic       clk = 1'b0;
  logic       rst_n;
  logic       en = 1'b0;
  logic [1:0] settle = 2'd0;
  logic       ready, valid;

  horpot_model dut (
    .VDD     (vdd),
    .VDD_DIG (vdd_dig),
    .VSS     (vss),
    .VREF    (vref),
    .WE      (i_we),
    .VOUT    (vout),
    .CLK     (clk),
    .RST_N   (rst_n),
    .EN      (en),
    .SETTLE  (settle),
    .READY   (ready),
    .VALID   (valid)
  );

  initial begin
    #(PERIOD);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // ---------------------------------------------------------------------------
  // Line history
  // ---------------------------------------------------------------------------
  // Every change of the outputs and of the sequencer's own lines is kept with
  // its time, and the checks read this record after each step.
  localparam int READY = 0, VALID = 1, EN_A = 2, HOLD = 3, BLEED = 4, RST = 5,
                 CLAMP = 6, SMP = 7, GCLK = 8, FIRST = 9, LINES = 10;
  localparam int OUTPUTS = 8;

  string names [LINES] = '{"READY", "VALID", "en_a", "hold", "bleed", "rst", "clamp", "smp",
                           "gclk", "first"};

  wire [LINES-1:0] lines = {dut.u_seq.first, dut.u_seq.gclk, dut.u_seq.smp, dut.u_seq.clamp,
                            dut.u_seq.rst, dut.u_seq.bleed, dut.u_seq.hold, dut.u_seq.en_a,
                            valid, ready};

  real  change_time  [LINES][HISTORY];
  logic change_value [LINES][HISTORY];
  int   change_count [LINES];
  logic last_value   [LINES];
  bit   history_full = 1'b0;

  always @(lines)
    for (int i = 0; i < LINES; i++)
      if (lines[i] !== last_value[i]) begin
        last_value[i] = lines[i];
        if (change_count[i] < HISTORY) begin
          change_time[i][change_count[i]]  = $realtime / PERIOD;
          change_value[i][change_count[i]] = lines[i];
          change_count[i]++;
        end else begin
          history_full = 1'b1;
        end
      end

  function automatic logic value_at(int line, real cycle);
    for (int j = change_count[line] - 1; j >= 0; j--)
      if (change_time[line][j] <= cycle) return change_value[line][j];
    return 1'bx;
  endfunction

  // first change of a line to a value after a given cycle, or -1
  function automatic real change_after(int line, logic value, real cycle);
    real found = -1.0;
    for (int j = change_count[line] - 1; j >= 0 && change_time[line][j] > cycle; j--)
      if (change_value[line][j] === value) found = change_time[line][j];
    return found;
  endfunction

  function automatic int changes_between(int line, real from, real to);
    int count = 0;
    for (int j = change_count[line] - 1; j >= 0 && change_time[line][j] > from; j--)
      if (change_time[line][j] <= to) count++;
    return count;
  endfunction

  function automatic int rises_between(int line, real from, real to);
    int count = 0;
    for (int j = change_count[line] - 1; j >= 0 && change_time[line][j] > from; j--)
      if (change_time[line][j] <= to && change_value[line][j] === 1'b1) count++;
    return count;
  endfunction

  // ---------------------------------------------------------------------------
  // Output swing of every frame
  // ---------------------------------------------------------------------------
  // VOUT is read a quarter cycle after the clamp opens and two and a quarter
  // cycles after the reset closes, while the sample is held.
  real frame_clamp [FRAMES_KEPT];
  real frame_swing [FRAMES_KEPT];
  int  frames_seen = 0;

  initial forever begin
    real opened, top;

    @(negedge dut.u_seq.clamp);
    opened = $realtime / PERIOD;
    #(PERIOD / 4);
    top = vout;
    @(posedge dut.u_seq.rst);
    #(2 * PERIOD + PERIOD / 4);
    if (frames_seen < FRAMES_KEPT) begin
      frame_clamp[frames_seen] = opened;
      frame_swing[frames_seen] = top - vout;
      frames_seen++;
    end
  end

  localparam real NO_SWING = -1000.0;

  function automatic real swing_of(real clamp_cycle);
    for (int j = frames_seen - 1; j >= 0; j--)
      if (frame_clamp[j] > clamp_cycle - 0.01 && frame_clamp[j] < clamp_cycle + 0.01)
        return frame_swing[j];
    return NO_SWING;
  endfunction

  // ---------------------------------------------------------------------------
  // EN in every state
  // ---------------------------------------------------------------------------
  localparam int STATES = 5;   // OFF, WAKE, SETTLE, RUN, LEAVE as coded in the RTL
  string state_names [STATES] = '{"OFF", "WAKE", "SETTLE", "RUN", "LEAVE"};
  bit    en_toggled [STATES][2];

  always @(en)
    if (rst_n === 1'b1 && dut.u_seq.state < STATES && !$isunknown(en))
      en_toggled[dut.u_seq.state][en] = 1'b1;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  int failures = 0;
  int checks   = 0;

  function automatic void check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at cycle %0.2f: %s", $realtime / PERIOD, what);
    end
  endfunction

  function automatic bit same(real a, real b);
    return a > b - 0.01 && a < b + 0.01;
  endfunction

  function automatic string edge_name(logic value);
    return value ? "rises" : "falls";
  endfunction

  // a line's first change to a value after cycle `after' must fall at `expected'
  function automatic void expect_change(string step, int line, logic value, real after,
                                        real expected);
    real seen = change_after(line, value, after);
    if (seen < 0)
      check(1'b0, $sformatf("%s: %s never %s after cycle %0.2f, expected at %0.2f",
                            step, names[line], edge_name(value), after, expected));
    else
      check(same(seen, expected), $sformatf("%s: %s %s at cycle %0.2f, expected %0.2f",
                                            step, names[line], edge_name(value), seen,
                                            expected));
  endfunction

  function automatic void expect_level(string step, int line, logic value, real cycle);
    logic seen = value_at(line, cycle);
    check(seen === value, $sformatf("%s: %s is %b at cycle %0.2f, expected %b",
                                    step, names[line], seen, cycle, value));
  endfunction

  function automatic void expect_steady(string step, int line, real from, real to);
    int count = changes_between(line, from, to);
    check(count == 0, $sformatf("%s: %s changes %0d times between cycles %0.2f and %0.2f",
                                step, names[line], count, from, to));
  endfunction

  // power-down code: en_a and bleed low, hold, rst, clamp and smp high,
  // READY and VALID low
  localparam logic [OUTPUTS-1:0] POWER_DOWN = 8'b1110_1000;   // smp down to READY

  function automatic void expect_power_down(string step, real cycle);
    for (int i = 0; i < OUTPUTS; i++) expect_level(step, i, POWER_DOWN[i], cycle);
  endfunction

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // Inputs change a quarter cycle after a rising edge, while CLK is high. A
  // step that starts at cycle n changes EN at n + 1/4, the synchroniser's
  // latch holds it from the falling edge at n + 1/2, its flop takes it at edge
  // n + 1 and the state machine acts at edge n + 2. EN changed at n + 3/4,
  // while CLK is low, passes the latch at edge n + 1, so the state machine
  // acts at edge n + 3.
  localparam int LATENCY_HIGH = 2;
  localparam int LATENCY_LOW  = 3;

  function automatic int settle_cycles(int code);
    case (code)
      0:       return 64;
      1:       return 160;
      2:       return 480;
      default: return 1280;
    endcase
  endfunction

  function automatic int now_cycle();
    return int'($floor($realtime / PERIOD));
  endfunction

  task automatic run_to(real cycle);
    if (cycle * PERIOD > $realtime) #(cycle * PERIOD - $realtime);
  endtask

  // EN changes at cycle n + 1/4
  task automatic drive_en(input logic value, input int n);
    run_to(n + 0.25);
    en = value;
  endtask

  // EN changes at cycle n + 3/4, while CLK is low
  task automatic drive_en_low_phase(input logic value, input int n);
    run_to(n + 0.75);
    en = value;
  endtask

  // ---------------------------------------------------------------------------
  // Sequences
  // ---------------------------------------------------------------------------
  // Wake-up from en_a rising at cycle `start': hold for 20 cycles, and for
  // one settle count more while the first count after reset is pending, then
  // the settle count with hold low and bleed on for its first half. Returns
  // the cycle of the first frame's reset release.
  task automatic expect_wake(input string step, input real start, input int code,
                             input bit first_pending, output real frame);
    int  count = settle_cycles(code);
    real hold_low = start + WAKE_CYCLES + (first_pending ? count : 0);

    frame = hold_low + count;
    run_to(frame + 0.25);

    expect_change(step, EN_A, 1'b1, start - 3, start);
    for (int line = READY; line < GCLK; line++)
      if (line != EN_A) expect_level(step, line, POWER_DOWN[line], start + 0.25);
    expect_steady(step, EN_A, start, frame + 0.25);
    expect_change(step, HOLD, 1'b0, start, hold_low);
    expect_steady(step, HOLD, start, hold_low - 0.5);
    expect_steady(step, HOLD, hold_low, frame + 0.25);
    expect_change(step, BLEED, 1'b1, start, hold_low);
    expect_change(step, BLEED, 1'b0, hold_low, hold_low + count / 2);
    expect_steady(step, BLEED, hold_low + count / 2, frame + 0.25);
    expect_change(step, RST, 1'b0, start, frame);
    expect_steady(step, RST, start, frame - 0.5);
    expect_change(step, READY, 1'b1, start, frame);
    expect_steady(step, CLAMP, start, frame);
    expect_steady(step, SMP, start, frame);
    expect_steady(step, VALID, start, frame + 0.25);
    if (first_pending)
      expect_change(step, FIRST, 1'b0, start, start + count);
  endtask

  // One whole frame from the reset release at cycle k. With `next' set the
  // next frame must start 110 cycles later.
  task automatic expect_frame(input string step, input real k, input bit next);
    real swing;

    run_to(k + FRAME_CYCLES + 0.25);

    check(same(k, $floor(k + 0.5)), $sformatf("%s: frame starts off a rising edge, at %0.2f",
                                              step, k));
    expect_level(step, READY, 1'b1, k + 0.25);
    expect_level(step, VALID, 1'b0, k + 0.25);
    expect_level(step, EN_A, 1'b1, k + 0.25);
    expect_level(step, HOLD, 1'b0, k + 0.25);
    expect_level(step, BLEED, 1'b0, k + 0.25);

    expect_change(step, CLAMP, 1'b0, k, k + 0.5);
    expect_change(step, SMP, 1'b0, k, k + 100.5);
    expect_change(step, RST, 1'b1, k, k + 101);
    expect_change(step, VALID, 1'b1, k, k + 101);
    expect_change(step, VALID, 1'b0, k, k + 108);
    expect_change(step, CLAMP, 1'b1, k, k + 108.5);
    expect_change(step, SMP, 1'b1, k, k + 108.5);

    expect_steady(step, CLAMP, k + 0.5, k + 108.25);
    expect_steady(step, SMP, k + 100.5, k + 108.25);
    expect_steady(step, RST, k + 101, k + FRAME_CYCLES - 0.25);
    expect_steady(step, CLAMP, k + 108.5, k + FRAME_CYCLES - 0.25);
    expect_steady(step, SMP, k + 108.5, k + FRAME_CYCLES - 0.25);
    expect_steady(step, VALID, k + 108, k + FRAME_CYCLES + 0.25);
    for (int line = READY; line <= BLEED; line++)
      if (line != VALID) expect_steady(step, line, k, k + FRAME_CYCLES + 0.25);

    if (next) expect_change(step, RST, 1'b0, k + 101, k + FRAME_CYCLES);

    swing = swing_of(k + 0.5);
    if (swing == NO_SWING)
      check(1'b0, $sformatf("%s: no output swing for the frame at %0.2f", step, k));
    else
      check(swing >= SWING_MIN && swing <= SWING_MAX,
            $sformatf("%s: output swing %0.4f V at %0.0f nA, expected %0.2f to %0.2f V",
                      step, swing, i_we * 1e9, SWING_MIN, SWING_MAX));
  endtask

  // Power-down entry with hold rising at edge `entry', and rst, READY and
  // VALID in their power-down levels, clamp and smp half a cycle later, and
  // en_a falling one cycle after hold. With `quiet' set, the clock gate must
  // shut and every line stay still for that many cycles.
  task automatic expect_entry(input string step, input int entry, input int quiet);
    run_to(entry + 1.25 + quiet);

    if (value_at(HOLD, entry - 0.25) === 1'b0)
      expect_change(step, HOLD, 1'b1, entry - 0.25, entry);
    expect_level(step, HOLD, 1'b1, entry + 0.25);
    expect_level(step, EN_A, 1'b1, entry + 0.25);
    expect_change(step, EN_A, 1'b0, entry - 0.25, entry + 1);
    expect_level(step, RST, 1'b1, entry + 0.25);
    expect_level(step, READY, 1'b0, entry + 0.25);
    expect_level(step, VALID, 1'b0, entry + 0.25);
    expect_level(step, BLEED, 1'b0, entry + 0.25);
    expect_level(step, CLAMP, 1'b1, entry + 0.75);
    expect_level(step, SMP, 1'b1, entry + 0.75);
    expect_power_down(step, entry + 1.25);

    if (quiet > 0) begin
      for (int line = READY; line < GCLK; line++)
        expect_steady(step, line, entry + 1.25, entry + 1.25 + quiet);
      expect_steady({step, ", clock gate"}, GCLK, entry + 1.75, entry + 1.25 + quiet);
    end
  endtask

  // RST_N asserted at cycle `at': every output takes the power-down code at
  // that instant, and nothing moves while it stays low.
  task automatic reset_in_frame(input string step, input real at, input int cycles);
    run_to(at);
    rst_n = 1'b0;
    run_to(at + cycles);

    for (int line = READY; line < GCLK; line++) begin
      if (value_at(line, at - 0.01) !== POWER_DOWN[line])
        expect_change(step, line, POWER_DOWN[line], at - 0.01, at);
      expect_steady(step, line, at, at + cycles);
    end
    expect_power_down(step, at);
    expect_steady({step, ", clock gate"}, GCLK, at + 0.5, at + cycles);
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  initial begin
    real k;
    int  n;

    // -------------------------------------------------------------------------
    // Power-up with EN low
    // -------------------------------------------------------------------------
    // RST_N goes from unknown to low at time zero, as at power-up.
    rst_n = 1'b0;
    run_to(8.25);
    expect_power_down("reset at power-up", 0.25);
    for (int line = READY; line < GCLK; line++)
      expect_steady("reset at power-up", line, 0.25, 8.25);
    rst_n = 1'b1;

    // the first settle count runs in power-down, then the gate shuts
    run_to(8 + 64 + 40.25);
    expect_change("first count in power-down", FIRST, 1'b0, 8, 8 + 64);
    check(rises_between(GCLK, 8.25, 8 + 64 + 0.25) == 64,
          $sformatf("first count in power-down: %0d gclk edges, expected 64",
                    rises_between(GCLK, 8.25, 8 + 64 + 0.25)));
    expect_steady("first count in power-down, clock gate", GCLK, 8 + 64 + 0.75, now_cycle());
    for (int line = READY; line < GCLK; line++)
      expect_steady("first count in power-down", line, 0.25, now_cycle());

    // -------------------------------------------------------------------------
    // Every settle code: wake, frames and power-down in a frame
    // -------------------------------------------------------------------------
    for (int code = 0; code < 4; code++) begin
      string step;

      step = $sformatf("SETTLE %0d", code);
      settle = code;
      n = now_cycle();
      drive_en(1'b1, n);
      expect_wake({step, " wake"}, n + LATENCY_HIGH, code, 1'b0, k);
      for (int frame = 0; frame < 3; frame++)
        expect_frame($sformatf("%s frame %0d", step, frame), k + frame * FRAME_CYCLES, 1'b1);

      n = int'(k) + 3 * FRAME_CYCLES + 50;
      drive_en(1'b0, n);
      expect_entry({step, " power-down in integration"}, n + LATENCY_HIGH, 40);
    end

    // -------------------------------------------------------------------------
    // EN in every state
    // -------------------------------------------------------------------------
    settle = 2'd0;

    // a one-cycle pulse in power-down gives a wake of two cycles with hold on
    n = now_cycle();
    drive_en(1'b1, n);
    drive_en(1'b0, n + 1);
    expect_entry("EN pulse in power-down", n + 1 + LATENCY_HIGH, 40);
    expect_change("EN pulse in power-down", EN_A, 1'b1, n, n + LATENCY_HIGH);
    expect_steady("EN pulse in power-down", HOLD, n, now_cycle());

    n = now_cycle();
    drive_en(1'b1, n);
    expect_wake("wake after the pulse", n + LATENCY_HIGH, 0, 1'b0, k);
    expect_frame("wake after the pulse, frame", k, 1'b0);
    n = now_cycle();
    drive_en(1'b0, n);
    expect_entry("wake after the pulse, power-down", n + LATENCY_HIGH, 40);

    // down in wake
    n = now_cycle();
    drive_en(1'b1, n);
    drive_en(1'b0, n + 10);
    expect_entry("EN low in wake", n + 10 + LATENCY_HIGH, 40);
    expect_change("EN low in wake", EN_A, 1'b1, n, n + LATENCY_HIGH);
    expect_steady("EN low in wake", HOLD, n, now_cycle());

    // down in settle, while bleed is on
    n = now_cycle();
    drive_en(1'b1, n);
    drive_en(1'b0, n + LATENCY_HIGH + WAKE_CYCLES + 10);
    expect_entry("EN low in settle", n + LATENCY_HIGH + WAKE_CYCLES + 10 + LATENCY_HIGH, 40);
    expect_change("EN low in settle", HOLD, 1'b0, n, n + LATENCY_HIGH + WAKE_CYCLES);
    expect_level("EN low in settle", BLEED, 1'b1,
                 n + LATENCY_HIGH + WAKE_CYCLES + 10 + LATENCY_HIGH - 0.25);

    // down in the hold phase of a frame, while VALID is high
    n = now_cycle();
    drive_en(1'b1, n);
    expect_wake("EN low in the hold phase, wake", n + LATENCY_HIGH, 0, 1'b0, k);
    expect_frame("EN low in the hold phase, frame", k, 1'b1);
    n = int'(k) + FRAME_CYCLES + 103;
    drive_en(1'b0, n);
    expect_level("EN low in the hold phase", VALID, 1'b1, n + 0.25);
    expect_entry("EN low in the hold phase", n + LATENCY_HIGH, 40);

    // one cycle low in wake, settle and a frame, each followed by a fresh wake
    begin : glitches
      string where [3];
      int    offset [3];

      where  = '{"wake", "settle", "frame"};
      offset = '{LATENCY_HIGH + 5, LATENCY_HIGH + WAKE_CYCLES + 5,
                 LATENCY_HIGH + WAKE_CYCLES + 64 + 30};
      for (int i = 0; i < 3; i++) begin
        string step;

        step = {"EN low for one cycle in ", where[i]};
        n = now_cycle();
        drive_en(1'b1, n);
        drive_en(1'b0, n + offset[i]);
        drive_en(1'b1, n + offset[i] + 1);
        expect_entry(step, n + offset[i] + LATENCY_HIGH, 0);
        expect_wake({step, ", wake again"}, n + offset[i] + LATENCY_HIGH + 2, 0, 1'b0, k);
        expect_frame({step, ", frame"}, k, 1'b0);
        n = now_cycle();
        drive_en(1'b0, n);
        expect_entry({step, ", power-down"}, n + LATENCY_HIGH, 40);
      end
    end

    // up again while leaving: en_a low for one cycle, then a fresh wake
    n = now_cycle();
    drive_en(1'b1, n);
    expect_wake("EN high while leaving, wake", n + LATENCY_HIGH, 0, 1'b0, k);
    n = int'(k) + 40;
    drive_en(1'b0, n);
    drive_en(1'b1, n + LATENCY_HIGH);
    expect_entry("EN high while leaving", n + LATENCY_HIGH, 0);
    expect_wake("EN high while leaving, wake again", n + 2 * LATENCY_HIGH, 0, 1'b0, k);
    expect_frame("EN high while leaving, frame", k, 1'b0);

    // down while leaving, after a short return: en_a comes back for two cycles.
    // The return must reach the synchroniser's flop after the edge that starts
    // the leaving, so EN falls again while CLK is low.
    n = now_cycle();
    drive_en(1'b0, n);
    drive_en(1'b1, n + 1);
    drive_en_low_phase(1'b0, n + 2);
    expect_entry("EN low while leaving", n + 2, 0);
    run_to(n + 60.25);
    expect_change("EN low while leaving", EN_A, 1'b1, n + 3, n + 4);
    expect_change("EN low while leaving", EN_A, 1'b0, n + 4, n + 6);
    expect_steady("EN low while leaving", HOLD, n + 2, n + 60);
    expect_power_down("EN low while leaving", n + 6.25);
    for (int line = READY; line < GCLK; line++)
      expect_steady("EN low while leaving", line, n + 6.25, n + 60);
    expect_steady("EN low while leaving, clock gate", GCLK, n + 6.75, n + 60);

    // -------------------------------------------------------------------------
    // EN while CLK is low
    // -------------------------------------------------------------------------
    // From power-down the gated clock must not start before the synchroniser's
    // latch has opened at the next rising edge.
    n = now_cycle();
    drive_en_low_phase(1'b1, n);
    expect_wake("EN high while CLK is low", n + LATENCY_LOW, 0, 1'b0, k);
    check(rises_between(GCLK, n + 0.75, n + 1.75) == 0,
          $sformatf("EN high while CLK is low: %0d gclk edges before edge %0d, expected 0",
                    rises_between(GCLK, n + 0.75, n + 1.75), n + 2));
    expect_change("EN high while CLK is low", GCLK, 1'b1, n + 0.75, n + 2);
    expect_frame("EN high while CLK is low, frame", k, 1'b1);

    // power-down entry from the integration
    n = int'(k) + FRAME_CYCLES + 50;
    drive_en_low_phase(1'b0, n);
    expect_entry("EN low while CLK is low", n + LATENCY_LOW, 40);

    // a one-cycle pulse in power-down gives a wake of two cycles with hold on
    n = now_cycle();
    drive_en_low_phase(1'b1, n);
    drive_en_low_phase(1'b0, n + 1);
    expect_entry("EN pulse while CLK is low", n + 1 + LATENCY_LOW, 40);
    expect_change("EN pulse while CLK is low", EN_A, 1'b1, n, n + LATENCY_LOW);
    expect_steady("EN pulse while CLK is low", HOLD, n, now_cycle());

    // up again while leaving, with the gate running
    n = now_cycle();
    drive_en(1'b1, n);
    expect_wake("EN high while CLK is low and leaving, wake", n + LATENCY_HIGH, 0, 1'b0, k);
    n = int'(k) + 40;
    drive_en(1'b0, n);
    drive_en_low_phase(1'b1, n + LATENCY_HIGH);
    expect_entry("EN high while CLK is low and leaving", n + LATENCY_HIGH, 0);
    expect_wake("EN high while CLK is low and leaving, wake again",
                n + LATENCY_HIGH + LATENCY_LOW, 0, 1'b0, k);
    expect_frame("EN high while CLK is low and leaving, frame", k, 1'b0);
    n = now_cycle();
    drive_en(1'b0, n);
    expect_entry("EN high while CLK is low and leaving, power-down", n + LATENCY_HIGH, 40);

    // -------------------------------------------------------------------------
    // RST_N in a frame
    // -------------------------------------------------------------------------
    // With EN high at the release, the first settle count is added to the wake.
    settle = 2'd1;
    n = now_cycle();
    drive_en(1'b1, n);
    expect_wake("RST_N in integration, wake", n + LATENCY_HIGH, 1, 1'b0, k);
    expect_frame("RST_N in integration, frame", k, 1'b1);
    reset_in_frame("RST_N in integration", k + FRAME_CYCLES + 40.3, 10);
    // The first gated edge after the release only starts the synchroniser, so
    // the wake comes one edge later than after EN.
    n = now_cycle();
    run_to(n + 0.25);
    rst_n = 1'b1;
    expect_wake("RST_N in integration, wake after release", n + LATENCY_HIGH + 1, 1, 1'b1, k);
    for (int frame = 0; frame < 2; frame++)
      expect_frame($sformatf("RST_N in integration, frame %0d after release", frame),
                   k + frame * FRAME_CYCLES, 1'b1);

    // With EN low at the release, the first settle count runs in power-down
    // and the wake that follows is the usual one.
    reset_in_frame("RST_N in the hold phase", k + 2 * FRAME_CYCLES + 105.3, 10);
    en = 1'b0;
    n = now_cycle();
    run_to(n + 0.25);
    rst_n = 1'b1;
    run_to(n + 160 + 20.25);
    expect_change("RST_N in the hold phase, first count", FIRST, 1'b0, n, n + 160);
    check(rises_between(GCLK, n, n + 160.25) == 160,
          $sformatf("RST_N in the hold phase, first count: %0d gclk edges, expected 160",
                    rises_between(GCLK, n, n + 160.25)));
    expect_steady("RST_N in the hold phase, clock gate", GCLK, n + 160.75, n + 180.25);
    for (int line = READY; line < GCLK; line++)
      expect_steady("RST_N in the hold phase", line, n, n + 180.25);
    n = now_cycle();
    drive_en(1'b1, n);
    expect_wake("RST_N in the hold phase, wake", n + LATENCY_HIGH, 1, 1'b0, k);
    expect_frame("RST_N in the hold phase, frame", k, 1'b0);

    // RST_N in wake, then EN in the middle of the first count, which the
    // wake counts again in full
    settle = 2'd0;
    n = now_cycle();
    drive_en(1'b0, n);
    expect_entry("RST_N in wake, power-down", n + LATENCY_HIGH, 40);
    n = now_cycle();
    drive_en(1'b1, n);
    reset_in_frame("RST_N in wake", n + 10.3, 5);
    en = 1'b0;
    n = now_cycle();
    run_to(n + 0.25);
    rst_n = 1'b1;
    drive_en(1'b1, n + 30);
    expect_wake("EN in the first count", n + 30 + LATENCY_HIGH, 0, 1'b1, k);
    expect_frame("EN in the first count, frame", k, 1'b0);

    // -------------------------------------------------------------------------
    // Result
    // -------------------------------------------------------------------------
    for (int state = 0; state < STATES; state++)
      for (int value = 0; value < 2; value++)
        check(en_toggled[state][value],
              $sformatf("coverage: EN never %s in state %s", value ? "rose" : "fell",
                        state_names[state]));
    check(!history_full, "bench: line history overflowed");

    $display("seq_tb: %0d checks, %0d failed, %0d frames measured", checks, failures,
             frames_seen);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
