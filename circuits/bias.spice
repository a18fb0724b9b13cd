.subckt bias bias_ok i_osc i_div i_buf i_cp i_amp vcm vref_lo vref_hi vdd vss

* constant-gm core
XM1 nb nb vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; unit nmos, 25 ua
XM2 pb nb ns vss sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; four units, sets gm with rs
XR1 ns vss vss rppd w=1u l=16u b=0 ; sets 25 ua core current
XM3 pb pb vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u ; core pmos diode, low vov for mirror headroom
XM4 nb pb vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u ; matches xm3
Cw_pb pb vss 20f ; gate line to seven mirrors
Cw_nb nb vss 5f ; core only

* start-up
* su rises when the core is off and pulls pb into nb, then xm7 holds it low.
XM5 pb su nb vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; injects start current
XM6 su vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak pull-up, under 1 ua
XM7 su nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; overpowers xm6 once nb is up

* current outputs
XM10 i_osc pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u ; two units, 50 ua
XM11 i_div pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u ; two units, 50 ua
XM12 i_buf pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u ; two units, 50 ua
XM13 i_cp pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u ; two units, 50 ua
XM14 i_amp pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u ; two units, 50 ua
Cw_i_osc i_osc vss 30f ; route to the receiving block
Cw_i_div i_div vss 30f ; route to the receiving block
Cw_i_buf i_buf vss 30f ; route to the receiving block
Cw_i_cp i_cp vss 30f ; route to the receiving block
Cw_i_amp i_amp vss 30f ; route to the receiving block

* start detect
XM8 ok_sense pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; quarter unit, about 6 ua
XM9 ok_sense vdd vss vss sg13_lv_nmos w=0.5u l=40u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak pull-down, 3 ua at most
XI1 ok_n ok_sense vdd vss sg13g2_inv_1 ; squares the sense node, no load to speak of
XI2 bias_ok ok_n vdd vss sg13g2_inv_1 ; drives one flop input and the route
Cw_bias_ok bias_ok vss 10f ; route to the synchroniser

* reference divider
XR11 vdd div1 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR12 div1 vref_hi vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR13 vref_hi div3 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR14 div3 div4 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR15 div4 div5 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR16 div5 div6 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR17 div6 div7 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR18 div7 vcm vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR19 vcm div9 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR20 div9 div10 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR21 div10 div11 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR22 div11 div12 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR23 div12 div13 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR24 div13 div14 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR25 div14 div15 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR26 div15 div16 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR27 div16 vref_lo vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR28 vref_lo div18 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR29 div18 div19 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR30 div19 div20 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR31 div20 div21 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR32 div21 div22 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR33 div22 div23 vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XR34 div23 vss vss rppd w=1u l=18u b=0 ; 5 kohm unit, 24 in the string
XC1 vref_hi vss cap_cmim w=25u l=25u ; decoupling, about 0.9 pf
XC2 vcm vss cap_cmim w=25u l=25u ; decoupling
XC3 vref_lo vss cap_cmim w=25u l=25u ; decoupling
Cw_vref_hi vref_hi vss 20f ; route to the dac
Cw_vref_lo vref_lo vss 20f ; route to the dac
Cw_vcm vcm vss 20f ; route to the filter amplifier

.ends bias
