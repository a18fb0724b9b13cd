pacholt logic cosimulation check

.param vdd=1.2
.param t=12.8n

* clock, reset, bias and enable
vclk clk_logic 0 pulse(0 {vdd} 0 100p 100p {t/2-100p} {t})
vrst rst_n 0 pwl(0 0 {2.5*t} 0 {2.5*t+100p} {vdd})
vbias bias_ok 0 pwl(0 0 {4.5*t} 0 {4.5*t+100p} {vdd})
ven out_en 0 pwl(0 0 {20.5*t} 0 {20.5*t+100p} {vdd})
vtick ref_tick 0 pulse(0 {vdd} {3.5*t} 100p 100p {4*t-100p} {8*t})

* decisions change on falling edges of clk_logic
* 148..168 up, 168..172 even only, 172..192 down, 192..280 odd only,
* 280..292 down across the reference loss, 292..320 odd only,
* 320..340 up, 340..342 even only, 342..360 up under the integral freeze,
* 360..370 even only, 370..380 down
* eight split pairs in a row end a Ki stage, so the up and down runs at one code
* a decision follow the override at once with fewer split pairs between them
veven bb_even 0 pwl(0 {vdd} {172.5*t} {vdd} {172.5*t+100p} 0
+ {320.5*t} 0 {320.5*t+100p} {vdd} {370.5*t} {vdd} {370.5*t+100p} 0
+ {380.5*t} 0 {380.5*t+100p} {vdd})
vodd bb_odd 0 pwl(0 0 {148.5*t} 0 {148.5*t+100p} {vdd} {168.5*t} {vdd} {168.5*t+100p} 0
+ {192.5*t} 0 {192.5*t+100p} {vdd} {280.5*t} {vdd} {280.5*t+100p} 0
+ {292.5*t} 0 {292.5*t+100p} {vdd} {340.5*t} {vdd} {340.5*t+100p} 0
+ {342.5*t} 0 {342.5*t+100p} {vdd} {360.5*t} {vdd} {360.5*t+100p} 0)

* reference missing for 5 cycles
vmiss ref_missing 0 pwl(0 0 {280.5*t} 0 {280.5*t+100p} {vdd} {285.5*t} {vdd} {285.5*t+100p} 0)

