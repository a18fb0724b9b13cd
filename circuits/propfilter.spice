.subckt propfilter vp vn vcm i_amp vdd vss

* filter
XR1 vp mid vss rppd w=2u l=43u b=0 ; 5.6 kohm
XR2 vn mid vss rppd w=2u l=43u b=0 ; 5.6 kohm
XC1 vp vss cap_cmim w=34.6u l=34.6u ; 1.8 pF, pole 16 MHz with 5.6 kohm
XC2 vn vss cap_cmim w=34.6u l=34.6u ; 1.8 pF, pole 16 MHz with 5.6 kohm

* common-mode amplifier driving the midpoint
XMA0 i_amp i_amp vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; i_amp diode 50 uA
XMA1 tail i_amp vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail 25 uA
XMA2 amp vcm tail vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; input on vcm
XMA3 mid vp tail vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; input, half on vp
XMA4 mid vn tail vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; input, half on vn
XMA5 amp amp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; mirror load 12.5 uA
XMA6 mid amp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; mirror load 12.5 uA
Cw_mid mid vss 5f ; midpoint between the resistors
Cw_amp amp vss 2f ; short local wire
Cw_tail tail vss 2f ; short local wire
Cw_i_amp i_amp vss 5f ; bias wire, about 50 um
Cw_vcm vcm vss 5f ; reference wire, about 50 um

.ends propfilter
