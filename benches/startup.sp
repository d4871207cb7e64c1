startup: bias reference from an all-zero state
* ==============================================================================
* startup.sp
* Reference start-up after supply ramp and power-down release
* ==============================================================================

.param vdd=3.3 vdd_dig=1.2 vref=0.5

* ------------------------------------------------------------------------------
* supply and enable
* ------------------------------------------------------------------------------
vsup   supply  0     pwl(0 0 10u {vdd})
vib    supply  vddb  0
ven    en_src  0     pwl(0 0 15u 0 15.005u {vdd})
ren    en_src  en_a  1k

xbias  vddb 0 en_a nbias pbias vclamp  bias

* ------------------------------------------------------------------------------
* loads
* ------------------------------------------------------------------------------
* nbias: the measured unit sink and nine more mirror gates
vsink  sink    0     1
xmn    sink    nbias 0 0  sg13_hv_nmos w=18u l=4u ng=9
vunit  sink    udrain 0
xmeas  udrain  nbias 0 0  sg13_hv_nmos w=2u l=4u ng=1

* pbias: two unit sources into 1.5 V
vsrc   srcd    0     1.5
xmp1   srcd    pbias supply supply  sg13_hv_pmos w=4u l=4u ng=1
xmp2   srcd    pbias supply supply  sg13_hv_pmos w=4u l=4u ng=1

* vclamp: clamp switch into 1 pF, closed as in power-down
xmcl   hnode   supply vclamp 0  sg13_hv_nmos w=1u l=0.5u ng=1
xch    hnode   0     cap_cmim w=26u l=26u

* ------------------------------------------------------------------------------
* measures
* ------------------------------------------------------------------------------
.option method=gear maxord=2
* The extracted bias holds some 250 floating resistor-body nets on tiny
* capacitors, on which the default solver takes a hundred times longer.
.option klu
.save i(vunit) i(vib) v(en_a) v(supply) v(vclamp)

.control
tran 20n 40u

meas tran vdd_end  find v(supply) at=40u
let enable_half = vdd_end/2
meas tran t_enable when v(en_a)=$&enable_half rise=1
meas tran i_settled avg i(vunit) from=35u to=40u

* The reference overshoots, so its start-up ends at the last entry into a band
* of 10% around the settled current, from either side. A reference that never
* starts leaves only leakage, so below 0.1 uA the whole record after enable is
* printed, a lower bound of its start-up time.
let deviation = abs(i(vunit) - i_settled)
let band = 0.1*i_settled
if i_settled < 1e-7
  let t_ready = 40u
else
  meas tran t_ready when deviation=$&band cross=last
end

* peak against the settled current
meas tran i_peak max i(vunit) from=$&t_enable to=40u
let overshoot = i_peak/i_settled
print overshoot

let t_us = (t_ready - t_enable)*1e6
print t_us

meas tran i_supply avg i(vib) from=35u to=40u
let i_bias_ua = i_supply*1e6
print i_bias_ua

meas tran vclamp_settled avg v(vclamp) from=35u to=40u
let vclamp_v = vclamp_settled
print vclamp_v
.endc

.end
