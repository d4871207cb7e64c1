* horpot rppd body capacitance held by the kit's model

* ==============================================================================
* rppd_body.sp
* Capacitance of one R_iso segment to its bulk terminal
* ==============================================================================

.param vdd=3.3 vdd_dig=1.2 vref=0.5

* The extraction leaves each rppd body on a floating net, so its capacitance
* reaches the simulation only if the device model carries it. One end of a
* segment is driven, the other is left open, and the bulk is on ground.
vdrive  a      0      dc {vref} ac 1
xseg    a      b      0      rppd  w=1u  l=39u  b=0
rleak   b      0      1t

.control
ac lin 1 1meg 1meg
let c_body_ff = imag(-i(vdrive))/(2*pi*1meg)*1e15
print c_body_ff
.endc

.end
