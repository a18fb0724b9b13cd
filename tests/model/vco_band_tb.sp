phase-domain oscillator with its band inputs at two bands

.param f0=5.0e9 slope=-3.6e-22
.model vmodel vco_band f0={f0} kdac=40e6 kdac2=0 kvp=200e6 kcm=0 vdac0=0.7 vcm0=0.8 f_nom=5e9
+ band_fit=19 band_slope={slope} t_step=5p t_step_early=5p t_edge=10p
vdd vdd 0 1.2
vp vp 0 0.8
vn vn 0 0.8
vdac vdac 0 0.7
vhi hi 0 1.2
vlo lo 0 0

* a: band 19 (10011)
na vp vn vdac hi lo lo hi hi diva clka phasea ferra vdd 0 vmodel
* b: band 22 (10110)
nb vp vn vdac hi lo hi hi lo divb clkb phaseb ferrb vdd 0 vmodel
cw_diva diva 0 3f
cw_divb divb 0 3f
cw_clka clka 0 10f
cw_clkb clkb 0 10f

.option method=trap

.control
pre_osdi vco_band.osdi
set num_threads=1
tran 20p 0.5u 0 1n
meas tran ferra avg v(ferra) from=0.1u to=0.5u
meas tran ferrb avg v(ferrb) from=0.1u to=0.5u
meas tran fa1 when v(diva)=0.6 rise=10
meas tran fa2 when v(diva)=0.6 rise=60
meas tran fb1 when v(divb)=0.6 rise=10
meas tran fb2 when v(divb)=0.6 rise=60
.endc

.end
