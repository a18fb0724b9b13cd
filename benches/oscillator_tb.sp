oscillator tuning bench
.include header.spice
.include ../../circuits/oscillator.spice

* supplies: the oscillator alone on vsup
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vbias vddb 0 {vdd}

* 50 uA into i_osc through a pmos mirror, as the bias block delivers it
iref pref 0 50u
xpref pref pref vddb vddb sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpout i_osc pref vddb vddb sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* band bits from kit inverters (band = not select)
vsel4 sel4 0 0
vsel3 sel3 0 0
vsel2 sel2 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
xdrv4 band4 sel4 vddl 0 sg13g2_inv_1
xdrv3 band3 sel3 vddl 0 sg13g2_inv_1
xdrv2 band2 sel2 vddl 0 sg13g2_inv_1
xdrv1 band1 sel1 vddl 0 sg13g2_inv_1
xdrv0 band0 sel0 vddl 0 sg13g2_inv_1

* tuning voltages through the source resistance of the filter and the dac
vvp vp_src 0 0.8
rvp vp_src vp 500
vvn vn_src 0 0.8
rvn vn_src vn 500
vvdac vdac_src 0 0.725
rvdac vdac_src vdac 2k

* load: cml_div2 clock pair and outbuf input pair, with their tails and resistors
xdiv_p div_p osc_p div_t 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xdiv_n div_n osc_n div_t 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
rdiv_p vddl div_p 300
rdiv_n vddl div_n 300
idiv div_t 0 2.5m
xbuf_p buf_p osc_p buf_t 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xbuf_n buf_n osc_n buf_t 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
rbuf_p vddl buf_p 300
rbuf_n vddl buf_n 300
ibuf buf_t 0 1.5m
* 150 um of routing from the tank to the divider and the buffer
cwire_p osc_p 0 15f
cwire_n osc_n 0 15f

* start-up kick: 1 mA for 100 ps across the tank
ikick osc_n osc_p pulse(0 1m 0.1n 20p 20p 100p)

xosc osc_p osc_n band4 band3 band2 band1 band0 vp vn vdac i_osc vdd 0 oscillator

.option method=trap
.control
set noaskquit

* sweep window, override with ngspice -D name=value
if $?band_lo eq 0
  set band_lo = 0
end
if $?band_hi eq 0
  set band_hi = 31
end
if $?dac_band0 eq 0
  set dac_band0 = 6
end
if $?dac_band1 eq 0
  set dac_band1 = 16
end
if $?dac_band2 eq 0
  set dac_band2 = 26
end
if $?slope_band eq 0
  set slope_band = 16
end

op
let supply = v(vdd)
set supply_value = "$&supply"
setplot const
destroy all

* run list: both dac ends in every band of the window, six inner dac points in three
* bands, then vp, vn and common-mode steps of 50 mV at mid dac
setplot const
let settle = 10e-9
if $?settle_time ne 0
  let settle = $settle_time
end
let window = 7.5e-9
let cycles = 30
compose dac_band values $dac_band0 $dac_band1 $dac_band2
* step codes: 0 is -50 mV, 1 is none, 2 is +50 mV
compose step_vp values 0 2 1 1 0 2 1
compose step_vn values 1 1 0 2 0 2 1
let first = $band_lo
let bands = $band_hi - $band_lo + 1
let runs = 2*bands + 18 + 7
let k = 0
if $?run_first ne 0
  let k = $run_first
end
if $?run_last ne 0
  let runs = min(runs, $run_last + 1)