* register accesses, the bus set a cycle before each request
*   119.5  write PRESET_HIGH 150
*   131.5  write PRESET_LOW 1 (preset 601)
*   143.5  write CONTROL 0x91 (override, band 17)
*   239.5  read STATUS
*   251.5  read BAND
*   263.5  read CODE
*   309.5  write CONTROL 0xd1 (integral freeze)
*   361.5  write CONTROL 0x91
vreg_we reg_we 0 pwl(0 0 {119.5*t} 0 {119.5*t+100p} {vdd} {239.5*t} {vdd} {239.5*t+100p} 0
+ {309.5*t} 0 {309.5*t+100p} {vdd})
vreg_addr2 reg_addr2 0 pwl(0 0 {131.5*t} 0 {131.5*t+100p} {vdd} {143.5*t} {vdd} {143.5*t+100p} 0
+ {239.5*t} 0 {239.5*t+100p} {vdd} {309.5*t} {vdd} {309.5*t+100p} 0)
vreg_addr1 reg_addr1 0 pwl(0 0 {119.5*t} 0 {119.5*t+100p} {vdd} {131.5*t} {vdd} {131.5*t+100p} 0
+ {251.5*t} 0 {251.5*t+100p} {vdd} {309.5*t} {vdd} {309.5*t+100p} 0)
vreg_addr0 reg_addr0 0 pwl(0 0 {119.5*t} 0 {119.5*t+100p} {vdd} {131.5*t} {vdd} {131.5*t+100p} 0
+ {143.5*t} 0 {143.5*t+100p} {vdd} {251.5*t} {vdd} {251.5*t+100p} 0 {263.5*t} 0 {263.5*t+100p} {vdd})
vreg_wdata7 reg_wdata7 0 pwl(0 0 {119.5*t} 0 {119.5*t+100p} {vdd} {131.5*t} {vdd} {131.5*t+100p} 0
+ {143.5*t} 0 {143.5*t+100p} {vdd} {239.5*t} {vdd} {239.5*t+100p} 0 {309.5*t} 0 {309.5*t+100p} {vdd})
vreg_wdata6 reg_wdata6 0 pwl(0 0 {309.5*t} 0 {309.5*t+100p} {vdd} {361.5*t} {vdd} {361.5*t+100p} 0)
vreg_wdata5 reg_wdata5 0 0
vreg_wdata4 reg_wdata4 0 pwl(0 0 {119.5*t} 0 {119.5*t+100p} {vdd} {131.5*t} {vdd} {131.5*t+100p} 0
+ {143.5*t} 0 {143.5*t+100p} {vdd} {239.5*t} {vdd} {239.5*t+100p} 0 {309.5*t} 0 {309.5*t+100p} {vdd})
vreg_wdata3 reg_wdata3 0 0
vreg_wdata2 reg_wdata2 0 pwl(0 0 {119.5*t} 0 {119.5*t+100p} {vdd} {131.5*t} {vdd} {131.5*t+100p} 0)
vreg_wdata1 reg_wdata1 0 pwl(0 0 {119.5*t} 0 {119.5*t+100p} {vdd} {131.5*t} {vdd} {131.5*t+100p} 0)
vreg_wdata0 reg_wdata0 0 pwl(0 0 {131.5*t} 0 {131.5*t+100p} {vdd} {239.5*t} {vdd} {239.5*t+100p} 0
+ {309.5*t} 0 {309.5*t+100p} {vdd})
vreg_req reg_req 0 pwl(0 0 {120.5*t} 0 {120.5*t+100p} {vdd} {126.5*t} {vdd} {126.5*t+100p} 0
+ {132.5*t} 0 {132.5*t+100p} {vdd} {138.5*t} {vdd} {138.5*t+100p} 0
+ {144.5*t} 0 {144.5*t+100p} {vdd} {150.5*t} {vdd} {150.5*t+100p} 0
+ {240.5*t} 0 {240.5*t+100p} {vdd} {246.5*t} {vdd} {246.5*t+100p} 0
+ {252.5*t} 0 {252.5*t+100p} {vdd} {258.5*t} {vdd} {258.5*t+100p} 0
+ {264.5*t} 0 {264.5*t+100p} {vdd} {270.5*t} {vdd} {270.5*t+100p} 0
+ {310.5*t} 0 {310.5*t+100p} {vdd} {316.5*t} {vdd} {316.5*t+100p} 0
+ {362.5*t} 0 {362.5*t+100p} {vdd} {368.5*t} {vdd} {368.5*t+100p} 0)

.model to_digital adc_bridge in_low=0.4 in_high=0.8 rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p
.model logic d_cosim simulation="../../build/logic/pacholt_cosim.so" delay=200p

