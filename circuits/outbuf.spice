.subckt outbuf osc_p osc_n out_en_sync clk_out_p clk_out_n i_buf vdd vss

* bias mirror
XMB i_buf i_buf vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 50 ua reference diode, same unit as every tail
Cw_nb nb vss 15f ; bias line to seven tails, about 200 um
Cw_i_buf i_buf vss 5f ; pin to diode, about 50 um
XRB i_buf nb vss rppd w=1u l=20u b=0 ; isolates the bias line from tail kickback
XCB nb vss cap_cmim w=7u l=7u ; bias line decoupling with the series resistor

* clock buffer from the tank
XRC1 vdd ck_n vss rppd w=3u l=5.5u b=0 ; 500 ohm, 0.6 v swing at 1.2 ma
XRC2 vdd ck_p vss rppd w=3u l=5.5u b=0 ; matches XRC1
XMC1 ck_n osc_p tc vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u ; full switching from the 0.9 v differential tank
XMC2 ck_p osc_n tc vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u ; matches XMC1
XMC3 tc nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=24 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 24 units of 50 ua
Cw_osc_p osc_p vss 10f ; tank tap to pair, about 100 um
Cw_osc_n osc_n vss 10f ; tank tap to pair, about 100 um
Cw_ck_p ck_p vss 15f ; clock spine to both latches and the gate clock buffer, about 150 um
Cw_ck_n ck_n vss 15f ; clock spine to both latches and the gate clock buffer, about 150 um

* enable from cmos to cml
XI1 en_b out_en_sync vdd vss sg13g2_inv_1 ; complement for the differential pair
XI2 en_t en_b vdd vss sg13g2_inv_1 ; true side, same delay as the complement
XRE1 vdd ea_n vss rppd w=1u l=3.59u b=0 ; 1 kohm, 0.4 v swing at 0.4 ma
XRE2 vdd ea_p vss rppd w=1u l=3.59u b=0 ; matches XRE1
XME1 ea_n en_t te vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; rail inputs, small is enough
XME2 ea_p en_b te vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; matches XME1
XME3 te nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 8 units of 50 ua
Cw_en_b en_b vss 2f ; local
Cw_en_t en_t vss 2f ; local
Cw_ea_p ea_p vss 5f ; to first latch, about 50 um
Cw_ea_n ea_n vss 5f ; to first latch, about 50 um

* first retiming latch, closes on the clock's falling edge
XRLA1 vdd la_n vss rppd w=2u l=5.13u b=0 ; 700 ohm, 0.7 v swing at 1 ma, large swing for regeneration
XRLA2 vdd la_p vss rppd w=2u l=5.13u b=0 ; matches XRLA1
XMLA1 sla ck_p tla vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u ; clock switch, mostly triode
XMLA2 hla ck_n tla vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u ; matches XMLA1
XMLA3 la_n ea_p sla vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; track pair, small to keep la light
XMLA4 la_p ea_n sla vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; matches XMLA3
XMLA5 la_n la_p hla vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u ; hold pair, wide for regeneration speed
XMLA6 la_p la_n hla vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u ; matches XMLA5
XMLA7 tla nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=20 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 20 units of 50 ua
Cw_la_p la_p vss 5f ; to the next stage, about 50 um
Cw_la_n la_n vss 5f ; to the next stage, about 50 um

* second retiming latch, closes on the clock's rising edge
XRLB1 vdd lb_n vss rppd w=2u l=4.36u b=0 ; 600 ohm, 0.6 v swing at 1 ma
XRLB2 vdd lb_p vss rppd w=2u l=4.36u b=0 ; matches XRLB1
XMLB1 slb ck_n tlb vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u ; clock switch, mostly triode
XMLB2 hlb ck_p tlb vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u ; matches XMLB1
XMLB3 lb_n la_p slb vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; track pair, small to keep la light
XMLB4 lb_p la_n slb vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; matches XMLB3
XMLB5 lb_n lb_p hlb vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; hold pair
XMLB6 lb_p lb_n hlb vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; matches XMLB5
XMLB7 tlb nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=20 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 20 units of 50 ua
Cw_lb_p lb_p vss 5f ; to the next stage, about 50 um
Cw_lb_n lb_n vss 5f ; to the next stage, about 50 um

* gate clock buffer, delays the gate's clock behind the latches' clock
XRK1 vdd ckg_n vss rppd w=3u l=5.5u b=0 ; 500 ohm, 0.6 v swing at 1.2 ma
XRK2 vdd ckg_p vss rppd w=3u l=5.5u b=0 ; matches XRK1
XMK1 ckg_n ck_p tk vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; full switching from the clock spine, adds about 20 ps
XMK2 ckg_p ck_n tk vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; matches XMK1
XMK3 tk nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=24 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 24 units of 50 ua
Cw_ckg_p ckg_p vss 5f ; to the gate, about 50 um
Cw_ckg_n ckg_n vss 5f ; to the gate, about 50 um

* clock gate
XRG1 vdd g_n vss rppd w=2u l=3.78u b=0 ; 525 ohm, 0.42 v swing at 0.8 ma
XRG2 vdd g_p vss rppd w=2u l=3.78u b=0 ; matches XRG1
XMG1 gx ckg_p tg vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u ; clock switch
XMG2 gy ckg_n tg vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u ; matches XMG1
XMG3 g_n lb_p gx vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; enable steering
XMG4 g_p lb_n gx vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; matches XMG3
XMG5 g_p lb_p gy vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; low clock phase to g_p whatever the enable, same gates as XMG3
XMG6 g_p lb_n gy vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; matches XMG4
XMG8 g_n vss gx vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; off, balances the drain load on g_n
XMG9 g_n vss gy vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; off, balances the drain load on g_n
XMG7 tg nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=16 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 16 units of 50 ua
Cw_g_p g_p vss 5f ; to the driver, about 50 um
Cw_g_n g_n vss 5f ; to the driver, about 50 um

* output driver
XRD1 vdd clk_out_n vss rppd w=6u l=4.13u b=0 ; 190 ohm, 0.42 v swing at 2.2 ma
XRD2 vdd clk_out_p vss rppd w=6u l=4.13u b=0 ; matches XRD1
XMD1 clk_out_n g_p td vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u ; full switching with 0.3 v a side in
XMD2 clk_out_p g_n td vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u ; matches XMD1
XMD3 td nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=44 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 44 units of 50 ua
Cw_clk_out_p clk_out_p vss 10f ; to the pin, about 100 um
Cw_clk_out_n clk_out_n vss 10f ; to the pin, about 100 um

.ends outbuf
