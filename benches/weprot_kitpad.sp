* horpot leakage of the kit's analog pad cell on WE at 85 C

* ==============================================================================
* weprot_kitpad.sp
* The kit's analog pad cell in place of the WE protection
* ==============================================================================

.param vdd=3.3 vdd_dig=1.2 vref=0.5

* The default gmin of 1e-12 S sits across every junction and would add pA of
* its own at these potentials, so it is set far below the figures.
.option gmin=1e-15

* The pad cell's rppd bodies go to the global net sub!, the substrate, which
* would float without a tie and leave the operating point singular.
.global sub!
vsub   sub!      0         0

* supplies
vvdd   vdd       0         {vdd}
vvdig  vdd_dig   0         {vdd_dig}

* The pad cell's pad is the electrode's side and padres the core's side, behind
* its secondary protection. IOVDD is the channel's VDD.
xpad0  0 vdd_dig 0 vdd pad0 we0 sg13g2_IOPadAnalog
vwe0   we0       0         {vref - 5.5m}

xpad1  0 vdd_dig 0 vdd pad1 we1 sg13g2_IOPadAnalog
vwe1   we1       0         {vref}

.control
op

* i(v) is the current from the pad cell's padres into the source
let leak_pa      = i(vwe0)*1e12
let leak_zero_pa = i(vwe1)*1e12
print leak_pa
print leak_zero_pa
.endc

.end
