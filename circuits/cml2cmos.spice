.subckt cml2cmos d2_p d2_n d2 vdd vss

* p side, a_p falls while d2_p is above d2_n
* The pairs take the divider's levels directly (common mode 0.75 to 0.95 V), so their gates
* keep their overdrive where a self-biased inverter at mid-rail loses it, at slow, 1.14 V and -40 C.
XMN1p a_p d2_p t_p vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; input, switches fully at 0.15 V a side
XMN1rp r_p d2_n t_p vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; reference side, as the input
XMP1rp r_p r_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; mirror diode, wide so a_p reaches the next stage's trip point at 3 GHz cold
XMP1p a_p r_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; mirror output, as the diode
XMT1p t_p vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail, gate on vdd, about 0.2 mA a side at tt
XMN2p b_p a_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; restores the rails
XMP2p b_p a_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; twice the nmos

* n side, as the p side
XMN1n a_n d2_n t_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as XMN1p
XMN1rn r_n d2_p t_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as XMN1rp
XMP1rn r_n r_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; as XMP1rp
XMP1n a_n r_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; as XMP1p
XMT1n t_n vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as XMT1p
XMN2n b_n a_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; as XMN2p
XMP2n b_n a_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; as XMP2p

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
Cw_a_p a_p vss 1f ; est. local wire
Cw_a_n a_n vss 1f ; est. local wire
Cw_r_p r_p vss 1f ; est. local wire
Cw_r_n r_n vss 1f ; est. local wire
Cw_t_p t_p vss 1f ; est. local wire
Cw_t_n t_n vss 1f ; est. local wire
Cw_b_p b_p vss 2f ; est. 10 um cross-coupling wire
Cw_b_n b_n vss 2f ; est. 10 um cross-coupling wire
Cw_d2 d2 vss 5f ; est. 20 um to the first tspc
.ends cml2cmos
