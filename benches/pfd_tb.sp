pfd testbench: reset pulse, up and dn widths, missing reference, div leading
.include header.spice
.include ../../circuits/pfd.spice

.param period=6.4n tstart=8n ph=0 tstop=1 skew=0

vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* reference through a kit nor (second input stops it)
vrp rp 0 pulse({vdd} 0 {tstart-50p} 50p 50p {period/2-50p} {period})
vst stop 0 pwl(0 0 {tstop} 0 {tstop+50p} {vdd})
xrs ref_in rp stop vdd 0 sg13g2_nor2_1
cin ref_in 0 5f

* divided clock from a kit inverter chain
vdp dp 0 pulse({vdd} 0 {tstart+ph-skew-50p} 50p 50p {period/2-50p} {period})
xd1 d1 dp vdd 0 sg13g2_inv_1
xd2 d2 d1 vdd 0 sg13g2_inv_1
xd3 div d2 vdd 0 sg13g2_inv_2

xdut ref_in div ref up upb dn dnb ref_missing pump_hold vdd_dut 0 pfd

* pump steering gates, sampler inputs, hold gates
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
xsu su up vdd 0 sg13g2_inv_1
xsd sd dn vdd 0 sg13g2_inv_1
xsr sq sqn ref sqn vdd vdd 0 sg13g2_dfrbp_1
cmiss ref_missing 0 10f
cpump_hold pump_hold 0 10f

.option method=trap
.tran 2p 60n

.control
let per = 6.4e-9
let t0 = 8e-9

* skew between the flop clocks at nominal zero
alterparam ph = 0
alterparam skew = 0
reset
tran 2p 24n
let sk = -1
meas tran sk trig v(xdut.ref_clk) val=0.6 rise=2 targ v(div) val=0.6 rise=2
let skv = sk
set sks = "$&skv"
echo "RESULT skew_at_zero_setting $&skv"
let rx = -1
meas tran rx trig v(ref_in) val=0.6 rise=2 targ v(xdut.ref_clk) val=0.6 rise=2
echo "RESULT receiver_delay $&rx"
alterparam skew = $sks

* phase error at the flop clocks: +50 ps (reference leads), 0, -50 ps
foreach p 50e-12 5e-12 0 -5e-12 -50e-12
  alterparam ph = $p
  alterparam tstop = 1
  reset
  tran 2p 36n
  let e = -1
  meas tran e trig v(xdut.ref_clk) val=0.6 rise=1 td=26.2n targ v(div) val=0.6 rise=1 td=26.2n
  echo "RESULT case ph=$p skew_checked $&e"
  let wu = -1
  let wd = -1
  let wr = -1
  meas tran wu trig v(up) val=0.6 rise=1 td=26.2n targ v(up) val=0.6 fall=1 td=26.2n
  meas tran wd trig v(dn) val=0.6 rise=1 td=26.2n targ v(dn) val=0.6 fall=1 td=26.2n
  meas tran wr trig v(xdut.rstb) val=0.6 fall=1 td=26.2n targ v(xdut.rstb) val=0.6 rise=1 td=26.2n
  echo "RESULT case ph=$p up_width $&wu dn_width $&wd flop_reset_width $&wr"
  let wub = -1
  let wdb = -1
  meas tran wub trig v(upb) val=0.6 fall=1 td=26.2n targ v(upb) val=0.6 rise=1 td=26.2n
  meas tran wdb trig v(dnb) val=0.6 fall=1 td=26.2n targ v(dnb) val=0.6 rise=1 td=26.2n
  let sur = -1
  let suf = -1
  let sdr = -1
  let sdf = -1
  meas tran sur trig v(up) val=0.6 rise=1 td=26.2n targ v(upb) val=0.6 fall=1 td=26.2n
  meas tran suf trig v(up) val=0.6 fall=1 td=26.2n targ v(upb) val=0.6 rise=1 td=26.2n
  meas tran sdr trig v(dn) val=0.6 rise=1 td=26.2n targ v(dnb) val=0.6 fall=1 td=26.2n
  meas tran sdf trig v(dn) val=0.6 fall=1 td=26.2n targ v(dnb) val=0.6 rise=1 td=26.2n
  echo "RESULT case ph=$p upb_width $&wub dnb_width $&wdb skew_up_upb_rise $&sur fall $&suf skew_dn_dnb_rise $&sdr fall $&sdf"
  let umax = -1
  let dmax = -1
  meas tran umax max v(up) from=26.2n to=32n
  meas tran dmax max v(dn) from=26.2n to=32n
  echo "RESULT case ph=$p up_peak $&umax dn_peak $&dmax"
  let idd = -1
  meas tran idd avg i(vdut) from=23.2n to=36n
  echo "RESULT case ph=$p supply_current $&idd"
end

* div leading by 0.45, 0.7 and 0.99 of a period: ref_missing must stay low
foreach f 0.45 0.7 0.99
  let pv = -$f * per
  set pvs = "$&pv"
  alterparam ph = $pvs
  alterparam tstop = 1
  reset
  tran 2p 72n
  let mx = -1
  meas tran mx max v(ref_missing) from=9n to=72n
  let ne = -1
  meas tran ne trig v(div) val=0.6 rise=5 targ v(xdut.ref_clk) val=0.6 rise=5
  echo "RESULT dr1 lead=$f div_to_ref $&ne ref_missing_max $&mx"
end

* reference stopped after its fourth edge, three phases
foreach p 0 50e-12 -2.88e-9
  alterparam ph = $p
  let ts = t0 + 3.5 * per
  set tss = "$&ts"
  alterparam tstop = $tss
  reset
  tran 2p 60n
  let tm = -1
  meas tran tm when v(ref_missing)=0.6 rise=1 from=30n
  let last = t0 + 3 * per
  let miss = t0 + 4 * per
  let dl = tm - last
  let dm = tm - miss
  echo "RESULT stop ph=$p flag_time $&tm after_last_edge $&dl after_first_missing_edge $&dm"
  let pre = -1
  * ref_missing may come out of the operating point high, and clears at the first falling edge of div
  meas tran pre max v(ref_missing) from=15n to=30n
  echo "RESULT stop ph=$p ref_missing_max_before $&pre"
end
.endc
.end
