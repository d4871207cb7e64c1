* ==============================================================================
* lshv.spice
* Level shifter from 1.2 V logic to VDD
* ==============================================================================

.subckt lshv VDD VDD_DIG VSS in out out_b

* input inverter
xmp0  in_b  in    VDD_DIG  VDD_DIG  sg13_hv_pmos  w=4u    l=0.5u  $ wide, as the hv PMOS is barely on at 1.08 V cold
xmn0  in_b  in    VSS      VSS      sg13_hv_nmos  w=1u    l=0.5u  $ drives one latch gate

* latch
xmn1  x     in    VSS      VSS      sg13_hv_nmos  w=8u    l=0.5u  ng=2  $ 1.08 V gate must beat the full-on PMOS at ss cold
xmn2  y     in_b  VSS      VSS      sg13_hv_nmos  w=8u    l=0.5u  ng=2  $ as xmn1
xmp1  x     y     VDD      VDD      sg13_hv_pmos  w=0.5u  l=2u    $ weak, ratioed against the NMOS
xmp2  y     x     VDD      VDD      sg13_hv_pmos  w=0.5u  l=2u    $ as xmp1

* With VDD_DIG absent both inputs are low. Weak cross-coupled NMOS keep the
* low node driven, so neither node floats and the buffers draw no crowbar.
xmk1  x     y     VSS      VSS      sg13_hv_nmos  w=0.3u  l=2u    $ weak against the input pair
xmk2  y     x     VSS      VSS      sg13_hv_nmos  w=0.3u  l=2u    $ as xmk1

* output buffers
xmp3  out   x     VDD      VDD      sg13_hv_pmos  w=3u    l=0.5u  $ 100 fF in a few ns
xmn3  out   x     VSS      VSS      sg13_hv_nmos  w=1.5u  l=0.5u  $ balanced edges
xmp4  out_b y     VDD      VDD      sg13_hv_pmos  w=3u    l=0.5u  $ as xmp3
xmn4  out_b y     VSS      VSS      sg13_hv_nmos  w=1.5u  l=0.5u  $ as xmn3

.ends lshv
