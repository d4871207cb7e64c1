lshv_block: delay and static current of one level shifter
* ==============================================================================
* lshv_block.sp
* Delay and static current of one level shifter
* ==============================================================================
.param vdd=3.3 vdd_dig=1.2 vref=0.5

* supplies
vvdd     vdd      0    {vdd}
vvdig    vdig     0    {vdd_dig}

* input from a 1.2 V source through 1 kOhm, 2 ns edges
vstim    stim     0    pulse(0 {vdd_dig} 1u 2n 2n 2u 4u)
rstim    stim     in   1k

* shifter and its load
xdut     vdd vdig 0 in out out_b  lshv
xload1   out      0    cparasitic  c=100f
xload2   out_b    0    cparasitic  c=100f

.option method=gear maxord=2 reltol=1e-4 trtol=3
.save v(vdd) v(vdig) v(in) v(out) v(out_b) i(vvdd) i(vvdig)
.tran 0.2n 5u

.control
run
let th_dig = mean(v(vdig))/2
let th = mean(v(vdd))/2
meas tran t_out_rise   trig v(in) val=$&th_dig rise=1 targ v(out)   val=$&th rise=1
meas tran t_out_fall   trig v(in) val=$&th_dig fall=1 targ v(out)   val=$&th fall=1
meas tran t_outb_fall  trig v(in) val=$&th_dig rise=1 targ v(out_b) val=$&th fall=1
meas tran t_outb_rise  trig v(in) val=$&th_dig fall=1 targ v(out_b) val=$&th rise=1
let delays = vector(4)
let delays[0] = t_out_rise
let delays[1] = t_out_fall
let delays[2] = t_outb_fall
let delays[3] = t_outb_rise
let delay_ns = 1e9*vecmax(delays)

* both supplies, settled in each input state
meas tran i_vdd_high   avg i(vvdd)  from=2.5u to=2.95u
meas tran i_vdd_low    avg i(vvdd)  from=4.5u to=4.95u
meas tran i_dig_high   avg i(vvdig) from=2.5u to=2.95u
meas tran i_dig_low    avg i(vvdig) from=4.5u to=4.95u
let currents = vector(4)
let currents[0] = abs(i_vdd_high)
let currents[1] = abs(i_vdd_low)
let currents[2] = abs(i_dig_high)
let currents[3] = abs(i_dig_low)
let i_static_na = 1e9*vecmax(currents)
print delay_ns i_static_na
.endc
.end
