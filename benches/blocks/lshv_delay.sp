lshv delay, skew and static current
* ==============================================================================
* lshv_delay.sp
* Level shifter delay and static current
* ==============================================================================
.param vdd=3.3 vdd_dig=1.2 vref=0.5

* supplies
vdd      vdd      0  {vdd}
vdig     vdig     0  {vdd_dig}
vdigl    vdigl    0  {vdd_dig}

* stimulus through a standard-cell buffer
vstim    stim     0  pulse(0 {vdd_dig} 1u 5n 5n 3u 6u)
rstim    stim     a  1k
xdrive   in a vdig 0  sg13g2_buf_1

* shifter under test with its load
xdut     vdd vdigl 0 in out out_b  lshv
xload1   out    0  cparasitic  c=100f
xload2   out_b  0  cparasitic  c=100f

* second shifter on the same input, for the skew of a pair under mismatch
xpair    vdd vdigl 0 in out2 out2_b  lshv
xload3   out2   0  cparasitic  c=100f
xload4   out2_b 0  cparasitic  c=100f

.option method=gear maxord=2 reltol=1e-4 trtol=3
.save v(vdd) v(vdig) v(in) v(out) v(out_b) v(out2) i(vdd) i(vdigl)
.tran 0.5n 7u

.control
run
let th_dig = mean(v(vdig))/2
let th = mean(v(vdd))/2
meas tran t_out_rise   trig v(in) val=$&th_dig rise=1 targ v(out)   val=$&th rise=1
meas tran t_out_fall   trig v(in) val=$&th_dig fall=1 targ v(out)   val=$&th fall=1
meas tran t_outb_fall  trig v(in) val=$&th_dig rise=1 targ v(out_b) val=$&th fall=1
meas tran t_outb_rise  trig v(in) val=$&th_dig fall=1 targ v(out_b) val=$&th rise=1
meas tran t_pair_rise  trig v(out) val=$&th rise=1 targ v(out2) val=$&th rise=1
meas tran t_pair_fall  trig v(out) val=$&th fall=1 targ v(out2) val=$&th fall=1
meas tran i_vdd_high   avg i(vdd)   from=3.0u to=3.9u
meas tran i_vdd_low    avg i(vdd)   from=6.0u to=6.9u
meas tran i_dig_high   avg i(vdigl) from=3.0u to=3.9u
meas tran i_dig_low    avg i(vdigl) from=6.0u to=6.9u
let delays = vector(4)
let delays[0] = t_out_rise
let delays[1] = t_out_fall
let delays[2] = t_outb_fall
let delays[3] = t_outb_rise
let delay_ns = 1e9*vecmax(delays)
let skews = vector(2)
let skews[0] = abs(t_out_rise - t_outb_fall)
let skews[1] = abs(t_out_fall - t_outb_rise)
let skew_ns = 1e9*vecmax(skews)
let pair_skew_ns = 1e9*max(abs(t_pair_rise), abs(t_pair_fall))
let currents = vector(4)
let currents[0] = abs(i_vdd_high)
let currents[1] = abs(i_vdd_low)
let currents[2] = abs(i_dig_high)
let currents[3] = abs(i_dig_low)
let i_static_na = 1e9*vecmax(currents)
print delay_ns skew_ns pair_skew_ns i_static_na
.endc
.end
