* nerasdm convert bench counting logic
.param vdd=1.8

* replay PD and OUT of each converter run, from files without wrdata's header line
areplay_minus [pd_minus out_minus] replay_minus
.model replay_minus filesource(file="convert_minus_replay.txt" amploffset=[0 0] amplscale=[1 1])
areplay_zero [pd_zero out_zero] replay_zero
.model replay_zero filesource(file="convert_zero_replay.txt" amploffset=[0 0] amplscale=[1 1])
areplay_plus [pd_plus out_plus] replay_plus
.model replay_plus filesource(file="convert_plus_replay.txt" amploffset=[0 0] amplscale=[1 1])

* 20 MHz counting clock with 3 ns edges, through 1 kOhm into 50 fF of clock net
vclk clk_source 0 pulse(0 {vdd} 0 3n 3n 22n 50n)
rclk clk_source clk 1k
cclk clk 0 50f

* reset released after 100 ns
vrst rst 0 pwl(0 0 100n 0 101n {vdd})

* bridges and counters, with 1 ps in place of the XSPICE default delay of 1 ns
abridge [clk rst out_minus pd_minus out_zero pd_zero out_plus pd_plus]
+ [clk_d rst_n asdm_minus pd_d_minus asdm_zero pd_d_zero asdm_plus pd_d_plus] bridge
.model bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

areaders [clk_d rst_n asdm_minus pd_d_minus asdm_zero pd_d_zero asdm_plus pd_d_plus]
+ [ack_minus valid_minus level_minus count9_minus count8_minus count7_minus count6_minus count5_minus count4_minus count3_minus count2_minus count1_minus count0_minus partial_minus saturated_minus overrun_minus
+ ack_zero valid_zero level_zero count9_zero count8_zero count7_zero count6_zero count5_zero count4_zero count3_zero count2_zero count1_zero count0_zero partial_zero saturated_zero overrun_zero
+ ack_plus valid_plus level_plus count9_plus count8_plus count7_plus count6_plus count5_plus count4_plus count3_plus count2_plus count1_plus count0_plus partial_plus saturated_plus overrun_plus]
+ readers
.model readers d_cosim simulation="ivlng" sim_args=["convert_readers.vvp"] delay=1p
.end
