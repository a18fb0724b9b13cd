sampler testbench: arbiter zero, even and odd steering, reference divide by 16
.include header.spice
.include ../../circuits/sampler.spice

.param period=6.4n

vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* two pulse sources on each input, set per case by the control block
vua ua 0 pulse(0 0 1n 30p 30p 100p {period})
vub ub 0 pulse(0 0 1n 30p 30p 100p {period})
vda da 0 pulse(0 0 1n 30p 30p 100p {period})
vdb db 0 pulse(0 0 1n 30p 30p 100p {period})

* steering pattern from 30 ns on: up first in cycles 5 and 6, dn first in 7 and 8
vuc uc 0 pwl(0 0 34n 0 34.03n {vdd} 34.18n {vdd} 34.21n 0 40.4n 0 40.43n {vdd} 40.58n {vdd} 40.61n 0
+ 46.83n 0 46.86n {vdd} 46.98n {vdd} 47.01n 0 53.23n 0 53.26n {vdd} 53.38n {vdd} 53.41n 0)
vdc dc 0 pwl(0 0 34.03n 0 34.06n {vdd} 34.18n {vdd} 34.21n 0 40.43n 0 40.46n {vdd} 40.58n {vdd} 40.61n 0
+ 46.8n 0 46.83n {vdd} 46.98n {vdd} 47.01n 0 53.2n 0 53.23n {vdd} 53.38n {vdd} 53.41n 0)

* pfd-like drivers and pump gate loads
xou up_o ua ub uc vdd 0 sg13g2_or3_1
xu1 up_a up_o vdd 0 sg13g2_inv_1
xu2 up up_a vdd 0 sg13g2_inv_4
xod dn_o da db dc vdd 0 sg13g2_or3_1
xd1 dn_a dn_o vdd 0 sg13g2_inv_1
xd2 dn dn_a vdd 0 sg13g2_inv_4
cup up 0 13f
cdn dn 0 13f

* reference and divided clock, div rising 200 ps before the pfd outputs
vr ref_src 0 pulse({vdd} 0 1.8n 30p 30p {period/2-30p} {period})
xr1 ref ref_src vdd 0 sg13g2_inv_2
vv div_src 0 pulse({vdd} 0 1.8n 30p 30p {period/2-30p} {period})
xv1 div div_src vdd 0 sg13g2_inv_2

* clk_logic as div/2 from a kit flop, released from reset at 0.5 ns
vrl rel 0 pwl(0 0 0.5n 0 0.53n {vdd})
xcl clk_logic clk_logic_n div clk_logic_n rel vdd 0 sg13g2_dfrbp_1

xs up dn ref div clk_logic bb_even bb_odd ref_tick vdd_dut 0 sampler

* logic inputs
xle le bb_even vdd 0 sg13g2_inv_1
xlo lo bb_odd vdd 0 sg13g2_inv_1
xlt lt ref_tick vdd 0 sg13g2_inv_1

.option method=trap
.tran 2p 4n

.control
op
let vv = v(vdd)
set vs = "$&vv"
echo "RESULT supply $vs"

