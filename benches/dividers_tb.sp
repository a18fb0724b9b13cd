dividers_tb cml_div2, cml2cmos and five tspc from a tank-like drive
.include header.spice
.include ../../circuits/cml_div2.spice
.include ../../circuits/cml2cmos.spice
.include ../../circuits/tspc.spice

.param fosc=5g

* supplies, one a block, ramped from zero so that every block starts by itself
vdd_bias vdd_bias 0 pwl(0 0 1n {vdd})
vdd_cml vdd_cml 0 pwl(0 0 1n {vdd})
vdd_c2c vdd_c2c 0 pwl(0 0 1n {vdd})
vdd_t1 vdd_t1 0 pwl(0 0 1n {vdd})
vdd_t2 vdd_t2 0 pwl(0 0 1n {vdd})
vdd_t3 vdd_t3 0 pwl(0 0 1n {vdd})
vdd_t4 vdd_t4 0 pwl(0 0 1n {vdd})
vdd_t5 vdd_t5 0 pwl(0 0 1n {vdd})
vdd_load vdd_load 0 pwl(0 0 1n {vdd})

* tank stand-in, common mode on the supply, 0.2 V peak a side as the oscillator gives
vtank_p tank_p vdd_cml sin(0 0.2 {fosc})
vtank_n tank_n vdd_cml sin(0 -0.2 {fosc})
rtank_p tank_p osc_p 100
rtank_n tank_n osc_n 100
cwire_p osc_p 0 20f
cwire_n osc_n 0 20f

* bias block stand-in, pmos mirror sourcing 50 uA
iref ref_d 0 50u
xmref ref_d ref_d vdd_bias vdd_bias sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmout i_div_src ref_d vdd_bias vdd_bias sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
vmeas_div i_div_src i_div 0

* chain under test
xdiv osc_p osc_n d2_p d2_n i_div vdd_cml 0 cml_div2
xconv d2_p d2_n d2 vdd_c2c 0 cml2cmos
xt1 d2 q1 vdd_t1 0 tspc
xt2 q1 q2 vdd_t2 0 tspc
xt3 q2 q3 vdd_t3 0 tspc
xt4 q3 div vdd_t4 0 tspc
xt5 div clk_logic vdd_t5 0 tspc

* loads: pfd flop clock, sampler pairing flop clock, their route, logic clock tree
xpfd pfd_q pfd_qn div 0 vdd_load vdd_load 0 sg13g2_dfrbp_1
xsmp smp_q smp_qn div 0 vdd_load vdd_load 0 sg13g2_dfrbp_1
cwire_div div 0 10f
cwire_logic clk_logic 0 20f

* toggle fixture: a tspc alone behind a kit inverter, loaded by a second tspc
* the input steps every 4 ns through 2.5 3.0 3.2 .. 4.8 5.0 5.5 6.0 GHz (phase in cycles),
* the list that the measurement script holds
vdd_fix vdd_fix 0 {vdd}
vphase fix_phase 0 pwl(0 0 4n 10 8n 22 12n 34.8 16n 48.4 20n 62.8 24n 78 28n 94 32n 110.8
+ 36n 128.4 40n 146.8 44n 166 48n 186 52n 208 56n 232)
bfix fix_src 0 v={vdd}/2*(1+tanh(8*sin(2*pi*v(fix_phase))))
rfix fix_src fix_drive 200
xfixinv fix_in fix_drive vdd_fix 0 sg13g2_inv_2
xfix1 fix_in fix_q1 vdd_fix 0 tspc
xfix2 fix_q1 fix_q2 vdd_fix 0 tspc

* start fixture: eight tspc that start from every state of a, b and qb
vdd_st vdd_st 0 {vdd}
vst st_src 0 pulse(0 {vdd} 0 25p 25p 175p 400p)
rst st_src st_drive 200
xstinv st_in st_drive vdd_st 0 sg13g2_inv_8
xs0 st_in st0 vdd_st 0 tspc
xs1 st_in st1 vdd_st 0 tspc
xs2 st_in st2 vdd_st 0 tspc
xs3 st_in st3 vdd_st 0 tspc
xs4 st_in st4 vdd_st 0 tspc
xs5 st_in st5 vdd_st 0 tspc
xs6 st_in st6 vdd_st 0 tspc
xs7 st_in st7 vdd_st 0 tspc
.ic v(xs0.a)=0 v(xs0.b)=0 v(xs0.qb)=0
.ic v(xs1.a)=0 v(xs1.b)=0 v(xs1.qb)={vdd}
.ic v(xs2.a)=0 v(xs2.b)={vdd} v(xs2.qb)=0
.ic v(xs3.a)=0 v(xs3.b)={vdd} v(xs3.qb)={vdd}
.ic v(xs4.a)={vdd} v(xs4.b)=0 v(xs4.qb)=0
.ic v(xs5.a)={vdd} v(xs5.b)=0 v(xs5.qb)={vdd}
.ic v(xs6.a)={vdd} v(xs6.b)={vdd} v(xs6.qb)=0
.ic v(xs7.a)={vdd} v(xs7.b)={vdd} v(xs7.qb)={vdd}

.option method=trap
.control
set wr_vecnames
set wr_singlescale

* 4 ps steps are 50 a cycle at 5 GHz; the band edges follow with shorter runs
foreach fosc 5e9 4.6e9 5.4e9
  alter @vtank_p[sin] = [ 0 0.2 $fosc ]
  alter @vtank_n[sin] = [ 0 -0.2 $fosc ]
  if $fosc = 5e9
    tran 4p 64n uic
  else
    tran 3.5p 48n uic
  end
  rusage time
  let i_cml_div2 = -i(vdd_cml)
  let i_cml2cmos = -i(vdd_c2c)
  let i_tspc1 = -i(vdd_t1)
  let i_tspc2 = -i(vdd_t2)
  let i_tspc3 = -i(vdd_t3)
  let i_tspc4 = -i(vdd_t4)
  let i_tspc5 = -i(vdd_t5)
  let v_i_div = v(i_div)
  let i_div_pin = i(vmeas_div)
  wrdata chain_{$fosc}.txt osc_p osc_n d2_p d2_n d2 q1 q2 q3 div clk_logic i_cml_div2 i_div_pin i_cml2cmos i_tspc1 i_tspc2 i_tspc3 i_tspc4 i_tspc5 v_i_div
  if $fosc = 5e9
    wrdata toggle.txt fix_in fix_q1
    wrdata start.txt st_in st0 st1 st2 st3 st4 st5 st6 st7
  end
end
.endc
.end
