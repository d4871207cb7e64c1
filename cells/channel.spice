* ==============================================================================
* channel.spice
* Analog channel behind the level shifters
* ==============================================================================

.subckt channel VDD VDD_DIG VSS VREF WE VOUT en_d hold_d bleed_d rst_d clamp_d smp_d

* level shifters
xls_en    VDD VDD_DIG VSS en_d    en_ls    en_ls_b                   lshv
xls_hold  VDD VDD_DIG VSS hold_d  hold_ls  hold_ls_b                 lshv
xls_bleed VDD VDD_DIG VSS bleed_d bleed_ls bleed_ls_b                lshv
xls_rst   VDD VDD_DIG VSS rst_d   rst_ls   rst_ls_b                  lshv
xls_clamp VDD VDD_DIG VSS clamp_d clamp_ls clamp_ls_b                lshv
xls_smp   VDD VDD_DIG VSS smp_d   smp_ls   smp_ls_b                  lshv

* supply guard
xguard VDD VDD_DIG VSS en_ls hold_ls bleed_ls rst_ls clamp_ls smp_ls
+      en_a hold bleed rst_b clamp smp smp_b                         guard

* reference
xbias  VDD VSS en_a nbias pbias vclamp                               bias

* protection of WE
xprot  VDD VSS VREF WE we_core                                       weprot

* potentiostat, integrator and CDS
xcore  VDD VSS en_a hold bleed rst_b smp smp_b clamp nbias pbias vclamp
+      VREF we_core VOUT                                             core

.ends channel
