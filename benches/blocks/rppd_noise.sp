* horpot rppd thermal noise against 4kT/R

* ==============================================================================
* rppd_noise.sp
* Thermal noise of the kit resistor at zero bias
* ==============================================================================

.param vdd=3.3 vdd_dig=1.2 vref=0.5

* R_iso's geometry, against an ideal resistor of the same value
itest  0      out    dc 0  ac 1
xr     out    0      0      rppd  w=1u  l=390u  b=0
iref   0      ref    dc 0  ac 1
rref   ref    0      100k

.control
* resistance from a 1 nA probe, small enough to keep flicker noise out
alter itest dc=1n
op
let r_ohm       = v(out)/1n
let kelvin      = @rref[temp] + 273.15
set r_dc        = "$&r_ohm"
set kelvin      = "$&kelvin"
print r_ohm
alter itest dc=0
alter @rref[resistance] = r_ohm

* both spectra at 10 kHz, the eleventh point, where the body is flat
noise v(out) itest dec 10 1k 1meg
setplot previous
let four_kt_r   = 4*1.380649e-23*$kelvin*$r_dc
let rppd_ratio  = onoise_spectrum[10]^2/four_kt_r
print rppd_ratio

noise v(ref) iref dec 10 1k 1meg
setplot previous
let four_kt_r   = 4*1.380649e-23*$kelvin*$r_dc
let ideal_ratio = onoise_spectrum[10]^2/four_kt_r
print ideal_ratio
.endc

.end
