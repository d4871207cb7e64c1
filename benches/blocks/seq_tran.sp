* seq_tran: sequencer standard cells alone, wake and settle
* ==============================================================================
* seq_tran.sp
* Standard-cell sequencer alone through wake
* ==============================================================================

.param vdd=3.3 vdd_dig=1.2 vref=0.5
.include build/rtl/seq.spice
.option method=gear maxord=2 reltol=1e-4 trtol=3

* supplies and pins
vdig vdd_dig 0 {vdd_dig}
vclk clk_src 0 pulse(0 {vdd_dig} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd_dig})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 5u 0 5.005u {vdd_dig})
ren en_src en 1k
rset1 settle_1 0 1k
rset0 settle_0 0 1k

xseq vdd_dig 0 clk rst_n en settle_1 settle_0 ready valid en_a hold rst clamp smp seq
cl1 en_a 0 5f
cl2 hold 0 5f
cl3 rst 0 5f
cl4 clamp 0 5f
cl5 smp 0 5f
cl6 ready 0 5f
cl7 valid 0 5f

.control
save v(clk) v(en_a) v(hold) v(rst) v(clamp) v(smp) i(vdig)
tran 5n 40u
meas tran t_en_a when v(en_a)=0.6 rise=1
meas tran t_hold when v(hold)=0.6 fall=1
meas tran idig avg i(vdig) from=30u to=40u
print t_en_a t_hold idig
.endc
.end
