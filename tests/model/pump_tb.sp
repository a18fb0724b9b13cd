pump model: held currents against vp - vn, hold, and the charge of short lone pulses

.param i_up=200u i_dn=180u gain_small=1.5 t_small=20p clamp_up=0.6 soft_up=0.05 clamp_dn=0.5 soft_dn=0.08
.model pmodel pump i_up={i_up} i_dn={i_dn} gain_small={gain_small} t_small={t_small} clamp_up={clamp_up}
+ soft_up={soft_up} clamp_dn={clamp_dn} soft_dn={soft_dn}
vdd vdd 0 1.2

* a: up held on, vd swept by alter
vupa upa 0 1.2
vdna dna 0 0
voffa offa 0 0
vpa vpa 0 0.8
vna vna 0 0.8
na upa dna offa vpa vna vdd 0 pmodel

* b: dn held on and hold asserted
vupb upb 0 0
vdnb dnb 0 1.2
voffb offb 0 1.2
vpb vpb 0 0.8
vnb vnb 0 0.8
nb upb dnb offb vpb vnb vdd 0 pmodel

* c: dn held on
vupc upc 0 0
vdnc dnc 0 1.2
voffc offc 0 0
vpc vpc 0 0.55
vnc vnc 0 1.05
nc upc dnc offc vpc vnc vdd 0 pmodel

* d: up pulses of 10 ps and 60 ps, 1 ps edges, 5 ns apart
vupd upd 0 pwl(0 0 1n 0 1.001n 1.2 1.011n 1.2 1.012n 0 6n 0 6.001n 1.2 6.061n 1.2 6.062n 0)
vdnd dnd 0 0
voffd offd 0 0
vpd vpd 0 0.8
vnd vnd 0 0.8
nd upd dnd offd vpd vnd vdd 0 pmodel

.option method=trap

.control
pre_osdi pump.osdi
set num_threads=1
op
print i(vpa) i(vna) i(vpb) i(vnb) i(vpc) i(vnc) > pump_op0.txt
alter vpa dc=1.1
alter vna dc=0.5
op
print i(vpa) > pump_op1.txt
tran 0.5p 11n 0 0.5p
let charge = integ(i(vpd))
meas tran q10 find charge at=5n
meas tran q60 find charge at=10.9n
.endc

.end
