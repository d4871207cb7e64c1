// =============================================================================
// channel_model.sv
// Real-number model of the analog channel
// =============================================================================
`timescale 1ns / 1ps

module channel_model #(
  // electrode
  parameter real r_s_kohm          = 20.0,
  parameter real c_dl_pf           = 220.0,

  // potentiostat
  parameter real r_iso_kohm        = 100.0,
  parameter real we_offset_mv      = 0.0,

  // integrator
  parameter real c_eff_pf          = 4.0,
  parameter real leak_pa           = 0.0,
  parameter real clamp_delay_fc    = 0.0,

  // CDS and follower
  parameter real vclamp_v          = 1.6,
  parameter real clamp_step_mv     = 0.0,
  parameter real cds_loss_pct      = 1.0,
  parameter real sample_step_mv    = 0.0,
  parameter real feedthrough_pct   = 0.0,
  parameter real follower_gain     = 1.0,
  parameter real follower_offset_mv = 800.0,

  parameter real step_ns           = 5.0
) (
  input  real  vdd,
  input  real  vref,
  input  real  i_in,
  input  logic en_a,
  input  logic hold,
  input  logic rst,
  input  logic clamp,
  input  logic smp,
  output real  vout,
  output real  we
);

  // ---------------------------------------------------------------------------
  // Units
  // ---------------------------------------------------------------------------
  localparam real r_s_ohm   = r_s_kohm * 1e3;
  localparam real r_iso_ohm = r_iso_kohm * 1e3;
  localparam real c_dl_f    = c_dl_pf * 1e-12;
  localparam real c_eff_f   = c_eff_pf * 1e-12;
  localparam real leak_a    = leak_pa * 1e-12;
  localparam real step_s    = step_ns * 1e-9;
  localparam real tau_e_s   = (r_iso_ohm + r_s_ohm) * c_dl_f;
  localparam real cds_gain  = 1.0 - cds_loss_pct * 1e-2;

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  real sn_v, dl_v, cell_a, mn_a;
  real int_v, int_last_v, a_v, a_ref_v, h_v;
  real dl_target_v;
  logic started, conducting;

  initial begin
    started = 1'b0;
    cell_a  = 0.0;
    mn_a    = 0.0;
    int_v   = 0.0;
    a_v     = 0.0;
    a_ref_v = 0.0;
    h_v     = vclamp_v;
    vout    = 0.0;
    we      = 0.0;
  end

  // ---------------------------------------------------------------------------
  // Frame edges
  // ---------------------------------------------------------------------------
  // The charge that leaves INT between reset release and the clamp opening
  // (reset switch and clamp injection, beyond the input's own charge) is
  // taken at the clamp edge, so the window starts from the right INT level.
  always @(negedge clamp) begin
    if (!rst) int_v = int_v - clamp_delay_fc * 1e-15 / c_eff_f;
    if (smp) a_v = int_v;
    a_ref_v = a_v;
  end

  always @(negedge smp) a_v = a_v + sample_step_mv * 1e-3;

  // ---------------------------------------------------------------------------
  // Time step
  // ---------------------------------------------------------------------------
  always begin
    #(step_ns);

    // electrode: SN held at VREF, C_dl relaxes through R_iso + R_s
    // Hold ties SN to VREF and carries either sign of current. With hold open
    // the current comes through Mn, which cannot sink it.
    sn_v = hold ? vref : vref + we_offset_mv * 1e-3;

    // electrode starts settled at its current
    if (!started) begin
      dl_v    = sn_v - i_in * (r_iso_ohm + r_s_ohm);
      int_v   = vdd;
      started = 1'b1;
    end
    conducting = hold || (en_a && sn_v > dl_v);
    if (conducting) begin
      dl_target_v = sn_v - i_in * (r_iso_ohm + r_s_ohm);
      dl_v   = dl_target_v + (dl_v - dl_target_v) * $exp(-step_s / tau_e_s);
      cell_a = (sn_v - dl_v) / (r_iso_ohm + r_s_ohm);
      if (!hold && cell_a < 0.0) cell_a = 0.0;
    end else begin
      cell_a = 0.0;
      dl_v   = dl_v - i_in * step_s / c_dl_f;
    end
    mn_a = hold ? 0.0 : cell_a;
    we   = dl_v + cell_a * r_s_ohm;

    // integrator: reset to VDD, else Mn's current and the leakage
    int_last_v = int_v;
    if (rst) int_v = vdd;
    else     int_v = int_v - (mn_a + leak_a) * step_s / c_eff_f;

    // sample node: INT through the TG, else the TG's overlap
    if (smp) a_v = int_v;
    else     a_v = a_v + feedthrough_pct * 1e-2 * (int_v - int_last_v);

    // hold node: clamped, else C_a's moves through the C_hold divider
    if (clamp) h_v = vclamp_v;
    else       h_v = vclamp_v + clamp_step_mv * 1e-3 + cds_gain * (a_v - a_ref_v);

    // follower, offset taken at the clamp level
    if (en_a) vout = h_v + follower_offset_mv * 1e-3 + (follower_gain - 1.0) * (h_v - vclamp_v);
    else      vout = 0.0;
  end

endmodule
