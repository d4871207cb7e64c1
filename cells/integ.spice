* ==============================================================================
* integ.spice
* Charge integrator with reset and overrange catch
* ==============================================================================

.subckt integ VDD VSS rst_b vclamp INT

* integrating capacitor
xcint1  INT  VSS    cap_cmim      w=18.2u  l=18.2u         $ 0.5 pF unit, seven make C_int 3.5 pF
xcint2  INT  VSS    cap_cmim      w=18.2u  l=18.2u
xcint3  INT  VSS    cap_cmim      w=18.2u  l=18.2u
xcint4  INT  VSS    cap_cmim      w=18.2u  l=18.2u
xcint5  INT  VSS    cap_cmim      w=18.2u  l=18.2u
xcint6  INT  VSS    cap_cmim      w=18.2u  l=18.2u
xcint7  INT  VSS    cap_cmim      w=18.2u  l=18.2u

* reset
xmrst  INT  rst_b  VDD  VDD      sg13_hv_pmos  w=0.5u l=0.5u        $ 4 pF back to VDD in under 0.5 us, small channel charge

* overrange catch
* The follower from vclamp stays off over the whole 1.25 V window and holds INT
* above the regulating NMOS's saturation edge when the input overranges.
xmcat  VDD  vclamp INT  VSS      sg13_hv_nmos  w=40u  l=0.5u  ng=4  $ wide for a low Vgs up to 6 uA, leaks only fA

.ends integ
