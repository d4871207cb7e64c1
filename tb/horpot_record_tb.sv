// =============================================================================
// horpot_record_tb.sv
// Macro model's first frame over the input range
// =============================================================================
`timescale 1ns / 1ps

module horpot_record_tb #(
  parameter real vdd_v       = 3.3,
  parameter real vref_v      = 0.5,
  parameter int  settle_code = 1,
  parameter real start_na    = 0.0,
  parameter real stop_na     = 50.0,
  parameter real step_na     = 0.5
);

  real        vdd, vdd_dig, vss, vref, i_we, vout;
  logic       clk, rst_n, en;
  logic [1:0] settle;
  logic       ready, valid;
  real        v_top, v_held;
  int         points;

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

  // 1 MHz bench clock, its edges clear of the model's time steps
  initial begin
    clk = 1'b0;
    #2.5;
    forever #500 clk = ~clk;
  end

  // each point: power-down, wake, settle, then the first frame
  initial begin
    vdd     = vdd_v;
    vdd_dig = 1.2;
    vss     = 0.0;
    vref    = vref_v;
    settle  = 2'(settle_code);
    i_we    = start_na * 1e-9;
    en      = 1'b0;
    rst_n   = 1'b0;
    #3000 rst_n = 1'b1;

    points = $rtoi((stop_na - start_na) / step_na + 1e-6) + 1;
    for (int k = 0; k < points; k++) begin
      i_we = (start_na + k * step_na) * 1e-9;
      #20000 en = 1'b1;
      @(negedge dut.clamp);
      #205 v_top = vout;
      @(posedge valid);
      #2005 v_held = vout;
      $display("point %0d %.9g %.9g", k, i_we * 1e9, v_top - v_held);
      en = 1'b0;
    end
    $finish;
  end

endmodule