end
while k < runs
  setplot const
  let vpv = 0.8
  let vnv = 0.8
  if k < 2*bands
    let band = first + floor(k/2)
    let vdacv = 0.35 + 0.75*(k - 2*floor(k/2))
  else
    let j = k - 2*bands
    if j < 18
      let g = floor(j/6)
      let band = dac_band[g]
      let vdacv = 0.35 + 0.75*(j - 6*g + 1)/7
    else
      let s = j - 18
      let band = $slope_band
      let vdacv = 0.725
      let vpv = 0.8 + 0.05*(step_vp[s] - 1)
      let vnv = 0.8 + 0.05*(step_vn[s] - 1)
    end
  end

  * band = not select at the kit inverters
  let bit4 = floor(band/16)
  let bit3 = floor(band/8) - 2*floor(band/16)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit0 = band - 2*floor(band/2)
  let supply = $supply_value
  let sel4 = supply*(1 - bit4)
  let sel3 = supply*(1 - bit3)
  let sel2 = supply*(1 - bit2)
  let sel1 = supply*(1 - bit1)
  let sel0 = supply*(1 - bit0)
  alter vsel4 dc = $&sel4
  alter vsel3 dc = $&sel3
  alter vsel2 dc = $&sel2
  alter vsel1 dc = $&sel1
  alter vsel0 dc = $&sel0
  alter vvp dc = $&vpv
  alter vvn dc = $&vnv
  alter vvdac dc = $&vdacv
  let tstop = settle + window
  save all @n.xosc.xm3.nsg13_lv_nmos[ids]
  tran 3p $&tstop 0 3p

  * frequency from differential zero crossings after settling
  let t_first = -1
  let t_last = -1
  let vdiff = v(osc_p) - v(osc_n)
  meas tran t_first when vdiff=0 rise=1 td=$&settle
  meas tran t_last when vdiff=0 rise=$&cycles td=$&settle
  let freq = (cycles - 1)/(t_last - t_first)
  if t_first < settle
    let freq = -1
  end
  if t_last <= t_first
    let freq = -1
  end

  * amplitude, current, power
  let p_max = -1
  let p_min = -1
  let d_max = -1
  let i_tail = -1
  let i_supply = 1
  meas tran p_max max v(osc_p) from=$&settle to=$&tstop
  meas tran p_min min v(osc_p) from=$&settle to=$&tstop
  meas tran d_max max vdiff from=$&settle to=$&tstop
  meas tran i_tail avg @n.xosc.xm3.nsg13_lv_nmos[ids] from=$&settle to=$&tstop
  meas tran i_supply avg i(vsup) from=$&settle to=$&tstop
  let amplitude = (p_max - p_min)/2
  let power = -i_supply*supply

  * largest voltage across any two terminals of an lv device (bulk at vss)
  let stress = 0
  let vd = v(osc_p)
  let vg = v(osc_n)
  let vs = v(xosc.tail)
  let device = max(abs(vd - vg), max(abs(vd - vs), max(abs(vg - vs), max(abs(vd), max(abs(vg), abs(vs))))))
  let stress = max(stress, vecmax(device))
  let device = max(abs(vg - vd), max(abs(vg - vs), max(abs(vd - vs), max(abs(vd), max(abs(vg), abs(vs))))))
  let stress = max(stress, vecmax(device))
  let vd = v(xosc.tail)
  let vg = v(i_osc)
  let device = max(abs(vd - vg), max(abs(vd), abs(vg)))
  let stress = max(stress, vecmax(device))
  foreach gate osc_p osc_n
    let vg = v($gate)
    let vd = v(vp)
    let device = max(abs(vg - vd), max(abs(vg), abs(vd)))
    let stress = max(stress, vecmax(device))
    let vd = v(xosc.vdac_low)
    let device = max(abs(vg - vd), max(abs(vg), abs(vd)))
    let stress = max(stress, vecmax(device))
  end
  foreach gate xosc.gate70_p xosc.gate70_n xosc.gate100_p xosc.gate100_n
    let vg = v($gate)
    let vd = v(vdac)
    let device = max(abs(vg - vd), max(abs(vg), abs(vd)))
    let stress = max(stress, vecmax(device))
  end
  foreach gate xosc.gate_p xosc.gate_n
    let vg = v($gate)
    let vd = v(xosc.fixed)
    let device = max(abs(vg - vd), max(abs(vg), abs(vd)))
    let stress = max(stress, vecmax(device))
  end
  foreach bit 0 1 2 3 4
    let vg = v(xosc.on$bit)
    let units = 2^$bit
    foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      if $index < units
        let vd = v(xosc.xu{$bit}_{$index}.plate_p)
        let vs = v(xosc.xu{$bit}_{$index}.plate_n)
        let device = max(abs(vd - vg), max(abs(vd - vs), max(abs(vg - vs), max(abs(vd), max(abs(vg), abs(vs))))))
        let stress = max(stress, vecmax(device))
      end
    end
  end

  echo "row,$&band,$&vdacv,$&vpv,$&vnv,$&freq,$&amplitude,$&d_max,$&i_tail,$&power,$&stress"
  setplot const
  destroy all
  let k = k + 1
end
.endc
.end
