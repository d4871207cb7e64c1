* ==============================================================================
* integ.spice
* Charge integrator with reset and overrange catch
* ==============================================================================

.subckt integ VDD VSS rst_b vclamp INT

* integrating capacitor
xcint  INT  VSS    cap_cmim      w=48.3u  l=48.3u         $ 3.5 pF, with C_a 4 pF during the window

* reset
xmrst  INT  rst_b  VDD  VDD      sg13_hv_pmos  w=0.5u l=0.5u        $ 4 pF back to VDD in under 0.5 us, small channel charge

* overrange catch
* The follower from vclamp stays off over the whole 1.25 V window and holds INT
* above the regulating NMOS's saturation edge when the input overranges.
xmcat  VDD  vclamp INT  VSS      sg13_hv_nmos  w=40u  l=0.5u  ng=4  $ wide for a low Vgs up to 6 uA, leaks only fA

* wiring
xcw    INT  VSS    cparasitic    c=30f                          $ estimated wire load

.ends integ