* lead sweep, -20 ps to +20 ps in 1 ps steps (41 leads, two histories each)
* a preset at 1 ns (200 ps lead either way) is followed by the test at 2.6 ns,
* where dn rises at 2.6 ns, up at the lead before it and both fall at 2.75 ns
foreach l -20e-12 -19e-12 -18e-12 -17e-12 -16e-12 -15e-12 -14e-12 -13e-12 -12e-12 -11e-12 -10e-12 -9e-12 -8e-12 -7e-12 -6e-12 -5e-12 -4e-12 -3e-12 -2e-12 -1e-12 0 1e-12 2e-12 3e-12 4e-12 5e-12 6e-12 7e-12 8e-12 9e-12 10e-12 11e-12 12e-12 13e-12 14e-12 15e-12 16e-12 17e-12 18e-12 19e-12 20e-12
  let tu = 2.6e-9 - ($l)
  let wu = 120e-12 + ($l)
  set tus = "$&tu"
  set wus = "$&wu"
  alter @vub[pulse] = [ 0 $vs $tus 30p 30p $wus 6.4n ]
  alter @vdb[pulse] = [ 0 $vs 2.6n 30p 30p 120p 6.4n ]
  alter @vua[pulse] = [ 0 $vs 1n 30p 30p 320p 6.4n ]
  alter @vda[pulse] = [ 0 $vs 1.2n 30p 30p 120p 6.4n ]
  tran 2p 4n
  let mlead = -1
  let dpre1 = -1
  let dpost1 = -1
  meas tran mlead trig v(up) val=0.6 rise=1 td=2.2n targ v(dn) val=0.6 rise=1 td=2.2n
  meas tran dpre1 find v(xs.decision) at=2.2n
  meas tran dpost1 find v(xs.decision) at=3.6n
  set r1 = "$&mlead $&dpre1 $&dpost1"
  alter @vua[pulse] = [ 0 $vs 1.2n 30p 30p 120p 6.4n ]
  alter @vda[pulse] = [ 0 $vs 1n 30p 30p 320p 6.4n ]
  tran 2p 4n
  let dpre2 = -1
  let dpost2 = -1
  meas tran dpre2 find v(xs.decision) at=2.2n
  meas tran dpost2 find v(xs.decision) at=3.6n
  echo "RESULT sweep lead_set $l lead_at_pins_preset_up_before_up_after $r1 preset_dn_before_dn_after $&dpre2 $&dpost2"
end

* steering and delay, sweep sources off
* div falls at 37.0, 43.4, 49.8 and 56.2 ns with clk_logic high at the even ones
alter @vua[pulse] = [ 0 0 1n 30p 30p 100p 6.4n ]
alter @vub[pulse] = [ 0 0 1n 30p 30p 100p 6.4n ]
alter @vda[pulse] = [ 0 0 1n 30p 30p 100p 6.4n ]
alter @vdb[pulse] = [ 0 0 1n 30p 30p 100p 6.4n ]
tran 2p 58n
let e1 = -1
let o1 = -1
let e2 = -1
let o2 = -1
let e3 = -1
let o3 = -1
let k5 = -1
let k6 = -1
meas tran k5 find v(clk_logic) at=37n
meas tran k6 find v(clk_logic) at=43.4n
meas tran e1 find v(bb_even) at=43n
meas tran e2 find v(bb_even) at=49.5n
meas tran o2 find v(bb_odd) at=49.5n
meas tran e3 find v(bb_even) at=55.9n
meas tran o3 find v(bb_odd) at=55.9n
meas tran o1 find v(bb_odd) at=57.9n
echo "RESULT steer clk_logic_at_37n $&k5 at_43p4n $&k6 bb_even_43n $&e1 bb_even_49p5n $&e2 bb_odd_49p5n $&o2 bb_even_55p9n $&e3 bb_odd_55p9n $&o3 bb_odd_57p9n $&o1"
let d1 = -1
let d2 = -1
meas tran d1 trig v(div) val=0.6 fall=1 td=49.5n targ v(bb_even) val=0.6 fall=1 td=49.5n
meas tran d2 trig v(div) val=0.6 fall=1 td=55.9n targ v(bb_odd) val=0.6 fall=1 td=55.9n
echo "RESULT delay div_fall_to_bb_even_fall $&d1 div_fall_to_bb_odd_fall $&d2"
let idd = -1
meas tran idd avg i(vdut) from=30.6n to=56.2n
echo "RESULT power supply_current $&idd"

* reference divided by 16
tran 5p 240n
let tp = -1
let th = -1
let rp = -1
meas tran tp trig v(ref_tick) val=0.6 rise=1 td=20n targ v(ref_tick) val=0.6 rise=2 td=20n
meas tran th trig v(ref_tick) val=0.6 rise=1 td=20n targ v(ref_tick) val=0.6 fall=1 td=20n
meas tran rp trig v(ref) val=0.6 rise=1 td=20n targ v(ref) val=0.6 rise=17 td=20n
echo "RESULT tick period $&tp high $&th sixteen_ref_periods $&rp"
.endc
.end
