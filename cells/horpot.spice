* ==============================================================================
* horpot.spice
* Readout macro top level
* ==============================================================================
* The sequencer subcircuit seq is written by make rtl into build/rtl/seq.spice.

.subckt horpot VDD VDD_DIG VSS VREF WE VOUT CLK RST_N EN SETTLE1 SETTLE0 READY VALID

xseq     VDD_DIG VSS CLK RST_N EN SETTLE1 SETTLE0 READY VALID
+        en_d hold_d bleed_d rst_d clamp_d smp_d                     seq

xchannel VDD VDD_DIG VSS VREF WE VOUT en_d hold_d bleed_d rst_d clamp_d smp_d
+        channel

.ends horpot
