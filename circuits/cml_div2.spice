.subckt cml_div2 osc_p osc_n d2_p d2_n i_div vdd vss

* bias and clock common mode
* The clock gates sit at 3/4 of vdd, not on a drop set by i_div. i_div falls to about 31 uA
* at slow, 1.14 V and -40 C, where a drop of i_div times a resistor left the tails in triode,
* and rises to about 83 uA when fast and hot, where a larger drop put the gates so near vdd
* that the latches ran free of the clock.
XMB i_div i_div vss vss sg13_lv_nmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror unit, 50 uA
XRT vdd ck_cm vss rppd w=0.5u l=18u b=0 ; upper leg of a 3/4 vdd divider, 36 kohm in all, about 33 uA
XRD1 ck_cm cm1 vss rppd w=0.5u l=18u b=0 ; lower leg, three units as XRT
XRD2 cm1 cm2 vss rppd w=0.5u l=18u b=0 ; lower leg, as XRD1
XRD3 cm2 vss vss rppd w=0.5u l=18u b=0 ; lower leg, as XRD1
XCCM ck_cm vss cap_cmim w=10u l=10u ; 155 fF, pole near 150 MHz with the divider
XRCP ck_p ck_cm vss rppd w=0.5u l=18u b=0 ; clock bias feed, 9 kohm, high-pass corner near 0.1 GHz
XRCN ck_n ck_cm vss rppd w=0.5u l=18u b=0 ; clock bias feed, as XRCP
XCCP osc_p ck_p cap_cmim w=10u l=10u ; coupling, 155 fF, about 5x the clock gates
XCCN osc_n ck_n cap_cmim w=10u l=10u ; coupling, as XCCP
XMTM tail_m i_div vss vss sg13_lv_nmos w=40u l=0.4u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u ; 20 units, 0.6 mA cold and slow to 1.7 mA hot and fast
XMTS tail_s i_div vss vss sg13_lv_nmos w=40u l=0.4u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u ; 20 units, as XMTM

* master latch, transparent while osc_n is high
* XRM2 is longer on purpose. A matched latch pair can sit balanced after power-up with
* no noise to tip it, and the offset of about 10 mV sets the start without a reset.
XMCM1 sense_m ck_n tail_m vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u ; clock switch, steers most of the tail at 0.1 V peak a side
XMCM2 hold_m ck_p tail_m vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u ; clock switch, as XMCM1
XMDM1 m_n d2_n sense_m vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u ; sense pair, switches fully at the 0.3 V latch swing
XMDM2 m_p d2_p sense_m vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u ; sense pair, as XMDM1
XMXM1 m_n m_p hold_m vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; hold pair, wide so that the latch still regenerates at slow
XMXM2 m_p m_n hold_m vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; hold pair, as XMXM1
XRM1 vdd m_p vss rppd w=2u l=6u b=0 ; load, 800 ohm, 0.3 to 0.5 V swing for the converter
XRM2 vdd m_n vss rppd w=2u l=6.1u b=0 ; load, 13 ohm above XRM1

* slave latch, transparent while osc_p is high
XMCS1 sense_s ck_p tail_s vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u ; clock switch, as the master
XMCS2 hold_s ck_n tail_s vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u ; clock switch, as the master
XMDS1 d2_n m_p sense_s vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u ; sense pair, as the master
XMDS2 d2_p m_n sense_s vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u ; sense pair, as the master
XMXS1 d2_n d2_p hold_s vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; hold pair, as the master
XMXS2 d2_p d2_n hold_s vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; hold pair, as the master
XRS1 vdd d2_p vss rppd w=2u l=6u b=0 ; load, as XRM1
XRS2 vdd d2_n vss rppd w=2u l=6u b=0 ; load, as XRM1

* wire loads
Cw_m_p m_p vss 6f ; est. 25 um between the latches
Cw_m_n m_n vss 6f ; est. 25 um between the latches
Cw_d2_p d2_p vss 10f ; est. 40 um to cml2cmos and the master
Cw_d2_n d2_n vss 10f ; est. 40 um to cml2cmos and the master
Cw_sense_m sense_m vss 2f ; est. local wire
Cw_hold_m hold_m vss 2f ; est. local wire
Cw_sense_s sense_s vss 2f ; est. local wire
Cw_hold_s hold_s vss 2f ; est. local wire
Cw_tail_m tail_m vss 3f ; est. local wire
Cw_tail_s tail_s vss 3f ; est. local wire
Cw_i_div i_div vss 5f ; est. bias route inside the block
Cw_ck_cm ck_cm vss 3f ; est. local wire
Cw_ck_p ck_p vss 4f ; est. local wire
Cw_ck_n ck_n vss 4f ; est. local wire
.ends cml_div2
