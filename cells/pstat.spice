* ==============================================================================
* pstat.spice
* Potentiostat: OTA, regulating NMOS, isolation resistor, hold switch
* ==============================================================================

.subckt pstat VDD VSS en_a hold bleed nbias VREF WE INT

* regulation loop
xota  VDD    VSS    en_a   nbias  VREF  SN    gate  ota
xmn   INT    gate   SN     VSS    sg13_hv_nmos  w=1u   l=20u  ng=1  $ long: low DIBL at the 1.25 V reset step, low gm at 50 nA

* feedforward around Mn
* Mn's transconductance follows the input current, so on its own the loop's
* crossover moved with it. Above gm/(2 pi C_f) this capacitor carries the OTA's
* output onto SN instead, and the crossover settles near GBW x C_f/(C_f + C_SN)
* whatever the current.
xcf   gate   SN            cap_cmim      w=8u   l=8u                 $ 0.1 pF: past gm at 50 nA; 57 deg or more extracted, 10 pA to 50 nA

* electrode isolation
* The OTA senses SN, not WE. R_iso with the electrode's C_dl gives the zero
* that holds the loop stable at 1 nA.
xriso1  SN     iso1   VSS    rppd   w=1u    l=39u   b=0                $ ten 10 kOhm segments, 100 kOhm
xriso2  iso1   iso2   VSS    rppd   w=1u    l=39u   b=0
xriso3  iso2   iso3   VSS    rppd   w=1u    l=39u   b=0
xriso4  iso3   iso4   VSS    rppd   w=1u    l=39u   b=0
xriso5  iso4   iso5   VSS    rppd   w=1u    l=39u   b=0
xriso6  iso5   iso6   VSS    rppd   w=1u    l=39u   b=0
xriso7  iso6   iso7   VSS    rppd   w=1u    l=39u   b=0
xriso8  iso7   iso8   VSS    rppd   w=1u    l=39u   b=0
xriso9  iso8   iso9   VSS    rppd   w=1u    l=39u   b=0
xriso10 iso9   WE     VSS    rppd   w=1u    l=39u   b=0

* hold switch
xmh   SN     hold   VREF   VSS    sg13_hv_nmos  w=2u   l=0.5u ng=1  $ about 1 kOhm at VDD 3.0 V and VREF 0.6 V

* settling sink
* While the electrode settles, about 20 nA from SN keeps Mn conducting, so C_dl
* relaxes through the loop even when the OTA's offset puts SN's target below
* the level that hold left. The sink's switch turns off over microseconds,
* because a sudden stop kicked the electrode by 1.7 mV at 1 nA, where the loop
* is slowest.
xmbl  sink   nbias  VSS    VSS    sg13_hv_nmos  w=0.3u l=30u  ng=1  $ about 20 nA: above 1.5 mV across R_iso + R_s
xmbs  SN     slow   sink   VSS    sg13_hv_nmos  w=0.5u l=0.5u ng=1  $ small, for little charge and junction leakage on SN
xmbi1 bleed_n bleed VDD    VDD    sg13_hv_pmos  w=0.5u l=0.5u ng=1  $ inverter
xmbi2 bleed_n bleed VSS    VSS    sg13_hv_nmos  w=0.5u l=0.5u ng=1  $ inverter
xmbu  slow   bleed_n VDD   VDD    sg13_hv_pmos  w=0.5u l=0.5u ng=1  $ fast turn-on
xmbd  slow   bleed_n VSS   VSS    sg13_hv_nmos  w=0.3u l=100u ng=1  $ weak: the sink fades over about 5 us
xcbs  slow   VSS           cap_cmim      w=26u  l=26u          $ 1 pF

* anodic sink
* Mn can only source current into SN. When the electrode pushes a net current
* into WE, the OTA turns Mn off, the replica xmaq can no longer take the whole
* of the 0.4 nA from xmab, ax rises until xmac passes the rest into xmad, and
* xmas takes the electrode's current from SN to VSS, so the loop stays closed.
* xmas stays off while Mn carries more than about 4 pA. Mn and xmas conduct
* together only near zero net current, where a few pA circulate through INT.
xman  ap     nbias  VSS    VSS    sg13_hv_nmos  w=0.3u l=30u  ng=1  $ about 20 nA into the PMOS diode, none in power-down
xmap  ap     ap     VDD    VDD    sg13_hv_pmos  w=4u   l=1u   ng=1  $ diode
xmab  ax     ap     VDD    VDD    sg13_hv_pmos  w=0.3u l=5u   ng=1  $ 0.4 nA: sets the largest anodic current held
xmaq  ax     gate   VREF   VSS    sg13_hv_nmos  w=20u  l=1u   ng=2  $ replica of Mn, about 100 times its current
xmac  ay     VREF   ax     ax     sg13_hv_pmos  w=0.3u l=5u   ng=1  $ level shift, own well: off while xmaq holds ax near VREF
xmad  ay     ay     VSS    VSS    sg13_hv_nmos  w=0.3u l=4u   ng=1  $ diode
xmas  SN     ay     VSS    VSS    sg13_hv_nmos  w=0.3u l=4u   ng=1  $ 1:1 sink, long: 0.4 pA drain leakage at 85 C

.ends pstat
