phase-domain oscillator and divider with constant and stepped tuning inputs

.param f0=5.004e9 kdac=60e6 kdac2=40e6 kvp=200e6 kcm=-30e6 vdac0=0.7 vcm0=0.8
.param t_delay=120p t_logic=45p t_edge=40p r_out=200
.model vco vco_phase f_nom=5e9

* supplies
vsupa vdda 0 1.2
vsupb vddb 0 1.26

* a: vp above vn, vdac above vdac0
vpa vpa 0 0.70
vna vna 0 0.60
vdaca vdaca 0 0.8
na vpa vna vdaca diva clka phasea ferra vdda 0 vco f0={f0} kdac={kdac} kdac2={kdac2} kvp={kvp}
+ kcm={kcm} vdac0={vdac0} vcm0={vcm0} t_delay={t_delay} t_logic={t_logic} t_edge={t_edge} r_out={r_out}

* b: vn above vp, vdac below vdac0, higher supply
vpb vpb 0 0.60
vnb vnb 0 0.72
vdacb vdacb 0 0.6
nb vpb vnb vdacb divb clkb phaseb ferrb vddb 0 vco f0={f0} kdac={kdac} kdac2={kdac2} kvp={kvp}
+ kcm={kcm} vdac0={vdac0} vcm0={vcm0} t_delay={t_delay} t_logic={t_logic} t_edge={t_edge} r_out={r_out}

* c: vp steps by 50 mV at 1 us
vpc vpc 0 pwl(0 0.80 1u 0.80 1.0001u 0.85)
vnc vnc 0 0.80
vdacc vdacc 0 0.7
nc vpc vnc vdacc divc clkc phasec ferrc vdda 0 vco f0={f0} kdac={kdac} kdac2={kdac2} kvp={kvp}
+ kcm={kcm} vdac0={vdac0} vcm0={vcm0} t_delay={t_delay} t_logic={t_logic} t_edge={t_edge} r_out={r_out}

* loads: flop clock pin on div, clock tree on clk_logic
cw_diva diva 0 3f
cw_divb divb 0 3f
cw_divc divc 0 3f
cw_clka clka 0 10f
cw_clkb clkb 0 10f
cw_clkc clkc 0 10f

.option method=trap

.control
pre_osdi vco_phase.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 2u 0 1n
rusage time
wrdata vco_phase_tb.txt v(diva) v(clka) v(phasea) v(ferra) v(divb) v(clkb) v(phaseb) v(ferrb) v(divc) v(clkc) v(phasec) v(ferrc)
.endc

.end
