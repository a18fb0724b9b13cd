gate and buffer bench for outbuf
.include header.spice
.include ../../circuits/outbuf.spice

vsupply vdd 0 {vdd}

* tank stand-in, 5.0 ghz, 0.45 v peak a side around vdd
vtank_p tank_p 0 sin({vdd} 0.45 5e9 0 0 0)
vtank_n tank_n 0 sin({vdd} 0.45 5e9 0 0 180)
rtank_p tank_p osc_p 100
rtank_n tank_n osc_n 100
cwire_p osc_p 0 20f
cwire_n osc_n 0 20f

* bias block stand-in, 50 ua from a pmos mirror
iref pref 0 50u
xmp1 pref pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp2 i_buf pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* synchronised enable through a kit inverter, so the source is active low
ven en_src 0 pulse({vdd} 0 1n 30p 30p 2n 10n)
xinv out_en_sync en_src vdd 0 sg13g2_inv_1
cwire_en out_en_sync 0 10f

xdut osc_p osc_n out_en_sync clk_out_p clk_out_n i_buf vdd 0 outbuf

* next stage load
cload_p clk_out_p 0 80f
cload_n clk_out_n 0 80f

.option method=trap
.control
if $?steps = 0
  set steps = 200
end

op
let vs = v(vdd)
set supply = "$&vs"

* enabled throughout for duty and supply current
alter @ven[pulse] = [ $supply 0 0.1n 30p 30p 100n 200n ]
set wr_singlescale
set wr_vecnames
tran 0.5p 4n 0 2p
let vdiff = v(clk_out_p) - v(clk_out_n)
let isupply = -i(vsupply)
wrdata gate_duty.txt vdiff isupply
meas tran ivdd avg isupply from=2n to=4n

* enable rising and falling edges, 1 ps apart over a period
* The fall comes 2 ns (ten periods) after the rise, so both edges take the same 200 phases.
setplot const
let k = 0
while k < $steps
  let edge = 1n + k * 1p
  set index = "$&k"
  alter @ven[pulse] = [ $supply 0 $&edge 30p 30p 2n 20n ]
  tran 0.5p 4.4n 0 2p
  let vdiff = v(clk_out_p) - v(clk_out_n)
  wrdata gate_step_{$index}.txt vdiff
  destroy
  setplot const
  let k = k + 1
end
.endc
.end
