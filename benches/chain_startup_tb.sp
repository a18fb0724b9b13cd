chain_startup_tb bias, oscillator, dividers, pfd, sampler and buffer from a supply ramp
.include header.spice
.include ../../circuits/bias.spice
.include ../../circuits/dac.spice
.include ../../circuits/propfilter.spice
.include ../../circuits/oscillator.spice
.include ../../circuits/cml_div2.spice
.include ../../circuits/cml2cmos.spice
.include ../../circuits/tspc.spice
.include ../../circuits/pfd.spice
.include ../../circuits/sampler.spice
.include ../../circuits/outbuf.spice

* supply ramp, 10 ns
vdd vdd 0 pwl(0 0 10n {vdd})

* band 16 and code 512 behind kit buffers, as the logic holds them
vb4 band4 0 pwl(0 0 10n {vdd})
vb3 band3 0 0
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0
vd9 d9_src 0 pwl(0 0 10n {vdd})
xd9 dac9 d9_src vdd 0 sg13g2_buf_1
xd8 dac8 0 vdd 0 sg13g2_buf_1
xd7 dac7 0 vdd 0 sg13g2_buf_1
xd6 dac6 0 vdd 0 sg13g2_buf_1
xd5 dac5 0 vdd 0 sg13g2_buf_1
xd4 dac4 0 vdd 0 sg13g2_buf_1
xd3 dac3 0 vdd 0 sg13g2_buf_1
xd2 dac2 0 vdd 0 sg13g2_buf_1
xd1 dac1 0 vdd 0 sg13g2_buf_1
xd0 dac0 0 vdd 0 sg13g2_buf_1
ven en_src 0 pwl(0 0 10n {vdd})
xen out_en_sync en_src vdd 0 sg13g2_buf_1

* reference, 156.25 MHz behind 50 ohm
vref ref_src 0 pulse(0 {vdd} 20n 50p 50p 3.1n 6.4n)
rref ref_src ref_in 50

* the ip without its pump, vp and vn held at vcm by the filter
xbias bias_ok i_osc i_div i_buf i_cp i_amp vcm vref_lo vref_hi vdd 0 bias
xcp_load i_cp i_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdac dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vref_lo vref_hi vdac vdd 0 dac
xpf vp vn vcm i_amp vdd 0 propfilter
xosc osc_p osc_n band4 band3 band2 band1 band0 vp vn vdac i_osc vdd 0 oscillator
xdiv osc_p osc_n d2_p d2_n i_div vdd 0 cml_div2
xc2c d2_p d2_n d2 vdd 0 cml2cmos
xt1 d2 q1 vdd 0 tspc
xt2 q1 q2 vdd 0 tspc
xt3 q2 q3 vdd 0 tspc
xt4 q3 div vdd 0 tspc
xt5 div clk_logic vdd 0 tspc
xpfd ref_in div ref up upb dn dnb ref_missing pump_hold vdd 0 pfd
xsmp up dn ref div clk_logic bb_even bb_odd ref_tick vdd 0 sampler
cw_clk clk_logic 0 20f
xbuf osc_p osc_n out_en_sync clk_out_p clk_out_n i_buf vdd 0 outbuf
cload_p clk_out_p 0 80f
cload_n clk_out_n 0 80f

.option method=trap rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc_p) v(osc_n) v(d2_p) v(d2_n) v(d2) v(div) v(clk_logic) v(bias_ok) v(vdd)
tran 4p 320n 0 4p uic
wrdata startup.txt v(osc_p) v(osc_n) v(d2_p) v(d2_n) v(d2) v(div) v(clk_logic) v(bias_ok) v(vdd)
rusage time
.endc
.end
