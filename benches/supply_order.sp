* supply_order: each supply alone for 1 ms, in either order, latches started either way
* ==============================================================================
* supply_order.sp
* Each supply alone for 1 ms before the other
* ==============================================================================

.include cells/core.spice
.include cells/pstat.spice
.include cells/channel.spice
.param vdd=3.3 vdd_dig=1.2 vref=0.5
.param iin=50n rs=20k cdl=220p
* One run stopped on a timestep too small at a level shifter's output while
* VDD_DIG rose, so the truncation error is taken tighter than the default.
.option method=gear maxord=2 reltol=1e-4 trtol=3
* The extracted bias holds some 250 floating resistor-body nets on tiny
* capacitors, on which the default solver takes a hundred times longer.
.option klu

* vdd_first 1 ramps VDD first, 0 ramps VDD_DIG first. latch_x 1 starts every
* level shifter's node x high and y low, 0 the other way round.
.param vdd_first=1 latch_x=1

* supply timing
.param t_first=1u t_ramp=10u t_alone=1m t_after=300u
.param t_second={t_first + t_ramp + t_alone}
.param t_vdd={vdd_first*t_first + (1 - vdd_first)*t_second}
.param t_dig={(1 - vdd_first)*t_first + vdd_first*t_second}
.csparam t_first_cs={t_first}
.csparam t_vdd_cs={t_vdd}
.csparam t_alone_from={t_first + t_ramp}
.csparam t_alone_to={t_second}
.csparam t_settled={t_first + t_ramp + 100u}
.csparam t_vdd_up={t_vdd + t_ramp}
.csparam t_dig_cs={t_dig}
.csparam t_dig_up={t_dig + t_ramp}
.csparam t_stop={t_second + t_ramp + t_after}
.csparam iin_cs={iin}

* ==============================================================================
* Supplies and bench pins
* ==============================================================================
vvdd   vdd       0  pwl(0 0 {t_vdd} 0 {t_vdd + t_ramp} {vdd})
vdig   vdd_dig   0  pwl(0 0 {t_dig} 0 {t_dig + t_ramp} {vdd_dig})
vvref  vref_src  0  {vref}
rvref  vref_src  vref  1k

* ==============================================================================
* Level-shifter inputs
* ==============================================================================
* No sequencer is simulated. Its RTL in d_cosim has no supply, so it cannot
* drop its outputs to 0 V while VDD_DIG is absent, and the standard cells at
* transistor level would cost about 12 s of CPU per simulated microsecond. In
* reset the sequencer drives the power-down code, so the lines follow VDD_DIG
* at that code's levels.
ecode    code_hi  0        vdd_dig 0  1
ren_d    en_d     0        2k
rbleed_d bleed_d  0        2k
rhold_d  code_hi  hold_d   2k
rrst_d   code_hi  rst_d    2k
rclamp_d code_hi  clamp_d  2k
rsmp_d   code_hi  smp_d    2k

* The run starts with every node at 0 V (uic) but the latch nodes, which start
* 0.4 V apart, below any junction's turn-on. That is enough to tip each latch
* as VDD rises. While VDD_DIG is absent both inputs of each latch are low, so
* the latch keeps that state and its low node floats.
.ic v(xch.xls_en.x)={0.4*latch_x}    v(xch.xls_en.y)={0.4*(1 - latch_x)}
.ic v(xch.xls_hold.x)={0.4*latch_x}  v(xch.xls_hold.y)={0.4*(1 - latch_x)}
.ic v(xch.xls_bleed.x)={0.4*latch_x} v(xch.xls_bleed.y)={0.4*(1 - latch_x)}
.ic v(xch.xls_rst.x)={0.4*latch_x}   v(xch.xls_rst.y)={0.4*(1 - latch_x)}
.ic v(xch.xls_clamp.x)={0.4*latch_x} v(xch.xls_clamp.y)={0.4*(1 - latch_x)}
.ic v(xch.xls_smp.x)={0.4*latch_x}   v(xch.xls_smp.y)={0.4*(1 - latch_x)}

* ==============================================================================
* Channel, electrode and output load
* ==============================================================================
* The electrode starts at the level that hold keeps, I_in times R_iso and the
* protection's series resistor below VREF.
xch    vdd vdd_dig 0 vref we vout en_d hold_d bleed_d rst_d clamp_d smp_d  channel
rs     we        cdl_node  {rs}
cdl    cdl_node  0         {cdl}
iin    cdl_node  0         {iin}
cout   vout      0         5p
.ic v(we)={vref - iin*101k} v(cdl_node)={vref - iin*(101k + rs)}

