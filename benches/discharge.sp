* discharge: 2 kV human-body model from WE to each rail, both polarities
* ==============================================================================
* discharge.sp
* Human-body discharge through the WE protection
* ==============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_esd.lib
.param vdd=3.3 vdd_dig=1.2 vref=0.5
.option method=gear maxord=2 reltol=1e-3

* The kit's antenna diodes are modelled for reverse bias only, so each stripe
* on PAD is the kit's 2 kV ESD diode model at the stripe's junction, 35 um2 and
* 58 um of perimeter for 1.26 by 27.78 um. The rail diodes are the kit's ESD
* cells, as drawn. The up pair's NWell and the down pair's isolated p-well
* meet the substrate and VDD through well junctions, given here the kit's ESD
* well-junction model at the wells' areas.
.param stripe_a=35 stripe_p=58.08

.subckt stand PAD VDD VSS
* protection, as cells/weprot.spice
dup1   PAD    shield  diodevdd_mod  area={stripe_a} pj={stripe_p}
dup2   PAD    shield  diodevdd_mod  area={stripe_a} pj={stripe_p}
dddn1  shield PAD     diodevss_mod  area={stripe_a} pj={stripe_p}
dddn2  shield PAD     diodevss_mod  area={stripe_a} pj={stripe_p}
xdvss  VDD    shield  VSS           diodevss_4kv
xdvdd  VDD    shield  VSS           diodevdd_4kv
xrhold VREF   shield  VSS           rppd      w=1u   l=385u  b=0
xrser  PAD    WE      VSS           rppd      w=2u   l=7.7u  b=0

* wells
dwell  VSS    shield  dsub_2kv_mod  area=195.8  pj=74.6
dbox   shield VDD     dsub_2kv_mod  area=296.1  pj=84.7
dboxs  VSS    VDD     dsub_2kv_mod  area=296.1  pj=84.7

* core input side: R_iso in ten segments, and the OTA's input pair on SN
xriso1 WE   iso1  VSS  rppd  w=1u  l=39u  b=0
xriso2 iso1 iso2  VSS  rppd  w=1u  l=39u  b=0
xriso3 iso2 iso3  VSS  rppd  w=1u  l=39u  b=0
xriso4 iso3 iso4  VSS  rppd  w=1u  l=39u  b=0
xriso5 iso4 iso5  VSS  rppd  w=1u  l=39u  b=0
xriso6 iso5 iso6  VSS  rppd  w=1u  l=39u  b=0
xriso7 iso6 iso7  VSS  rppd  w=1u  l=39u  b=0
xriso8 iso7 iso8  VSS  rppd  w=1u  l=39u  b=0
xriso9 iso8 iso9  VSS  rppd  w=1u  l=39u  b=0
xriso0 iso9 SN    VSS  rppd  w=1u  l=39u  b=0
csn    SN   VSS   0.5p

* The chip's clamp on the 3.3 V rail, as the kit's sg13g2_IOPadIOVdd: its RC
* resistor and inverter cells, and its 172 clamp fingers of 4.4 by 0.6 um in
* two devices, 88 with the drain on VSS and 84 with the drain on VDD. The
* cell's own clamp holds a small antenna diode on the gate, whose model stalls
* ngspice here, so the fingers are drawn without it.
xrc    VDD   rc     sg13g2_RCClampResistor
xinv   VDD   VSS    rc     ngate  sg13g2_RCClampInverter
xcl1   VSS   ngate  VDD    VSS    sg13_hv_nmos  w=387.2u  l=0.6u  ng=88
xcl2   VDD   ngate  VSS    VSS    sg13_hv_nmos  w=369.6u  l=0.6u  ng=84
.ends stand

* The clamp's resistors take their body from the global sub!.
.global sub!
vsub   sub!  0  0

