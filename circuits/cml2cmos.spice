.subckt cml2cmos d2_p d2_n d2 vdd vss

* p side, ac coupled and biased at its own trip point
* The wide pmos of the second stage makes up for the unequal rise and fall of the
* first stage, which would otherwise stretch d2 high by about 6 %.
XCCP d2_p g_p cap_cmim w=9u l=9u ; coupling, about 8x the gate
XMN1p a_p g_p vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; gain stage, wide for bandwidth at 2.7 GHz
XMP1p a_p g_p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; twice the nmos, trip point near mid-rail
XMRNp a_p vdd g_p vss sg13_lv_nmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; feedback, tens of kohm, bias settles in a few ns
XMRPp a_p vss g_p vdd sg13_lv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; feedback, other half of the transmission gate
XMN2p b_p a_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; restores the rails
XMP2p b_p a_p vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 ad=0.912p as=1.632p pd=5.56u ps=10.96u ; 3.2x the nmos, sets d2 duty near 50 %

* n side, as the p side
XCCN d2_n g_n cap_cmim w=9u l=9u ; coupling, as XCCP
XMN1n a_n g_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; gain stage, wide for bandwidth at 2.7 GHz
XMP1n a_n g_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; twice the nmos, trip point near mid-rail
XMRNn a_n vdd g_n vss sg13_lv_nmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; feedback, tens of kohm, bias settles in a few ns
XMRPn a_n vss g_n vdd sg13_lv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; feedback, other half of the transmission gate
XMN2n b_n a_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; restores the rails
XMP2n b_n a_n vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 ad=0.912p as=1.632p pd=5.56u ps=10.96u ; as XMP2p

* weak cross-coupling, keeps b_p and b_n complementary
XMXN1 b_n b_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; under a third of the stage it couples
XMXP1 b_n b_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; under a third of the stage it couples
XMXN2 b_p b_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; under a third of the stage it couples
XMXP2 b_p b_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; under a third of the stage it couples

* output driver
XMN3 d2 b_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; first tspc clock, about 12 fF
XMP3 d2 b_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; twice the nmos
XMN4 b_p_load b_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; equal load on b_p
XMP4 b_p_load b_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; equal load on b_p

* wire loads
Cw_g_p g_p vss 2f ; est. local wire
Cw_g_n g_n vss 2f ; est. local wire
Cw_a_p a_p vss 1f ; est. local wire
Cw_a_n a_n vss 1f ; est. local wire
Cw_b_p b_p vss 2f ; est. 10 um cross-coupling wire
Cw_b_n b_n vss 2f ; est. 10 um cross-coupling wire
Cw_d2 d2 vss 5f ; est. 20 um to the first tspc
.ends cml2cmos
