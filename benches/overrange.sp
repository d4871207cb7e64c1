* overrange: whole channel, a 200 nA frame or a shorted electrode, then 50 nA frames
* ==============================================================================
* overrange.sp
* Frames after an overrange and an electrode short
* ==============================================================================

.include cells/core.spice
.include cells/pstat.spice
.include cells/channel.spice
.param vdd=3.3 vdd_dig=1.2 vref=0.5
.param rs=20k cdl=220p kind=0
.csparam kind_cs={kind}
.option method=gear maxord=2 reltol=1e-4
* The extracted bias holds some 250 floating resistor-body nets on tiny
* capacitors, on which the default solver takes a hundred times longer.
.option klu

* The drawn leaves hold floating nets (resistor bodies that the extraction
* ties only through 1e15 Ohm), on which the operating point failed at some
* corners and left the channel in a wrong state. A 1e13 Ohm shunt on every
* node, 0.05 pA at 0.5 V, lets it converge.
.option rshunt=1e13

* ==============================================================================
* Supplies and bench pins
* ==============================================================================
vvdd   vdd       0  {vdd}
vdig   vdd_dig   0  {vdd_dig}
vvref  vref_src  0  {vref}

vclk   clk_src   0  pulse(0 {vdd_dig} 0.5u 2n 2n 498n 1u)
rclk   clk_src   clk  100
cclk   clk       0  5f
vrstn  rstn_src  0  pwl(0 0 0.1u 0 0.105u {vdd_dig} 0.3u {vdd_dig} 0.305u 0 1u 0 1.005u {vdd_dig})
rrstn  rstn_src  rst_n  1k
crstn  rst_n     0  5f
ven    en_src    0  pwl(0 0 2u 0 2.005u {vdd_dig})
ren    en_src    en  1k
cen    en        0  5f
rset1  settle1   0  1k
rset0  settle0   0  1k
cset1  settle1   0  5f
cset0  settle0   0  5f

* SETTLE[1:0] = 0 (64 cycles) with EN high from 2 us, so the first settle count,
* the wake and the settle count put the first frame's reset release at 152.5 us.
* Frame k then integrates from 153 + 110 (k - 1) us for 100 us. The third frame
* is the fault, from 368 us to 475 us, inside the reset phases on either side.

* ==============================================================================
* Sequencer
* ==============================================================================
* The sequencer runs as its RTL in Icarus and drives the channel's level
* shifters. The bridge thresholds are equal, so that an edge never passes
* through an unknown value.
aseq_in  [clk rst_n en settle1 settle0] [d_clk d_rst_n d_en d_settle1 d_settle0] seq_in
.model seq_in adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2}
aseq     [d_clk d_rst_n d_en d_settle1 d_settle0]
+        [d_ready d_valid d_en_a d_hold d_bleed d_rst d_clamp d_smp] null seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]
aseq_lo  [d_en_a d_bleed] [en_x bleed_x] seq_lo
aseq_hi  [d_hold d_rst d_clamp d_smp] [hold_x rst_x clamp_x smp_x] seq_hi
.model seq_lo dac_bridge out_low=0 out_high={vdd_dig} out_undef=0 t_rise=1n t_fall=1n
.model seq_hi dac_bridge out_low=0 out_high={vdd_dig} out_undef={vdd_dig} t_rise=1n t_fall=1n
ren_d    en_x    en_d    2k
rbleed_d bleed_x bleed_d 2k

* Icarus gives its outputs only after the first event, so the operating point
* would see every line low. RST_N is pulsed before its release to reset the
* RTL at 0.3 us, and until 0.5 us the lines that are high in power-down are
* lifted by the bench.
vlift    lift    0       pwl(0 {vdd_dig} 0.5u {vdd_dig} 0.505u 0)
elhold   hold_y  hold_x  lift 0 1
elrst    rst_y   rst_x   lift 0 1
elclamp  clamp_y clamp_x lift 0 1
elsmp    smp_y   smp_x   lift 0 1
rhold_d  hold_y  hold_d  2k
rrst_d   rst_y   rst_d   2k
rclamp_d clamp_y clamp_d 2k
rsmp_d   smp_y   smp_d   2k

* ==============================================================================
* Fault
* ==============================================================================
* kind 0 draws 200 nA through the third frame, kind 1 shorts WE to VSS through
* a 1 kOhm switch; each is its own run, so that one channel is simulated a run.
vfault   fault   0  pwl(0 0 368u 0 369u 1 474u 1 475u 0)
.csparam t_fault_from=368u
.csparam t_fault_to=475u

* ==============================================================================
* Channel
* ==============================================================================
xch      vdd vdd_dig 0 vref_ch pin vout en_d hold_d bleed_d rst_d clamp_d smp_d channel
rvref_ch vref_src vref_ch 1k
vpin     pin we 0
rs       we cdl {rs}
cdl      cdl 0 {cdl}
iin      cdl 0 50n
cout     vout 0 5p

.if (kind == 0)
gin      cdl 0 fault 0 150n  $ 200 nA in all during the fault
.else
* A behavioural conductance here stopped the operating point at ff_3v6_85.
sshort   we  0 fault 0 short
.model short sw vt=0.5 vh=0 ron=1k roff=1e12
.endif

