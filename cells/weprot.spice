* ==============================================================================
* weprot.spice
* ESD protection of the working electrode
* ==============================================================================

.subckt weprot VDD VSS VREF PAD WE

* Every junction on PAD lies between PAD and shield, which rhold keeps at VREF,
* so in operation none of them sees more than the few mV that R_iso drops, and
* no junction joins PAD to the substrate or a rail. The rail diodes hang on
* shield, and their reverse current flows through rhold from the VREF pin,
* never through WE. A discharge crosses one diode of each pair, so it reaches
* a rail through two diode drops.

* pad pair, up
xdup1  PAD    shield        dpantenna  l=1.26u  w=27.78u  $ stripe of the kit's DCPDiode, its NWell is shield
xdup2  PAD    shield        dpantenna  l=1.26u  w=27.78u  $ second stripe, as the kit's pad

* The dpantenna model holds only the P+ to NWell junction. Its NWell also
* meets the substrate, so the kit's well-to-substrate junction is added by
* hand: an isolbox with its p-well tied to its NWell, which leaves only the
* ddnwpsub junction. It is sized as the well that holds both stripes beside an
* ntap (about 8 by 30 um) and leaks about 7 pA at 85 C, into shield. It is
* drawn as no device of its own, so LVS must leave it out.
xwsh   shield shield  VSS   isolbox    l=30u    w=8u      $ NWell of xdup1 and xdup2

* pad pair, down
* An NWell on PAD would leak to the substrate at VREF (7 pA for the same well
* at 85 C), so the N+ stripes sit in a p-well isolated by an isolbox. The
* p-well is shield and the box's NWell is VDD, so the box's own junctions
* leak into shield and the rails only.
xddn1  shield PAD           dantenna   l=1.26u  w=27.78u  $ stripe of the kit's DCNDiode, in the isolated p-well
xddn2  shield PAD           dantenna   l=1.26u  w=27.78u  $ as xddn1
xbox   shield VDD     VSS   isolbox    l=32u    w=10u     $ holds both stripes and a ptap ring

* rail diodes
xdvss1 VSS    shield        dantenna   l=1.26u  w=27.78u  $ stripe of the kit's DCNDiode
xdvss2 VSS    shield        dantenna   l=1.26u  w=27.78u  $ as xdvss1
xdvdd1 shield VDD           dpantenna  l=1.26u  w=27.78u  $ NWell on VDD, its well junction is on the rails
xdvdd2 shield VDD           dpantenna  l=1.26u  w=27.78u  $ as xdvdd1

* shield bias
xrhold VREF   shield  VSS   rppd       w=1u     l=385u  b=0  $ 100 kOhm: 1 nA of rail-diode current drops 0.1 mV

* core side
* Only R_iso of the core meets WE, so no second stage is needed. The series
* resistor adds to the electrode's R_s in the loop.
xrser  PAD    WE      VSS   rppd       w=2u     l=7.7u  b=0  $ 1 kOhm, a tenth of the smallest R_s

.ends weprot
