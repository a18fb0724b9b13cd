bias testbench: supply ramp start-up, currents into diode loads, references, compliance
.include header.spice
.include ../../circuits/bias.spice

* supply ramps from zero so the start-up path is exercised
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
vlogic vdd_logic 0 pwl(0 0 1u {vdd})

xbias bias_ok i_osc i_div i_buf i_cp i_amp vcm vref_lo vref_hi vdd vss bias

* receiving diodes, one per current pin
vsense_osc i_osc d_osc 0
vsense_div i_div d_div 0
vsense_buf i_buf d_buf 0
vsense_cp i_cp d_cp 0
vsense_amp i_amp d_amp 0
xd_osc d_osc d_osc vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xd_div d_div d_div vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xd_buf d_buf d_buf vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xd_cp d_cp d_cp vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xd_amp d_amp d_amp vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* reference loads: the dac buffer and filter amplifier inputs are gates
xg_lo vss vref_lo vss vss sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xg_hi vss vref_hi vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xg_cm vss vcm vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* bias_ok drives a synchroniser flop input
xsync sync_q sync_qn vss bias_ok vss vdd_logic vss sg13g2_dfrbp_1

.control
tran 1n 4u uic
meas tran t_ok when v(bias_ok)=0.6 rise=1
meas tran t_core when i(vsense_osc)=45u rise=1
meas tran t_lo when v(vref_lo)=0.33 rise=1
meas tran i_osc avg i(vsense_osc) from=3.5u to=4u
meas tran i_div avg i(vsense_div) from=3.5u to=4u
meas tran i_buf avg i(vsense_buf) from=3.5u to=4u
meas tran i_cp avg i(vsense_cp) from=3.5u to=4u
meas tran i_amp avg i(vsense_amp) from=3.5u to=4u
meas tran i_supply avg i(vsupply) from=3.5u to=4u
meas tran v_lo avg v(vref_lo) from=3.5u to=4u
meas tran v_hi avg v(vref_hi) from=3.5u to=4u
meas tran v_cm avg v(vcm) from=3.5u to=4u
meas tran v_ok avg v(bias_ok) from=3.5u to=4u
meas tran v_vdd avg v(vdd) from=3.5u to=4u

* compliance: the pin is moved to 0.2 and 0.9 V by the source in series with its diode
let supply = v_vdd
alter @vsupply[pwl] = [ 0 $&supply 1 $&supply ]
alter @vlogic[pwl] = [ 0 $&supply 1 $&supply ]
op
let i_pin = i(vsense_amp)
let v_pin = v(i_amp)
echo "compliance nominal $&v_pin $&i_pin"
let shift = 0.2 - v(d_amp)
alter vsense_amp dc = $&shift
op
let i_pin = i(vsense_amp)
let v_pin = v(i_amp)
echo "compliance low $&v_pin $&i_pin"
let shift = 0.9 - v(d_amp)
alter vsense_amp dc = $&shift
op
let i_pin = i(vsense_amp)
let v_pin = v(i_amp)
echo "compliance high $&v_pin $&i_pin"
.endc
.end
