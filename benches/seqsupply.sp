* seqsupply: 1.2 V supply current of the synthesised sequencer, transistor level
* ==============================================================================
* seqsupply.sp
* Supply current of the synthesised sequencer
* ==============================================================================

.include build/rtl/seq.spice
.param vdd=3.3 vdd_dig=1.2 vref=0.5
.csparam vdd_dig_cs={vdd_dig}
.option method=gear maxord=2 reltol=1e-4 trtol=3

* ==============================================================================
* Supplies and pins
* ==============================================================================
vdig   vdd_dig   0  {vdd_dig}
vclk   clk_src   0  pulse(0 {vdd_dig} 0.5u 2n 2n 498n 1u)
rclk   clk_src   clk    100
vrstn  rstn_src  0  pwl(0 0 6u 0 6.005u {vdd_dig})
rrstn  rstn_src  rst_n  1k
ven    en        0  0
rset1  settle1   0  1k
rset0  settle0   0  1k
cpins  clk       0  10f

* After reset the sequencer counts its first settle count, which clocks the
* same registers as a frame. The current in reset is printed for comparison
* only, and benches/seqidle.sp takes power-down as in use.
xseq   vdd_dig 0 clk rst_n en settle1 settle0 ready valid
+      en_d hold_d bleed_d rst_d clamp_d smp_d                       seq

* level-shifter inputs
cload1 en_d    0  20f
cload2 hold_d  0  20f
cload3 bleed_d 0  20f
cload4 rst_d   0  20f
cload5 clamp_d 0  20f
cload6 smp_d   0  20f
cload7 ready   0  10f
cload8 valid   0  10f

.control
save i(vdig)
tran 100n 16u
meas tran i_reset avg i(vdig) from=2u to=6u
meas tran i_count avg i(vdig) from=8u to=16u
let i_pd_seq_na = -i_reset * 1e9
let p_seq_uw = -i_count * vdd_dig_cs * 1e6
print i_pd_seq_na p_seq_uw
.endc
.end
