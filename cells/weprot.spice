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

* pad pair, down
* An NWell on PAD would leak to the substrate at VREF (7 pA for the same well
* at 85 C), so the N+ stripes sit in a p-well isolated by nBuLay under an
* NWell ring on VDD. The p-well is shield, so the box's own junctions leak
* into shield and the rails only. The box is drawn from the isolbox's layers
* without its recognition, because signoff's LVS reader knows no isolbox, so
* its junctions and that of the up pair's NWell stand beside the cell in the
* benches.
xddn1  shield PAD           dantenna   l=1.26u  w=27.78u  $ stripe of the kit's DCNDiode, in the isolated p-well
xddn2  shield PAD           dantenna   l=1.26u  w=27.78u  $ as xddn1

* rail diodes
* The kit's ESD cells carry their own guard rings and a forward model for a
* discharge.
xdvss  VDD    shield  VSS   diodevss_4kv                  $ the kit's ESD diode, two N+ stripes on shield
xdvdd  VDD    shield  VSS   diodevdd_4kv                  $ the kit's ESD diode, two P+ stripes on shield

* shield bias
xrhold VREF   shield  VSS   rppd       w=1u     l=385u  b=0  $ 100 kOhm: 1 nA of rail-diode current drops 0.1 mV

* core side
* Only R_iso of the core meets WE, so no second stage is needed. The series
* resistor adds to the electrode's R_s in the loop.
xrser  PAD    WE      VSS   rppd       w=2u     l=7.7u  b=0  $ 1 kOhm, a tenth of the smallest R_s

.ends weprot
