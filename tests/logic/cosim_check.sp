pacholt logic cosimulation check

.param vdd=1.2
.param t=12.8n
.param lo=0
.param hi={vdd}

* clock and reset
vclk clk_logic 0 pulse(0 {vdd} 0 100p 100p {t/2-100p} {t})
vrst rst_n 0 pwl(0 0 {2.5*t} 0 {2.5*t+100p} {vdd})
vbias bias_ok 0 pwl(0 0 {4.5*t} 0 {4.5*t+100p} {vdd})
ven out_en 0 pwl(0 0 {20.5*t} 0 {20.5*t+100p} {vdd})
vtick ref_tick 0 pulse(0 {vdd} {3.5*t} 100p 100p {4*t-100p} {8*t})

* decisions change on falling edges of clk_logic, and the code is read
* half a cycle after the last edge of each step
* edges 80..99 up, 100..119 even only, 120..139 down, 140..159 odd only,
* 160..685 up across the reference loss, 686..1197 down, then split
veven bb_even 0 pwl(0 {vdd} {119.5*t} {vdd} {119.5*t+100p} 0
+ {159.5*t} 0 {159.5*t+100p} {vdd} {685.5*t} {vdd} {685.5*t+100p} 0
+ {1197.5*t} 0 {1197.5*t+100p} {vdd})
vodd bb_odd 0 pwl(0 0 {79.5*t} 0 {79.5*t+100p} {vdd}
+ {99.5*t} {vdd} {99.5*t+100p} 0 {139.5*t} 0 {139.5*t+100p} {vdd}
+ {685.5*t} {vdd} {685.5*t+100p} 0)

* reference missing at edges 160..164
vmiss ref_missing 0 pwl(0 0 {159.5*t} 0 {159.5*t+100p} {vdd}
+ {164.5*t} {vdd} {164.5*t+100p} 0)

* straps: band 17, code 600
vhi strap_hi 0 {hi}
vlo strap_lo 0 {lo}

.model to_digital adc_bridge in_low=0.4 in_high=0.8 rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p
.model logic d_cosim simulation="../../build/logic/pacholt_cosim.so" delay=200p

ain [clk_logic rst_n bias_ok bb_even bb_odd ref_missing ref_tick out_en
+ strap_hi strap_lo strap_lo strap_lo strap_hi
+ strap_hi strap_lo strap_lo strap_hi strap_lo strap_hi strap_hi strap_lo strap_lo strap_lo]
+ [d_clk d_rst_n d_bias_ok d_bb_even d_bb_odd d_ref_missing d_ref_tick d_out_en
+ d_bi4 d_bi3 d_bi2 d_bi1 d_bi0
+ d_ci9 d_ci8 d_ci7 d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0] to_digital

acore [d_clk d_rst_n d_bias_ok d_bb_even d_bb_odd d_ref_missing d_ref_tick d_out_en
+ d_bi4 d_bi3 d_bi2 d_bi1 d_bi0
+ d_ci9 d_ci8 d_ci7 d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0]
+ [d_b4 d_b3 d_b2 d_b1 d_b0
+ d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_hold d_out_en_sync d_lock d_ref_lost d_cal_fail d_s2 d_s1 d_s0] logic

aout [d_b4 d_b3 d_b2 d_b1 d_b0
+ d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_hold d_out_en_sync d_lock d_ref_lost d_cal_fail d_s2 d_s1 d_s0]
+ [band4 band3 band2 band1 band0
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ hold out_en_sync lock ref_lost cal_fail state2 state1 state0] to_analog

* readback as numbers
bcode code 0 v=(512*v(dac9)+256*v(dac8)+128*v(dac7)+64*v(dac6)+32*v(dac5)
+ +16*v(dac4)+8*v(dac3)+4*v(dac2)+2*v(dac1)+v(dac0))/{vdd}
bband band 0 v=(16*v(band4)+8*v(band3)+4*v(band2)+2*v(band1)+v(band0))/{vdd}
bstate state 0 v=(4*v(state2)+2*v(state1)+v(state0))/{vdd}

.tran 0.2n {1220*t} 0 1n

.control
set num_threads=1
run

