* wake controller vitrim_wake (Icarus, through d_cosim; its .model wake_logic is in the deck)
* driving en, pre and fast (the deck joins fast_o to the macro's fast pin, rfast);
* en_req rises at twake, the 32.768 kHz clock (from 3 us) and rst_n (released at 40 us) come
* through 1 kOhm, the clock with 100 ns edges (a low-power 32 kHz oscillator's; each edge costs
* the transient about twenty time points, and 10 ns edges made up a third of the run) and the
* others with 10 ns edges. The clock runs during reset, as on the chip: the flops take
* their reset at a clock edge in simulation, and none came before the release otherwise, which
* left pre and fast unknown for a cycle
vclk  clks  0 pulse(0 {vddd} 3u 100n 100n 15.16u 30.5176u)
rclk  clks  clka 1k
cclk  clka  0 20f
vrst  rsts  0 pwl(0 0 40u 0 40.01u {vddd})
rrst  rsts  rsta 1k
crst  rsta  0 20f
vreq  reqs  0 pwl(0 0 {twake} 0 {twake+10n} {vddd})
rreq  reqs  reqa 1k
creq  reqa  0 20f
cok   ok    0 20f
awake_in  [clka rsta reqa ok] [clk_d rstn_d req_d ok_d] wake_in
awake     [clk_d rstn_d req_d ok_d] [en_d pre_d fast_d ready_d] wake_logic
awake_out [en_d pre_d fast_d ready_d] [en_o pre_o fast_o ready] wake_out
* one threshold at half vddd, as a CMOS input: a band between two thresholds would pass an
* unknown state on each edge, which the logic counts as a second clock edge
.model wake_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model wake_out dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n
ren   en_o   en   1k
rpre  pre_o  pre  1k
