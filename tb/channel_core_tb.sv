// =============================================================================
// channel_core_tb.sv
// Channel model through one frame, ideal edges
// =============================================================================
`timescale 1ns / 1ps

module channel_core_tb #(
  parameter real vdd_v  = 3.3,
  parameter real vref_v = 0.5,
  parameter real iin_na = 50.0
);

  real  vdd, vref, i_in, vout, we;
  logic en_a, hold, rst, clamp, smp;
  real  v_top, v_held;

  channel_model dut (
    .vdd   (vdd),
    .vref  (vref),
    .i_in  (i_in),
    .en_a  (en_a),
    .hold  (hold),
    .rst   (rst),
    .clamp (clamp),
    .smp   (smp),
    .vout  (vout),
    .we    (we)
  );

  // edges of the core bench, each at the middle of its 5 ns ramp
  initial begin
    vdd   = vdd_v;
    vref  = vref_v;
    i_in  = iin_na * 1e-9;
    en_a  = 1'b1;
    hold  = 1'b0;
    rst   = 1'b1;
    clamp = 1'b1;
    smp   = 1'b1;

    #5002.5   rst   = 1'b0;
    #500      clamp = 1'b0;
    #197.5    v_top = vout;
    #99802.5  smp   = 1'b0;
    #500      rst   = 1'b1;
    #1997.5   v_held = vout;

    $display("v_top = %.9f", v_top);
    $display("v_held = %.9f", v_held);
    $display("swing_v = %.9f", v_top - v_held);
    $display("we_v = %.9f", we);
    $finish;
  end

endmodule