* replica of R_iso and the series resistor for their value at the corner
vrep   rep       0  0.1
xrep   rep       rep1  0  rppd  w=1u l=390u b=0
xrep2  rep1      0     0  rppd  w=2u l=7.7u b=0

.control
save v(we) v(vref) v(xch.en_a) v(xch.hold) v(xch.en_ls) v(xch.hold_ls) i(vvdd) i(vdig) i(vrep)
tran 200n $&t_stop uic

* electrode against VREF, and against the level that hold keeps
* The error is taken from 100 us after the first ramp, because the electrode
* starts from R_iso's nominal value rather than its value at the corner.
meas tran i_rep find i(vrep) at=$&t_stop
let we_drop_mv = iin_cs * (-0.1 / i_rep) * 1e3
let offset = (v(we) - v(vref)) * 1e3
let offset_abs = abs(offset)
let error = offset + we_drop_mv
let error_abs = abs(error)
meas tran we_alone_mv max offset_abs from=$&t_alone_from to=$&t_alone_to
meas tran we_end_mv find offset at=$&t_stop
meas tran we_alone_error_mv max error_abs from=$&t_settled to=$&t_alone_to
meas tran we_end_error_mv find error at=$&t_stop
print we_drop_mv

* supply currents alone and at the end, in power-down
meas tran i_vdd_alone avg i(vvdd) from=$&t_alone_from to=$&t_alone_to
meas tran i_dig_alone avg i(vdig) from=$&t_alone_from to=$&t_alone_to
let i_vdd_alone_na = -i_vdd_alone * 1e9
let i_dig_alone_na = -i_dig_alone * 1e9
let i_alone_na = i_vdd_alone_na + i_dig_alone_na
let t_end_from = t_stop - 100u
meas tran i_vdd_end avg i(vvdd) from=$&t_end_from to=$&t_stop
meas tran i_dig_end avg i(vdig) from=$&t_end_from to=$&t_stop
let i_end_na = -(i_vdd_end + i_dig_end) * 1e9
print i_vdd_alone_na i_dig_alone_na i_alone_na i_end_na

* peak currents over the run
let vdd_drawn = -i(vvdd)
let dig_drawn = -i(vdig)
meas tran vdd_peak max vdd_drawn from=$&t_first_cs
meas tran dig_peak max dig_drawn from=$&t_first_cs
let i_vdd_peak_ua = vdd_peak * 1e6
let i_dig_peak_ua = dig_peak * 1e6
print i_vdd_peak_ua i_dig_peak_ua

* charge above the standing current while VDD_DIG rises
let t_crowbar_to = t_dig_up + 10u
let t_standing_from = t_dig_up + 100u
let t_standing_to = t_dig_up + 200u
let window = t_crowbar_to - t_dig_cs
meas tran vdd_standing avg vdd_drawn from=$&t_standing_from to=$&t_standing_to
meas tran dig_standing avg dig_drawn from=$&t_standing_from to=$&t_standing_to
meas tran vdd_charge integ vdd_drawn from=$&t_dig_cs to=$&t_crowbar_to
meas tran dig_charge integ dig_drawn from=$&t_dig_cs to=$&t_crowbar_to
let q_vdd_pc = (vdd_charge - vdd_standing * window) * 1e12
let q_dig_pc = (dig_charge - dig_standing * window) * 1e12
print q_vdd_pc q_dig_pc

* power-down code at the guard, alone, after VDD's ramp and during it
meas tran en_a_alone_v max v(xch.en_a) from=$&t_alone_from to=$&t_alone_to
meas tran hold_alone_v min v(xch.hold) from=$&t_alone_from to=$&t_alone_to
meas tran en_a_max_v max v(xch.en_a) from=$&t_vdd_up to=$&t_stop
meas tran hold_min_v min v(xch.hold) from=$&t_vdd_up to=$&t_stop
meas tran en_a_ramp_v max v(xch.en_a) from=$&t_vdd_cs to=$&t_vdd_up

* level-shifter outputs once VDD is up
let t_latch = t_vdd_up + 5u
meas tran en_ls_v find v(xch.en_ls) at=$&t_latch
meas tran hold_ls_v find v(xch.hold_ls) at=$&t_latch
.endc
.end
