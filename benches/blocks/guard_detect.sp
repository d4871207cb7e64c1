guard_detect: VDD_DIG detector thresholds
* ==============================================================================
* guard_detect.sp
* Detector thresholds, rising and falling VDD_DIG
* ==============================================================================

.param vdd=3.3 vdd_dig=1.2 vref=0.5

vsup   supply  0      {vdd}
vdig   digital 0      0

* level-shifter outputs in the active state
vlin   lin     0      {vdd}
rlin   lin     line   1k
vlo    low     0      0
rlo    low     lineb  1k

xguard supply digital 0 line lineb 0 lineb lineb lineb en_a hold bleed rst_b clamp smp smp_b  guard

.control
dc vdig 0 1.4 2m
let vdd_half = v(supply)[0]/2
set half = $&vdd_half
meas dc th_rise_v when v(en_a)=$half rise=1
dc vdig 1.4 0 -2m
meas dc th_fall_v when v(en_a)=$half fall=1
.endc
.end
