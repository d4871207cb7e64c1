* wake: whole channel, EN rising to the electrode within 1 mV of its settled value
* ==============================================================================
* wake.sp
* Wake-up of the whole channel at 1 nA and 50 nA
* ==============================================================================

.include cells/core.spice
.include cells/pstat.spice
.param vdd=3.3 vdd_dig=1.2 vref=0.5
.option method=gear maxord=2 reltol=1e-4 itl1=1000
* The extracted bias holds some 250 floating resistor-body nets on tiny
* capacitors, on which the default solver takes a hundred times longer.
.option klu

* The default gmin of 1e-12 S across every junction left some mismatch
* samples without an operating point, and ngspice's transient fallback then
* started the 1 nF electrode 120 mV from its power-down level.
* The drawn leaves hold floating nets (resistor bodies that the extraction
* ties only through 1e15 Ohm), on which the operating point failed at some
* corners and left the channel in a wrong state. A 1e13 Ohm shunt on every
* node, 0.05 pA at 0.5 V, lets it converge.
.option gmin=1e-15 rshunt=1e13

* ==============================================================================
* Supplies and bench pins
* ==============================================================================
vvdd   vdd       0  {vdd}
vdig   vdd_dig   0  {vdd_dig}
vvref  vref_src  0  {vref}
rvref  vref_src  vref  1k

vclk   clk_src   0  pulse(0 {vdd_dig} 0.5u 2n 2n 498n 1u)
rclk   clk_src   clk  100
cclk   clk       0  5f
vrstn  rstn_src  0  pwl(0 0 0.1u 0 0.105u {vdd_dig} 0.3u {vdd_dig} 0.305u 0 1u 0 1.005u {vdd_dig})
rrstn  rstn_src  rst_n  1k
crstn  rst_n     0  5f
ven    en_src    0  pwl(0 0 70.2u 0 70.205u {vdd_dig})
ren    en_src    en  1k
cen    en        0  5f
rset1  settle1   0  1k
rset0  settle0   0  1k
cset1  settle1   0  5f
cset0  settle0   0  5f

* ==============================================================================
* Sequencer
* ==============================================================================
* The sequencer runs as its RTL in Icarus and drives both channels' level
* shifters, because the wake-up figure needs no 1.2 V supply current. The
* bridge thresholds are equal, so that an edge never passes through an unknown
* value.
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

* replica of R_iso's ten segments and the protection's series resistor, for
* their value at the corner
vrep       rep       0  0.1
xrep1     rep   rep1  0  rppd  w=1u l=39u b=0
xrep2     rep1  rep2  0  rppd  w=1u l=39u b=0
xrep3     rep2  rep3  0  rppd  w=1u l=39u b=0
xrep4     rep3  rep4  0  rppd  w=1u l=39u b=0
xrep5     rep4  rep5  0  rppd  w=1u l=39u b=0
xrep6     rep5  rep6  0  rppd  w=1u l=39u b=0
xrep7     rep6  rep7  0  rppd  w=1u l=39u b=0
xrep8     rep7  rep8  0  rppd  w=1u l=39u b=0
xrep9     rep8  rep9  0  rppd  w=1u l=39u b=0
xrep10    rep9  rep10 0  rppd  w=1u l=39u b=0
xrep11    rep10 0     0  rppd  w=2u l=7.7u b=0

* ==============================================================================
* Channels
* ==============================================================================
* Each channel's blocks stand at the top level, as in cells/channel.spice, so
* that SN inside the core can be probed on the schematic and on the extracted
* layout alike. The loop holds SN at its target within microseconds, while
* C_dl relaxes for up to 1.2 ms. The settled electrode voltage is therefore SN
* at the end of the record less I_in times R_iso and the protection's series
* resistor, both taken from a replica, and not the end of the record itself.
.param rs_low=100k cdl_low=1n   iin_low=1n
.param rs_high=10k cdl_high=100p iin_high=50n
.csparam iin_low_cs={iin_low}
.csparam iin_high_cs={iin_high}

