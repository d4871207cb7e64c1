// =============================================================================
// horpot_model.sv
// Macro model: sequencer and channel model
// =============================================================================
`timescale 1ns / 1ps

module horpot_model (
  input  real        VDD,
  input  real        VDD_DIG,
  input  real        VSS,
  input  real        VREF,
  input  real        WE,        // the electrode's faradaic current at the pin (A), not a voltage
  output real        VOUT,
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       EN,
  input  logic [1:0] SETTLE,
  output logic       READY,
  output logic       VALID
);

  logic en_a, hold, bleed, rst, clamp, smp;
  real  vdd_v, vref_v, we_v;

  assign vdd_v  = VDD - VSS;
  assign vref_v = VREF - VSS;

  // The settling sink (bleed) is left out of the model. It acts only in the
  // first half of the settle count and adds no charge to a frame.
  seq u_seq (
    .clk    (CLK),
    .rst_n  (RST_N),
    .en     (EN),
    .settle (SETTLE),
    .ready  (READY),
    .valid  (VALID),
    .en_a   (en_a),
    .hold   (hold),
    .bleed  (bleed),
    .rst    (rst),
    .clamp  (clamp),
    .smp    (smp)
  );

  channel_model u_channel (
    .vdd   (vdd_v),
    .vref  (vref_v),
    .i_in  (WE),
    .en_a  (en_a),
    .hold  (hold),
    .rst   (rst),
    .clamp (clamp),
    .smp   (smp),
    .vout  (VOUT),
    .we    (we_v)
  );

endmodule