ain [clk_logic rst_n bias_ok bb_even bb_odd ref_missing ref_tick out_en reg_req reg_we
+ reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [d_clk d_rst_n d_bias_ok d_bb_even d_bb_odd d_ref_missing d_ref_tick d_out_en d_req d_we
+ d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] to_digital

acore [d_clk d_rst_n d_bias_ok d_bb_even d_bb_odd d_ref_missing d_ref_tick d_out_en d_req d_we
+ d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+ [d_b4 d_b3 d_b2 d_b1 d_b0
+ d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_hold d_out_en_sync d_lock d_ref_lost d_cal_fail d_s2 d_s1 d_s0 d_ack
+ d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0] logic

aout [d_b4 d_b3 d_b2 d_b1 d_b0
+ d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_hold d_out_en_sync d_lock d_ref_lost d_cal_fail d_s2 d_s1 d_s0 d_ack
+ d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0]
+ [band4 band3 band2 band1 band0
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ hold out_en_sync lock ref_lost cal_fail state2 state1 state0 reg_ack
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0] to_analog

* readback as numbers
bcode code 0 v=(512*v(dac9)+256*v(dac8)+128*v(dac7)+64*v(dac6)+32*v(dac5)
+ +16*v(dac4)+8*v(dac3)+4*v(dac2)+2*v(dac1)+v(dac0))/{vdd}
bband band 0 v=(16*v(band4)+8*v(band3)+4*v(band2)+2*v(band1)+v(band0))/{vdd}
bstate state 0 v=(4*v(state2)+2*v(state1)+v(state0))/{vdd}
brdata rdata 0 v=(128*v(rdata7)+64*v(rdata6)+32*v(rdata5)+16*v(rdata4)+8*v(rdata3)
+ +4*v(rdata2)+2*v(rdata1)+v(rdata0))/{vdd}

.tran 0.2n {400*t} 0 1n

.control
set num_threads=1
run

* a failed meas leaves its vector unset, so each starts out of range
set measured = ( band_reset code_reset hold_reset state_reset state_wait band_wait code_wait hold_wait )
set measured = ( $measured state_search band_search code_search hold_search state_preset band_preset code_preset )
set measured = ( $measured hold_preset code_up code_down state_acquired ack_before ack_during read_status read_band )
set measured = ( $measured read_code lock_before state_locked lock_locked state_lost lock_lost hold_lost lost_lost )
set measured = ( $measured lost_last lost_clear hold_last hold_clear state_back code_back code_frozen code_released )
set measured = ( $measured enable_before enable_after lock_pull_in cal_fail_low )
foreach name $measured
  let $name = 1e6
end

* times in multiples of t, clear of the clock edges
meas tran band_reset find v(band) at=19.2n
meas tran code_reset find v(code) at=19.2n
meas tran hold_reset find v(hold) at=19.2n
meas tran state_reset find v(state) at=19.2n
meas tran state_wait find v(state) at=646.4n
meas tran band_wait find v(band) at=646.4n
meas tran code_wait find v(code) at=646.4n
meas tran hold_wait find v(hold) at=646.4n
meas tran state_search find v(state) at=1286.4n
meas tran band_search find v(band) at=1286.4n
meas tran code_search find v(code) at=1286.4n
meas tran hold_search find v(hold) at=1286.4n
meas tran state_preset find v(state) at=1900.8n
meas tran band_preset find v(band) at=1900.8n
meas tran code_preset find v(code) at=1900.8n
meas tran hold_preset find v(hold) at=1900.8n
meas tran code_up find v(code) at=2182.4n
meas tran code_down find v(code) at=2515.2n
meas tran state_acquired find v(state) at=2918.4n
meas tran ack_before find v(reg_ack) at=3052.8n
meas tran ack_during find v(reg_ack) at=3142.4n
meas tran read_status find v(rdata) at=3206.4n
meas tran read_band find v(rdata) at=3360n
meas tran read_code find v(rdata) at=3513.6n
meas tran lock_before find v(lock) at=3206.4n
meas tran state_locked find v(state) at=3526.4n
meas tran lock_locked find v(lock) at=3526.4n
meas tran state_lost find v(state) at=3628.8n
meas tran lock_lost find v(lock) at=3628.8n
meas tran hold_lost find v(hold) at=3628.8n
meas tran lost_lost find v(ref_lost) at=3628.8n
meas tran lost_last find v(ref_lost) at=3744n
meas tran lost_clear find v(ref_lost) at=3756.8n
meas tran hold_last find v(hold) at=3756.8n
meas tran hold_clear find v(hold) at=3769.6n
meas tran state_back find v(state) at=3846.4n
meas tran code_back find v(code) at=3846.4n
meas tran code_frozen find v(code) at=4614.4n
meas tran code_released find v(code) at=4934.4n
meas tran enable_before find v(out_en_sync) at=275.2n
meas tran enable_after find v(out_en_sync) at=390.4n
meas tran lock_pull_in max v(lock) from=3763.2n to=4934.4n
meas tran cal_fail_low max v(cal_fail)

let failures = 0
foreach name $measured
  if $name > 1e5
    let failures = failures + 1
    echo FAIL no reading $name
  end
end
if abs(band_reset - 16) > 0.01
  let failures = failures + 1
  echo FAIL band in reset $&band_reset expected 16
end
if abs(code_reset - 512) > 0.01
  let failures = failures + 1
  echo FAIL code in reset $&code_reset expected 512
end
if hold_reset < 1.1
  let failures = failures + 1
  echo FAIL hold low in reset
end
if abs(state_reset - 0) > 0.01
  let failures = failures + 1
  echo FAIL state in reset $&state_reset expected 0
end
if abs(state_wait - 0) > 0.01
  let failures = failures + 1
  echo FAIL state in bias wait $&state_wait expected 0
end
if abs(band_wait - 16) > 0.01
  let failures = failures + 1
  echo FAIL band in bias wait $&band_wait expected 16
end
if abs(code_wait - 512) > 0.01
  let failures = failures + 1
  echo FAIL code in bias wait $&code_wait expected 512
end
if hold_wait < 1.1
  let failures = failures + 1
  echo FAIL hold low in bias wait
end
if abs(state_search - 1) > 0.01
  let failures = failures + 1
  echo FAIL state in search $&state_search expected 1
end
if abs(band_search - 16) > 0.01
  let failures = failures + 1
  echo FAIL band in the first search step $&band_search expected 16
end
if abs(code_search - 512) > 0.01
  let failures = failures + 1
  echo FAIL code in search $&code_search expected 512
end
if hold_search < 1.1
  let failures = failures + 1
  echo FAIL hold low in search
end
if abs(state_preset - 2) > 0.01
  let failures = failures + 1
  echo FAIL state after override $&state_preset expected 2
end
if abs(band_preset - 17) > 0.01
  let failures = failures + 1
  echo FAIL band after override $&band_preset expected 17
end
if abs(code_preset - 601) > 0.01
  let failures = failures + 1
  echo FAIL code after override $&code_preset expected 601
end
if hold_preset > 0.1
  let failures = failures + 1
  echo FAIL hold high after override
end
if abs(code_up - 641) > 0.01
  let failures = failures + 1
  echo FAIL code after 20 cycles up $&code_up expected 641
end
if abs(code_down - 601) > 0.01
  let failures = failures + 1
  echo FAIL code after 20 cycles down $&code_down expected 601
end
if ack_before > 0.1
  let failures = failures + 1
  echo FAIL reg_ack high between accesses
end
if ack_during < 1.1
  let failures = failures + 1
  echo FAIL reg_ack low during a read
end
if abs(state_acquired - 3) > 0.01
  let failures = failures + 1
  echo FAIL state after the last acquisition stage $&state_acquired expected 3
end
if abs(read_status - 3) > 0.01
  let failures = failures + 1
  echo FAIL STATUS read $&read_status expected 3
end
if lock_before > 0.1
  let failures = failures + 1
  echo FAIL lock high before the code has been still 64 cycles
end
if abs(state_locked - 4) > 0.01
  let failures = failures + 1
  echo FAIL state after lock $&state_locked expected 4
end
if lock_locked < 1.1
  let failures = failures + 1
  echo FAIL lock low with a balanced sum and a still code
end
if abs(read_band - 49) > 0.01
  let failures = failures + 1
  echo FAIL BAND read $&read_band expected 49
end
if abs(read_code - 150) > 0.01
  let failures = failures + 1
  echo FAIL CODE read $&read_code expected 150
end
if abs(state_lost - 5) > 0.01
  let failures = failures + 1
  echo FAIL state in reference loss $&state_lost expected 5
end
if lock_lost > 0.1
  let failures = failures + 1
  echo FAIL lock high in reference loss
end
if hold_lost < 1.1
  let failures = failures + 1
  echo FAIL hold low in reference loss
end
if lost_lost < 1.1
  let failures = failures + 1
  echo FAIL ref_lost low in reference loss
end
if lost_last < 1.1
  let failures = failures + 1
  echo FAIL ref_lost released before 8 quiet cycles
end
if lost_clear > 0.1
  let failures = failures + 1
  echo FAIL ref_lost not released after 8 quiet cycles
end
if hold_last < 1.1
  let failures = failures + 1
  echo FAIL hold released before ref_lost
end
if hold_clear > 0.1
  let failures = failures + 1
  echo FAIL hold not released a cycle after ref_lost
end
if abs(state_back - 3) > 0.01
  let failures = failures + 1
  echo FAIL state after reference return $&state_back expected 3
end
if abs(code_back - 601) > 0.01
  let failures = failures + 1
  echo FAIL code moved during reference loss $&code_back expected 601
end
if abs(code_frozen - 601) > 0.01
  let failures = failures + 1
  echo FAIL code moved under the integral freeze $&code_frozen expected 601
end
if abs(code_released - 599) > 0.01
  let failures = failures + 1
  echo FAIL code after 10 cycles down at 1/16 code a decision $&code_released expected 599
end
if enable_before > 0.1
  let failures = failures + 1
  echo FAIL out_en_sync high before out_en
end
if enable_after < 1.1
  let failures = failures + 1
  echo FAIL out_en_sync low after out_en
end
if lock_pull_in > 0.1
  let failures = failures + 1
  echo FAIL lock asserted during the pull-in
end
if cal_fail_low > 0.1
  let failures = failures + 1
  echo FAIL cal_fail asserted
end
echo cosim_check_failures = $&failures
.endc
.end
