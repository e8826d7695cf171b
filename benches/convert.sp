* nerasdm conversion at -0.5b, 0 and +0.5b
.include ../cells/nerasdm.sp

.param xrel=0

* supply of the counting circuit
.csparam supply={vdd}

.include supplies.sp
vin vin_source 0 {vcm + xrel*b}
rin vin_source vin 1k

* power-down released at 1 us
vpd pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* Each run covers the release at 1 us, the 50 us wake-up limit and four periods of
* T = 27.4 us/(1 - (x/b)^2), the longest that the corners give. The first pair after the limit can
* begin up to one period late, so three whole settled pairs still fit.
.control
set wr_singlescale
save v(pd) v(out)

* The replay files lack the header line, which filesource reads as a bad time, and hold their
* last values to 1 ms, because filesource reads past the end of its data in a longer transient.
alterparam xrel=-0.5
reset
tran 50n 200u
set wr_vecnames
wrdata convert_minus.txt v(pd) v(out)
unset wr_vecnames
wrdata convert_minus_replay.txt v(pd) v(out)
let pd_end = v(pd)[length(time) - 1]
let out_end = v(out)[length(time) - 1]
echo 1e-3 $&pd_end $&out_end >> convert_minus_replay.txt
alterparam xrel=0
reset
tran 50n 162u
set wr_vecnames
wrdata convert_zero.txt v(pd) v(out)
unset wr_vecnames
wrdata convert_zero_replay.txt v(pd) v(out)
let pd_end = v(pd)[length(time) - 1]
let out_end = v(out)[length(time) - 1]
echo 1e-3 $&pd_end $&out_end >> convert_zero_replay.txt
alterparam xrel=0.5
reset
tran 50n 200u
set wr_vecnames
wrdata convert_plus.txt v(pd) v(out)
unset wr_vecnames
wrdata convert_plus_replay.txt v(pd) v(out)
let pd_end = v(pd)[length(time) - 1]
let out_end = v(out)[length(time) - 1]
echo 1e-3 $&pd_end $&out_end >> convert_plus_replay.txt

* Count the three runs in a circuit of their own that replays the recorded PD and OUT, because
* the 20 MHz clock multiplies the converter's time points about twentyfold. The three channels
* share one transient, because an Icarus simulation runs only once in an ngspice process.
shell cp $ROOT/build/cosim/convert_readers.vvp .
source $ROOT/benches/convert_counting.sp
alterparam vdd=$&supply
reset
save v(clk)
tran 5n 200u
eprvcd ack_minus valid_minus level_minus count9_minus count8_minus count7_minus count6_minus count5_minus count4_minus count3_minus count2_minus count1_minus count0_minus partial_minus saturated_minus overrun_minus > convert_minus_words.vcd
eprvcd ack_zero valid_zero level_zero count9_zero count8_zero count7_zero count6_zero count5_zero count4_zero count3_zero count2_zero count1_zero count0_zero partial_zero saturated_zero overrun_zero > convert_zero_words.vcd
eprvcd ack_plus valid_plus level_plus count9_plus count8_plus count7_plus count6_plus count5_plus count4_plus count3_plus count2_plus count1_plus count0_plus partial_plus saturated_plus overrun_plus > convert_plus_words.vcd
.endc
