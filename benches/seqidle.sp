* seqidle: 1.2 V supply current of the sequencer in power-down, as in use
* ==============================================================================
* seqidle.sp
* Power-down current of the sequencer after its first count
* ==============================================================================

.include build/rtl/seq.spice
.param vdd=3.3 vdd_dig=1.2 vref=0.5

* With the default vntol of 1 uV this deck stops with 'timestep too small' on
* clk or rst_n at the first step of a clock edge, at a cycle that moves with
* the solver and the step limit while every node holds a clean logic level.
* Newton cannot settle those two resistor-fed nets to 1 uV there, so vntol is
* 0.1 mV and each net carries 1 pF of pin and wiring load.
.option method=gear maxord=2 reltol=1e-4 trtol=3 vntol=1e-4

* ==============================================================================
* Supplies and pins
* ==============================================================================
* In use RST_N is high and EN low, and the sequencer counts one settle count
* on hold after reset before its clock gate shuts. That count runs on a 10 MHz
* clock to shorten the record, and the power-down current is taken on the
* 1 MHz clock after it.
vdig   vdd_dig   0  {vdd_dig}
vfast  clk_src   clk_mid  pulse(0 {vdd_dig} 1.05u 2n 2n 48n 100n 75)
vslow  clk_mid   0        pulse(0 {vdd_dig} 9.5u 2n 2n 498n 1u)
rclk   clk_src   clk    100
vrstn  rstn_src  0  pwl(0 0 1u 0 1.005u {vdd_dig})
rrstn  rstn_src  rst_n  1k
ven    en_src    0  0
ren    en_src    en     1k
rset1  settle1   0  1k
rset0  settle0   0  1k
cpins  clk       0  1p
crst   rst_n     0  1p

xseq   vdd_dig 0 clk rst_n en settle1 settle0 ready valid
+      en_d hold_d bleed_d rst_d clamp_d smp_d                       seq

* level-shifter inputs
cload1 en_d    0  20f
cload2 hold_d  0  20f
cload3 bleed_d 0  20f
cload4 rst_d   0  20f
cload5 clamp_d 0  20f
cload6 smp_d   0  20f
cload7 ready   0  10f
cload8 valid   0  10f

.control
save i(vdig) v(xseq.gclk)
tran 100n 32u
meas tran i_idle avg i(vdig) from=12u to=32u
meas tran gclk_max max v(xseq.gclk) from=12u to=32u
let i_pd_use_na = -i_idle * 1e9
print i_pd_use_na gclk_max
.endc
.end
