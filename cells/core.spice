* ==============================================================================
* core.spice
* Potentiostat, integrator and CDS core
* ==============================================================================

.subckt core VDD VSS en_a hold bleed rst_b smp smp_b clamp nbias pbias vclamp VREF WE VOUT

xpstat VDD VSS en_a hold bleed nbias VREF WE INT                    pstat
xinteg VDD VSS rst_b vclamp INT                                      integ
xcds   VDD VSS en_a pbias INT smp smp_b clamp vclamp VOUT            cds

.ends core