xls_en_low    vdd vdd_dig 0 en_d    en_ls_low    en_lsb_low    lshv
xls_hold_low  vdd vdd_dig 0 hold_d  hold_ls_low  hold_lsb_low  lshv
xls_bleed_low vdd vdd_dig 0 bleed_d bleed_ls_low bleed_lsb_low lshv
xls_rst_low   vdd vdd_dig 0 rst_d   rst_ls_low   rst_lsb_low   lshv
xls_clamp_low vdd vdd_dig 0 clamp_d clamp_ls_low clamp_lsb_low lshv
xls_smp_low   vdd vdd_dig 0 smp_d   smp_ls_low   smp_lsb_low   lshv
xguard_low    vdd vdd_dig 0 en_ls_low hold_ls_low bleed_ls_low rst_ls_low clamp_ls_low smp_ls_low
+             en_a_low hold_low bleed_low rstb_low clamp_low smp_low smpb_low       guard
xbias_low     vdd 0 en_a_low nbias_low pbias_low vclamp_low                        bias
xcore_low     vdd 0 en_a_low hold_low bleed_low rstb_low smp_low smpb_low clamp_low
+             nbias_low pbias_low vclamp_low vref wec_low vout_low               core
xprot_low     vdd 0 vref we_low wec_low                                          weprot
rs_low     we_low cdl_low {rs_low}
cdl_low    cdl_low 0 {cdl_low}
iin_low    cdl_low 0 {iin_low}
cout_low   vout_low 0 5p

xls_en_high    vdd vdd_dig 0 en_d    en_ls_high    en_lsb_high    lshv
xls_hold_high  vdd vdd_dig 0 hold_d  hold_ls_high  hold_lsb_high  lshv
xls_bleed_high vdd vdd_dig 0 bleed_d bleed_ls_high bleed_lsb_high lshv
xls_rst_high   vdd vdd_dig 0 rst_d   rst_ls_high   rst_lsb_high   lshv
xls_clamp_high vdd vdd_dig 0 clamp_d clamp_ls_high clamp_lsb_high lshv
xls_smp_high   vdd vdd_dig 0 smp_d   smp_ls_high   smp_lsb_high   lshv
xguard_high    vdd vdd_dig 0 en_ls_high hold_ls_high bleed_ls_high rst_ls_high clamp_ls_high smp_ls_high
+              en_a_high hold_high bleed_high rstb_high clamp_high smp_high smpb_high       guard
xbias_high     vdd 0 en_a_high nbias_high pbias_high vclamp_high                        bias
xcore_high     vdd 0 en_a_high hold_high bleed_high rstb_high smp_high smpb_high clamp_high
+              nbias_high pbias_high vclamp_high vref wec_high vout_high              core
xprot_high     vdd 0 vref we_high wec_high                                         weprot
rs_high    we_high cdl_high {rs_high}
cdl_high   cdl_high 0 {cdl_high}
iin_high   cdl_high 0 {iin_high}
cout_high  vout_high 0 5p

* Power-down holds each electrode at VREF less I_in (R_iso + R_s). The
* operating point of both channels failed for a few mismatch samples and fell
* back to ngspice's transient solution, which left a 1 nF electrode 150 mV
* short. The electrodes, WE and SN get their power-down values as a starting
* guess, and the DC solver more iterations.
.nodeset v(cdl_low)={vref - iin_low*(rs_low + 100k)} v(cdl_high)={vref - iin_high*(rs_high + 100k)}
.nodeset v(we_low)={vref - iin_low*101k} v(we_high)={vref - iin_high*101k}
.nodeset v(xcore_low.xpstat.sn)={vref} v(xcore_high.xpstat.sn)={vref}

.control
save v(en) v(we_low) v(we_high) v(xcore_low.xpstat.sn) v(xcore_high.xpstat.sn) v(hold_ls_low) v(bleed_low) i(vrep)
tran 100n 170.2u

meas tran t_en when v(en)=0.6 rise=1
meas tran t_release when v(hold_ls_low)=1.5 fall=1
let release_us = (t_release - t_en) * 1e6
print release_us

* The record runs on for at least 30 us after the settling sink has faded.
meas tran t_bleed_off when v(bleed_low)=1.5 fall=1
let sink_off_us = (t_bleed_off - t_en) * 1e6
print sink_off_us

* settled electrode voltages
meas tran i_rep find i(vrep) at=170u
meas tran sn_low_end find v(xcore_low.xpstat.sn) at=170u
meas tran sn_high_end find v(xcore_high.xpstat.sn) at=170u
let r_series = -0.1 / i_rep
let settled_low = sn_low_end - iin_low_cs * r_series
let settled_high = sn_high_end - iin_high_cs * r_series

* electrode error against its settled value, read by benches/measure/wake_band.py
let error_low = v(we_low) - settled_low
let error_high = v(we_high) - settled_high
wrdata wake_low.txt error_low v(en)
wrdata wake_high.txt error_high v(en)
.endc
.end
