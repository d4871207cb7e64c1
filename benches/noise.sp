* horpot output noise for one frame, an estimate from .noise plus kT/C

* ==============================================================================
* noise.sp
* Frame noise spectra and switch capacitances at VOUT
* ==============================================================================

.include cells/pstat.spice
.include cells/ota.spice
.include cells/core.spice

.param vdd=3.3 vdd_dig=1.2 vref=0.5
.param iin=50n rs=20k cdl=220p

* ------------------------------------------------------------------------------
* Potentiostat loop, INT held, hold switch open
* ------------------------------------------------------------------------------
* The loop runs as the potentiostat's schematic, so that the electrode share
* can be named device by device. The drawn core below takes the rest.
vdd    vdd    0      {vdd}
ven    en     0      {vdd}
vhold  hold   0      0
vref   vr     0      {vref}  ac 1
xbias  vdd    0      en     nbias  pbias  vclamp bias
vint   intsrc 0      {vdd-0.6}
rint   intsrc int    100
xpstat vdd    0      en     hold   0      nbias  vr     wep    int    pstat
xprot  vdd    0      vr     we     wep    weprot
rs     we     dl     {rs}
cdl    dl     0      {cdl}
iin    dl     0      {iin}

* ------------------------------------------------------------------------------
* Core, for charge gains, switch capacitances, clamp level and follower
* ------------------------------------------------------------------------------
* INT takes the electrode current from a bench source and its level from
* 1 GOhm, far above the 4 MOhm of C_int at the 10 kHz test frequency. A and H
* get 1 TOhm for their operating points while their switches are open. These
* bench resistors are noiseless, so only the cells' devices reach VOUT.
xbcore vdd    0      en     ncore  pcore  vccore bias
xcore  vdd    0      en     hold   0      rstb   smp    smpb   clamp  ncore  pcore  vccore vr     wecore vout   core
xprotc vdd    0      vr     wec    wecore weprot
rsc    wec    dlc    {rs}
cdlc   dlc    0      {cdl}
iinc   dlc    0      {iin}
ifeed  vdd    xcore.int     {iin}
rfeed  intsrc xcore.int     1g   noisy=0
ra     intsrc xcore.xcds.a  1t   noisy=0
rh     vccore xcore.xcds.h  1t   noisy=0
xload  vout   0      cparasitic  c=5p

* levels: reset off, sample closed, clamp open
vrst   rstb_s 0      {vdd}
vsmp   smp_s  0      {vdd}
vsmpb  smpb_s 0      0
vclmp  clmp_s 0      0
rrst   rstb_s rstb   1k   noisy=0
rsmp   smp_s  smp    1k   noisy=0
rsmpb  smpb_s smpb   1k   noisy=0
rclmp  clmp_s clamp  1k   noisy=0

* test currents: into INT, through the sample switch, through the clamp
iqint  0          xcore.int     dc 0  ac 0
iqtg   xcore.int  xcore.xcds.a  dc 0  ac 0
iqcl   vccore     xcore.xcds.h  dc 0  ac 0

.control
shell rm -f noise_terms.txt noise_loop.txt noise_electrode.txt noise_vclamp.txt noise_follower.txt

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let kelvin  = @rint[temp] + 273.15
let r_iso   = abs((v(xpstat.sn) - v(we))/i(vint))
let r_s     = @rs[resistance]
let c_dl    = @cdl[capacitance]
let omega   = 2*pi*10k
set vdd_v   = "$&v(vdd)"
set omega   = "$&omega"
echo "kelvin = $&kelvin"   > noise_terms.txt
echo "r_iso = $&r_iso"    >> noise_terms.txt
echo "r_s = $&r_s"        >> noise_terms.txt
echo "c_dl = $&c_dl"      >> noise_terms.txt

* ------------------------------------------------------------------------------
* Loop noise at the C_dl node
* ------------------------------------------------------------------------------
* A summary point makes ngspice keep each device's spectrum, so the electrode
* share (R_iso and the bench's R_s) is written apart from the whole loop. The
* noise script books the quadrature difference to the OTA.
noise v(dl) vref dec 50 1 100meg 1
setplot previous
let s_loop      = onoise_spectrum^2
let s_electrode = onoise_rs^2
foreach segment 1 2 3 4 5 6 7 8 9 10
  let s_electrode = s_electrode + onoise_n.xpstat.xriso{$segment}.nr1^2
end
wrdata noise_loop.txt      s_loop
wrdata noise_electrode.txt s_electrode
alter vref acmag=0

* ------------------------------------------------------------------------------
* Integration window: charge at INT to VOUT
* ------------------------------------------------------------------------------
alter iqint acmag=1
ac lin 1 10k 10k
let c_int   = imag(1/v(xcore.int))/$omega
let g_cds   = mag(v(vout)/v(xcore.int))
echo "c_int = $&c_int"     >> noise_terms.txt
echo "g_cds = $&g_cds"     >> noise_terms.txt
alter iqint acmag=0

* ------------------------------------------------------------------------------
* Clamp release, sample switch closed
* ------------------------------------------------------------------------------
alter iqcl acmag=1
ac lin 1 10k 10k
let c_clamp = imag(1/(v(xcore.xcds.h) - v(vccore)))/$omega
let g_clamp = $omega*mag(v(vout))
echo "c_clamp = $&c_clamp" >> noise_terms.txt
echo "g_clamp = $&g_clamp" >> noise_terms.txt
alter iqcl acmag=0

* H takes the noise of vclamp at the release and keeps it to the end of the
* frame, so the clamp level is sampled with H attached.
alter vclmp dc=$vdd_v
alter vref acmag=1
noise v(vccore) vref dec 50 1 1g
setplot previous
let s_vclamp    = onoise_spectrum^2
wrdata noise_vclamp.txt    s_vclamp
alter vref acmag=0
alter vclmp dc=0

* ------------------------------------------------------------------------------
* Sample release and hold, clamp open
* ------------------------------------------------------------------------------
alter vsmp dc=0
alter vsmpb dc=$vdd_v
alter iqtg acmag=1
ac lin 1 10k 10k
let c_tg    = imag(1/(v(xcore.xcds.a) - v(xcore.int)))/$omega
let g_tg    = $omega*mag(v(vout))
echo "c_tg = $&c_tg"       >> noise_terms.txt
echo "g_tg = $&g_tg"       >> noise_terms.txt
alter iqtg acmag=0

alter vref acmag=1
noise v(vout) vref dec 50 1 1g
setplot previous
let s_follower  = onoise_spectrum^2
wrdata noise_follower.txt  s_follower
.endc

.end
