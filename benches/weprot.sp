* horpot leakage of the WE protection at 85 C

* ==============================================================================
* weprot.sp
* Current that the WE protection drives into the core's WE
* ==============================================================================

.include cells/weprot.spice

.param vdd=3.3 vdd_dig=1.2 vref=0.5

* The default gmin of 1e-12 S sits across every junction and would add pA of
* its own at these potentials, so it is set far below the figures.
.option gmin=1e-15

* The protection has no control input and no bias, so active, power-down and
* VDD_DIG absent leave its nets at the same potentials: VDD up, VREF driven,
* WE at VREF less I_in x R_iso (in power-down hold keeps SN at VREF and the
* electrode's current still crosses R_iso). One figure covers all three.

* supplies
vvdd   vdd       0         {vdd}
vvref  vref_src  0         {vref}
rvref  vref_src  vref      1k

* Neither extraction gives the substrate junctions of the wells on shield,
* so each copy carries them here as the kit's isolbox: the NWell of the up
* pad diode (30.98 by 6.32 um, its p-well tied to it) and the isolated
* p-well of the down pad diode in its VDD box (33.5 by 8.84 um). Both leak
* into shield, not into WE.

* WE at VREF less 5.5 mV, the largest drop of 50 nA across R_iso at rppd wcs
xprot0 vdd 0 vref pad0 we0 weprot
xwell0 xprot0.shield xprot0.shield 0 isolbox l=30.98u w=6.32u
xbox0  xprot0.shield vdd           0 isolbox l=33.5u  w=8.84u
vwe0   we0       0         {vref - 5.5m}

* WE at VREF, the electrode at zero current
xprot1 vdd 0 vref pad1 we1 weprot
xwell1 xprot1.shield xprot1.shield 0 isolbox l=30.98u w=6.32u
xbox1  xprot1.shield vdd           0 isolbox l=33.5u  w=8.84u
vwe1   we1       0         {vref}

* PAD driven and WE held, for the capacitance that the protection adds to the
* electrode's node
xprot2 vdd 0 vref pad2 we2 weprot
xwell2 xprot2.shield xprot2.shield 0 isolbox l=30.98u w=6.32u
xbox2  xprot2.shield vdd           0 isolbox l=33.5u  w=8.84u
vpad2  pad2      0         dc {vref - 5.5m} ac 1
vwe2   we2       0         {vref - 5.5m}

.control
op

* i(v) is the current from the protection's WE into the source
let leak_pa      = i(vwe0)*1e12
let leak_zero_pa = i(vwe1)*1e12
let shield_uv    = (v(xprot0.shield) - v(vref))*1e6
print leak_pa
print leak_zero_pa
print shield_uv

ac lin 1 100k 100k
let c_pad_ff = imag(-i(vpad2))/(2*pi*100k)*1e15
print c_pad_ff
.endc

.end
