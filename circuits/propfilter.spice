.subckt propfilter vp vn vcm i_amp vdd vss

* filter
XR1 vp mid vss rppd w=2u l=44.2u b=0 ; 5.76 kohm, with the sense pair 5.6 kohm a side differentially
XR2 vn mid vss rppd w=2u l=44.2u b=0 ; 5.76 kohm, with the sense pair 5.6 kohm a side differentially
XC1 vp vss cap_cmim w=34.6u l=34.6u ; 1.8 pF, pole 16 MHz with 5.6 kohm
* vn carries no capacitor of its own: the oscillator's vn sub-pair loads it with about
* 2.2 pF behind 2 kohm, which would otherwise double its time constant against vp's

* common-mode sense
* Resistors keep the sensed level linear while the pump drives vp and vn to their limits, which a
* pair of half-width gates would not. The capacitors carry the sense above 5 MHz.
XRS1 vp sense vss rppd w=0.5u l=392u b=0 ; 200 kohm, loads the filter by 3 %
XRS2 vn sense vss rppd w=0.5u l=392u b=0 ; 200 kohm, loads the filter by 3 %
XCS1 vp sense cap_cmim w=10u l=10u ; 0.15 pF, twice the amplifier's input
XCS2 vn sense cap_cmim w=10u l=10u ; 0.15 pF, twice the amplifier's input

* common-mode amplifier driving the midpoint
XMA0 i_amp i_amp vss vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; i_amp diode 50 uA
XMA1 tail i_amp vss vss sg13_lv_nmos w=32u l=1u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u ; tail 200 uA
XMA2 amp vcm tail vss sg13_lv_nmos w=48u l=0.3u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u ; input on vcm, weak inversion
XMA3 mid sense tail vss sg13_lv_nmos w=48u l=0.3u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u ; input on the sense, weak inversion for gm
XMA5 amp amp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u ; mirror load 100 uA
XMA6 mid amp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u ; mirror load 100 uA
Cw_mid mid vss 5f ; midpoint between the resistors
Cw_sense sense vss 3f ; short local wire
Cw_amp amp vss 3f ; short local wire
Cw_tail tail vss 3f ; short local wire
Cw_i_amp i_amp vss 5f ; bias wire, about 50 um
Cw_vcm vcm vss 5f ; reference wire, about 50 um

.ends propfilter