* ------------------------------------------------------------------------------
* Four zaps
* ------------------------------------------------------------------------------
* 100 pF through 1.5 kOhm and the tester's 7.5 uH. A 2 kV step behind the
* uncharged capacitor drives the same current as the charged one, and keeps
* the operating point at rest. VSS is the return of the first two zaps and
* VDD of the other two, and the other rail is left to the clamp.
vhbm1  s1  0  pwl(0 0 1n 0 2n 2000)
chbm1  s1  q1  100p
lhbm1  q1  r1  7.5u
rhbm1  r1  pad1  1.5k
xs1    pad1  vdd1  0     stand

vhbm2  s2  0  pwl(0 0 1n 0 2n -2000)
chbm2  s2  q2  100p
lhbm2  q2  r2  7.5u
rhbm2  r2  pad2  1.5k
xs2    pad2  vdd2  0     stand

vhbm3  s3  0  pwl(0 0 1n 0 2n 2000)
chbm3  s3  q3  100p
lhbm3  q3  r3  7.5u
rhbm3  r3  pad3  1.5k
xs3    pad3  0     vss3  stand

vhbm4  s4  0  pwl(0 0 1n 0 2n -2000)
chbm4  s4  q4  100p
lhbm4  q4  r4  7.5u
rhbm4  r4  pad4  1.5k
xs4    pad4  0     vss4  stand

.control
save v(pad1) v(xs1.we) v(xs1.sn) v(vdd1) v(pad2) v(xs2.we) v(xs2.sn) v(vdd2)
+    v(pad3) v(xs3.we) v(xs3.sn) v(vss3) v(pad4) v(xs4.we) v(xs4.sn) v(vss4) i(lhbm1)
tran 0.2n 1u

* peaks against the return rail of each zap
meas tran pad_pos_vss_v  max v(pad1)
meas tran we_pos_vss_v   max v(xs1.we)
meas tran sn_pos_vss_v   max v(xs1.sn)
meas tran i_peak_a       max i(lhbm1)
meas tran pad_neg_vss_v  min v(pad2)
meas tran we_neg_vss_v   min v(xs2.we)
meas tran sn_neg_vss_v   min v(xs2.sn)
meas tran pad_pos_vdd_v  max v(pad3)
meas tran we_pos_vdd_v   max v(xs3.we)
meas tran sn_pos_vdd_v   max v(xs3.sn)
meas tran pad_neg_vdd_v  min v(pad4)
meas tran we_neg_vdd_v   min v(xs4.we)
meas tran sn_neg_vdd_v   min v(xs4.sn)

* SN against both rails, which its junctions and the gates on it face
let sn_vdd1 = abs(v(xs1.sn) - v(vdd1))
let sn_vdd2 = abs(v(xs2.sn) - v(vdd2))
let sn_vss3 = abs(v(xs3.sn) - v(vss3))
let sn_vss4 = abs(v(xs4.sn) - v(vss4))
meas tran sn_vdd_pos_vss_v max sn_vdd1
meas tran sn_vdd_neg_vss_v max sn_vdd2
meas tran sn_vss_pos_vdd_v max sn_vss3
meas tran sn_vss_neg_vdd_v max sn_vss4
let sn_all = vector(8)
let sn_all[0] = abs(sn_pos_vss_v)
let sn_all[1] = abs(sn_neg_vss_v)
let sn_all[2] = abs(sn_pos_vdd_v)
let sn_all[3] = abs(sn_neg_vdd_v)
let sn_all[4] = sn_vdd_pos_vss_v
let sn_all[5] = sn_vdd_neg_vss_v
let sn_all[6] = sn_vss_pos_vdd_v
let sn_all[7] = sn_vss_neg_vdd_v
let sn_gate_v = vecmax(sn_all)
print pad_pos_vss_v we_pos_vss_v sn_pos_vss_v pad_neg_vss_v we_neg_vss_v sn_neg_vss_v
print pad_pos_vdd_v we_pos_vdd_v sn_pos_vdd_v pad_neg_vdd_v we_neg_vdd_v sn_neg_vdd_v
print sn_vdd_pos_vss_v sn_vdd_neg_vss_v sn_vss_pos_vdd_v sn_vss_neg_vdd_v
print i_peak_a sn_gate_v
.endc
.end