.control
save v(we) v(vref_ch) v(vout) i(vpin) v(xch.rst_ls) v(xch.clamp_ls) v(xch.smp_ls)
tran 100n 697u

* frame edges at the level-shifter outputs
* The second frame is the last before the fault, the fourth the first after it.
meas tran t_clamp_2 when v(xch.clamp_ls)=1.5 fall=2
meas tran t_smp_2   when v(xch.smp_ls)=1.5 fall=2
meas tran t_rst_2   when v(xch.rst_ls)=1.5 rise=1 td=$&t_smp_2
meas tran t_clamp_4 when v(xch.clamp_ls)=1.5 fall=4
meas tran t_smp_4   when v(xch.smp_ls)=1.5 fall=4
meas tran t_rst_4   when v(xch.rst_ls)=1.5 rise=1 td=$&t_smp_4
meas tran t_clamp_5 when v(xch.clamp_ls)=1.5 fall=5
meas tran t_smp_5   when v(xch.smp_ls)=1.5 fall=5
meas tran t_rst_5   when v(xch.rst_ls)=1.5 rise=1 td=$&t_smp_5
let t_top_2  = t_clamp_2 + 0.2u
let t_held_2 = t_rst_2 + 2u
let t_top_4  = t_clamp_4 + 0.2u
let t_held_4 = t_rst_4 + 2u
let t_top_5  = t_clamp_5 + 0.2u
let t_held_5 = t_rst_5 + 2u
let t_settled_from = t_clamp_2 + 50u

* swings before and after
meas tran top_2  find v(vout) at=$&t_top_2
meas tran held_2 find v(vout) at=$&t_held_2
meas tran top_4  find v(vout) at=$&t_top_4
meas tran held_4 find v(vout) at=$&t_held_4
meas tran top_5  find v(vout) at=$&t_top_5
meas tran held_5 find v(vout) at=$&t_held_5
let swing_before_v = top_2 - held_2
let swing_after_v  = top_4 - held_4
let swing_later_v  = top_5 - held_5
let step_pct_fs       = (swing_after_v - swing_before_v) / swing_before_v * 100
let step_later_pct_fs = (swing_later_v - swing_before_v) / swing_before_v * 100

* readout against the charge through the WE pin
* The double layer recharges through R_iso + R_s after the fault, so the pin
* really carries more charge in the next frames. Each frame's swing is compared
* with its own pin charge, scaled by the second frame's ratio. After a short
* the discharged double layer returns about ten times full scale through the
* pin in the first frame, so that frame is itself out of range.
meas tran q_2 integ i(vpin) from=$&t_clamp_2 to=$&t_smp_2
meas tran q_4 integ i(vpin) from=$&t_clamp_4 to=$&t_smp_4
meas tran q_5 integ i(vpin) from=$&t_clamp_5 to=$&t_smp_5
let pin_step_pct       = (q_4 / q_2 - 1) * 100
let pin_step_later_pct = (q_5 / q_2 - 1) * 100
let step_charge_pct_fs       = (swing_after_v / swing_before_v - q_4 / q_2) * 100
let step_charge_later_pct_fs = (swing_later_v / swing_before_v - q_5 / q_2) * 100

* electrode during and after the fault
let offset = abs(v(we) - v(vref_ch)) * 1e3
meas tran we_fault_mv max offset from=$&t_fault_from to=$&t_fault_to
meas tran we_after_mv max offset from=$&t_fault_to to=697u

* back within 1 mV of the electrode's level in the second frame
meas tran settled avg v(we) from=$&t_settled_from to=$&t_smp_2
let error = abs(v(we) - settled)
meas tran error_end find error at=697u
meas tran back when error=1m cross=last from=$&t_fault_from
let recover_us = max(back - t_fault_to, 0) * 1e6
let recovered = 1
if error_end > 1m
  let recover_us = (697u - t_fault_to) * 1e6
  let recovered = 0
end

* figures under the fault's name
if kind_cs = 0
  let over_swing_before_v = swing_before_v
  let over_swing_after_v = swing_after_v
  let over_step_pct_fs = step_pct_fs
  let over_step_later_pct_fs = step_later_pct_fs
  let over_step_charge_pct_fs = step_charge_pct_fs
  let over_step_charge_later_pct_fs = step_charge_later_pct_fs
  let over_recover_us = recover_us
  let over_recovered = recovered
  print over_swing_before_v over_swing_after_v over_step_pct_fs over_step_later_pct_fs
  print over_step_charge_pct_fs over_step_charge_later_pct_fs over_recover_us over_recovered
else
  let short_swing_before_v = swing_before_v
  let short_swing_after_v = swing_after_v
  let short_step_pct_fs = step_pct_fs
  let short_step_later_pct_fs = step_later_pct_fs
  let short_step_charge_pct_fs = step_charge_pct_fs
  let short_step_charge_later_pct_fs = step_charge_later_pct_fs
  let short_recover_us = recover_us
  let short_recovered = recovered
  print short_swing_before_v short_swing_after_v short_step_pct_fs short_step_later_pct_fs
  print short_step_charge_pct_fs short_step_charge_later_pct_fs short_recover_us short_recovered
end
print pin_step_pct pin_step_later_pct we_fault_mv we_after_mv
.endc
.end