* times are mid-cycle, in multiples of t
meas tran code_load find v(code) at=1017.6e-9
meas tran code_up find v(code) at=1273.6e-9
meas tran code_even find v(code) at=1529.6e-9
meas tran code_down find v(code) at=1785.6e-9
meas tran code_odd find v(code) at=2041.6e-9
meas tran code_frozen find v(code) at=2220.8e-9
meas tran code_track_up find v(code) at=8774.4e-9
meas tran code_track_down find v(code) at=15328e-9
meas tran band_loaded find v(band) at=1280e-9
meas tran state_wait find v(state) at=768e-9
meas tran state_track find v(state) at=1280e-9
meas tran state_hold find v(state) at=2118.4e-9
meas tran state_back find v(state) at=2246.4e-9
meas tran hold_wait find v(hold) at=768e-9
meas tran hold_track find v(hold) at=1926.4e-9
meas tran hold_lost find v(hold) at=2118.4e-9
meas tran hold_back find v(hold) at=2246.4e-9
meas tran lost_lost find v(ref_lost) at=2118.4e-9
meas tran lost_back find v(ref_lost) at=2246.4e-9
meas tran enable_before find v(out_en_sync) at=128e-9
meas tran enable_after find v(out_en_sync) at=384e-9
meas tran lock_low max v(lock)
meas tran cal_fail_low max v(cal_fail)
meas tran code_end find v(code) at=15609.6e-9
meas tran hold_first find v(hold) at=2054.4e-9
meas tran hold_last find v(hold) at=2208e-9
meas tran hold_clear find v(hold) at=2220.8e-9
meas tran lost_last find v(ref_lost) at=2195.2e-9
meas tran lost_clear find v(ref_lost) at=2208e-9

let failures = 0
if abs(code_load - 600) > 0.01
  let failures = failures + 1
  echo FAIL code after load $&code_load expected 600
end
if abs(code_up - 640) > 0.01
  let failures = failures + 1
  echo FAIL code after 20 cycles up $&code_up expected 640
end
if abs(code_even - 640) > 0.01
  let failures = failures + 1
  echo FAIL code after 20 split cycles (even up) $&code_even expected 640
end
if abs(code_down - 600) > 0.01
  let failures = failures + 1
  echo FAIL code after 20 cycles down $&code_down expected 600
end
if abs(code_odd - 600) > 0.01
  let failures = failures + 1
  echo FAIL code after 20 split cycles (odd up) $&code_odd expected 600
end
if abs(code_frozen - 600) > 0.01
  let failures = failures + 1
  echo FAIL code during reference loss $&code_frozen expected 600
end
if abs(code_track_up - 604) > 0.01
  let failures = failures + 1
  echo FAIL code after 512 tracking cycles up $&code_track_up expected 604
end
if abs(code_track_down - 600) > 0.01
  let failures = failures + 1
  echo FAIL code after 512 tracking cycles down $&code_track_down expected 600
end
if abs(code_end - 600) > 0.01
  let failures = failures + 1
  echo FAIL code after 20 split cycles at the end $&code_end expected 600
end
if hold_first < 1.1
  let failures = failures + 1
  echo FAIL hold not raised on the first missing edge
end
if hold_last < 1.1
  let failures = failures + 1
  echo FAIL hold released before 8 quiet cycles
end
if hold_clear > 0.1
  let failures = failures + 1
  echo FAIL hold not released one cycle after ref_lost
end
if lost_last < 1.1
  let failures = failures + 1
  echo FAIL ref_lost released before 8 quiet cycles
end
if lost_clear > 0.1
  let failures = failures + 1
  echo FAIL ref_lost not released after 8 quiet cycles
end
if abs(band_loaded - 17) > 0.01
  let failures = failures + 1
  echo FAIL band $&band_loaded expected 17
end
if abs(state_wait - 0) > 0.01
  let failures = failures + 1
  echo FAIL state in bias wait $&state_wait expected 0
end
if abs(state_track - 2) > 0.01
  let failures = failures + 1
  echo FAIL state in track $&state_track expected 2
end
if abs(state_hold - 4) > 0.01
  let failures = failures + 1
  echo FAIL state in reference loss $&state_hold expected 4
end
if abs(state_back - 2) > 0.01
  let failures = failures + 1
  echo FAIL state after reference return $&state_back expected 2
end
if hold_wait < 1.1
  let failures = failures + 1
  echo FAIL hold low in bias wait
end
if hold_track > 0.1
  let failures = failures + 1
  echo FAIL hold high in track
end
if hold_lost < 1.1
  let failures = failures + 1
  echo FAIL hold low in reference loss
end
if hold_back > 0.1
  let failures = failures + 1
  echo FAIL hold high after reference return
end
if lost_lost < 1.1
  let failures = failures + 1
  echo FAIL ref_lost low in reference loss
end
if lost_back > 0.1
  let failures = failures + 1
  echo FAIL ref_lost high after reference return
end
if enable_before > 0.1
  let failures = failures + 1
  echo FAIL out_en_sync high before out_en
end
if enable_after < 1.1
  let failures = failures + 1
  echo FAIL out_en_sync low after out_en
end
if lock_low > 0.1
  let failures = failures + 1
  echo FAIL lock asserted
end
if cal_fail_low > 0.1
  let failures = failures + 1
  echo FAIL cal_fail asserted
end
echo cosim_check_failures = $&failures
.endc
.end
