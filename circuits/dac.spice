.subckt dac d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref_lo vref_hi vdac vdd vss

* buffer bias
XR1 vdd nbias vss rppd w=0.5u l=140u b=0 ; about 10 ua into xm1
XM1 nbias nbias vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; reference diode, 10 ua
XM2 pbias nbias vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; copies 10 ua into xm3
XM3 pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; pmos reference diode
* cascode gates sit a resistor drop beyond a diode to keep the sources and sinks saturated.
XM4 ncas pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; 5 ua
XR2 ncas ncas_diode vss rppd w=0.5u l=35u b=0 ; 18 kohm, cascode margin
XM5 ncas_diode ncas_diode vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; half of xm1
XM6 pcas nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 5 ua
XR3 pcas_diode pcas vss rppd w=0.5u l=20u b=0 ; 10 kohm, cascode margin
XM7 pcas_diode pcas_diode vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; half of xm3
Cw_nbias nbias vss 10f ; bias line to both buffers
Cw_pbias pbias vss 10f ; bias line to both buffers
Cw_ncas ncas vss 10f ; bias line to both buffers
Cw_pcas pcas vss 10f ; bias line to both buffers

* vref_hi follower, folded cascode with nmos input
* nmos followers shift both inputs down by one vgs, which leaves the pair drain headroom at 1.1 v.
XM17 vdd vref_hi hi_shift_in vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; level shift, matched to xm18
XM18 vdd ref_hi hi_shift_fb vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; level shift, matched to xm17
XM19 hi_shift_in nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; shift sink 5 ua
XM9 hi_shift_fb nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; shift sink 5 ua
XM10 hi_fold_a hi_shift_fb hi_tail vss sg13_lv_nmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; input pair, weak inversion
XM11 hi_fold_b hi_shift_in hi_tail vss sg13_lv_nmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; input pair, weak inversion
XM14 hi_tail nbias vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; tail 10 ua
XM30 hi_fold_a pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; fold source 10 ua
XM31 hi_fold_b pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; fold source 10 ua
XM32 hi_diode pcas hi_fold_a vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; cascode
XM33 hi_stage pcas hi_fold_b vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; cascode
XM34 hi_diode ncas hi_bottom_a vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; cascode
XM35 hi_stage ncas hi_bottom_b vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; cascode
XM36 hi_bottom_a hi_diode vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; mirror 5 ua
XM37 hi_bottom_b hi_diode vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; mirror 5 ua
XM15 ref_hi hi_stage vdd vdd sg13_lv_pmos w=192u l=1u ng=32 ad=36.48p as=38.28p pd=204.2u ps=216.8u ; output, weak inversion so 0.1 v keeps it saturated
XM16 ref_hi nbias vss vss sg13_lv_nmos w=48u l=2u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u ; output sink 60 ua
XC10 hi_stage hi_zero cap_cmim w=14u l=14u ; miller compensation, about 0.3 pf
XR10 hi_zero ref_hi vss rppd w=1u l=4u b=0 ; zero nulling, about 1 kohm

* vref_lo follower, folded cascode with pmos input
XM24 lo_tail pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; tail 10 ua
XM20 lo_fold_a ref_lo lo_tail lo_tail sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; input pair, well on its source
XM21 lo_fold_b vref_lo lo_tail lo_tail sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; input pair, well on its source
XM40 lo_fold_a nbias vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; fold sink 10 ua
XM41 lo_fold_b nbias vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; fold sink 10 ua
XM42 lo_diode ncas lo_fold_a vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; cascode
XM43 lo_stage ncas lo_fold_b vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; cascode
XM44 lo_diode pcas lo_top_a vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; cascode
XM45 lo_stage pcas lo_top_b vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; cascode
XM46 lo_top_a lo_diode vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; mirror 5 ua
XM47 lo_top_b lo_diode vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; mirror 5 ua
XM25 ref_lo lo_stage vss vss sg13_lv_nmos w=24u l=1u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u ; output, sinks the ladder current
XM26 ref_lo pbias vdd vdd sg13_lv_pmos w=96u l=2u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u ; output source 60 ua
XC20 lo_stage lo_zero cap_cmim w=14u l=14u ; miller compensation, about 0.3 pf
XR20 lo_zero ref_lo vss rppd w=1u l=4u b=0 ; zero nulling, about 1 kohm
Cw_ref_hi ref_hi vss 40f ; rail along ten leg switches
Cw_ref_lo ref_lo vss 40f ; rail along ten leg switches
Cw_vref_hi vref_hi vss 10f ; input pin to the follower
Cw_vref_lo vref_lo vss 10f ; input pin to the follower

* leg drivers and switches
XI0 bitn0 d0 vdd vss sg13g2_inv_2 ; drives about 150 ff of switch gates
XI1 bitn1 d1 vdd vss sg13g2_inv_2 ; drives about 150 ff of switch gates
XI2 bitn2 d2 vdd vss sg13g2_inv_2 ; drives about 150 ff of switch gates
XI3 bitn3 d3 vdd vss sg13g2_inv_2 ; drives about 150 ff of switch gates
XI4 bitn4 d4 vdd vss sg13g2_inv_2 ; drives about 150 ff of switch gates
XI5 bitn5 d5 vdd vss sg13g2_inv_2 ; drives about 150 ff of switch gates
XI6 bitn6 d6 vdd vss sg13g2_inv_2 ; drives about 150 ff of switch gates
XI7 bitn7 d7 vdd vss sg13g2_inv_2 ; drives about 150 ff of switch gates
XI8 bitn8 d8 vdd vss sg13g2_inv_2 ; drives about 150 ff of switch gates
XI9 bitn9 d9 vdd vss sg13g2_inv_2 ; drives about 150 ff of switch gates
XMP0 leg0 bitn0 ref_hi vdd sg13_lv_pmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u ; about 40 ohm on
XMN0 leg0 bitn0 ref_lo vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u ; about 40 ohm on
XMP1 leg1 bitn1 ref_hi vdd sg13_lv_pmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u ; about 40 ohm on
XMN1 leg1 bitn1 ref_lo vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u ; about 40 ohm on
XMP2 leg2 bitn2 ref_hi vdd sg13_lv_pmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u ; about 40 ohm on
XMN2 leg2 bitn2 ref_lo vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u ; about 40 ohm on
XMP3 leg3 bitn3 ref_hi vdd sg13_lv_pmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u ; about 40 ohm on
XMN3 leg3 bitn3 ref_lo vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u ; about 40 ohm on
XMP4 leg4 bitn4 ref_hi vdd sg13_lv_pmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u ; about 40 ohm on
XMN4 leg4 bitn4 ref_lo vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u ; about 40 ohm on
XMP5 leg5 bitn5 ref_hi vdd sg13_lv_pmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u ; about 40 ohm on
XMN5 leg5 bitn5 ref_lo vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u ; about 40 ohm on
XMP6 leg6 bitn6 ref_hi vdd sg13_lv_pmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u ; about 40 ohm on
XMN6 leg6 bitn6 ref_lo vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u ; about 40 ohm on
XMP7 leg7 bitn7 ref_hi vdd sg13_lv_pmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u ; about 40 ohm on
XMN7 leg7 bitn7 ref_lo vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u ; about 40 ohm on
XMP8 leg8 bitn8 ref_hi vdd sg13_lv_pmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u ; about 40 ohm on
XMN8 leg8 bitn8 ref_lo vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u ; about 40 ohm on
XMP9 leg9 bitn9 ref_hi vdd sg13_lv_pmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u ; about 40 ohm on
XMN9 leg9 bitn9 ref_lo vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u ; about 40 ohm on
Cw_d0 d0 vss 5f ; input pin
Cw_bitn0 bitn0 vss 3f ; driver to switch gates
Cw_d1 d1 vss 5f ; input pin
Cw_bitn1 bitn1 vss 3f ; driver to switch gates
Cw_d2 d2 vss 5f ; input pin
Cw_bitn2 bitn2 vss 3f ; driver to switch gates
Cw_d3 d3 vss 5f ; input pin
Cw_bitn3 bitn3 vss 3f ; driver to switch gates
Cw_d4 d4 vss 5f ; input pin
Cw_bitn4 bitn4 vss 3f ; driver to switch gates
Cw_d5 d5 vss 5f ; input pin
Cw_bitn5 bitn5 vss 3f ; driver to switch gates
Cw_d6 d6 vss 5f ; input pin
Cw_bitn6 bitn6 vss 3f ; driver to switch gates
Cw_d7 d7 vss 5f ; input pin
Cw_bitn7 bitn7 vss 3f ; driver to switch gates
Cw_d8 d8 vss 5f ; input pin
Cw_bitn8 bitn8 vss 3f ; driver to switch gates
Cw_d9 d9 vss 5f ; input pin
Cw_bitn9 bitn9 vss 3f ; driver to switch gates

* r-2r ladder, 30 kohm units
* one unit of every 2r leg is shortened by the mean switch resistance, so leg plus switch is exactly 2r.
XMT leg_term vdd ref_lo vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u ; termination dummy, matches the leg switch
XRT1 leg_term term_mid vss rppd w=1u l=115u b=0 ; termination 2r
XRT2 term_mid ladder0 vss rppd w=1u l=114.86u b=0 ; termination 2r, trimmed
XRL0a leg0 leg0_mid vss rppd w=1u l=115u b=0 ; leg 2r
XRL0b leg0_mid ladder0 vss rppd w=1u l=114.86u b=0 ; leg 2r, trimmed
XRL1a leg1 leg1_mid vss rppd w=1u l=115u b=0 ; leg 2r
XRL1b leg1_mid ladder1 vss rppd w=1u l=114.86u b=0 ; leg 2r, trimmed
XRL2a leg2 leg2_mid vss rppd w=1u l=115u b=0 ; leg 2r
XRL2b leg2_mid ladder2 vss rppd w=1u l=114.86u b=0 ; leg 2r, trimmed
XRL3a leg3 leg3_mid vss rppd w=1u l=115u b=0 ; leg 2r
XRL3b leg3_mid ladder3 vss rppd w=1u l=114.86u b=0 ; leg 2r, trimmed
XRL4a leg4 leg4_mid vss rppd w=1u l=115u b=0 ; leg 2r
XRL4b leg4_mid ladder4 vss rppd w=1u l=114.86u b=0 ; leg 2r, trimmed
XRL5a leg5 leg5_mid vss rppd w=1u l=115u b=0 ; leg 2r
XRL5b leg5_mid ladder5 vss rppd w=1u l=114.86u b=0 ; leg 2r, trimmed
XRL6a leg6 leg6_mid vss rppd w=1u l=115u b=0 ; leg 2r
XRL6b leg6_mid ladder6 vss rppd w=1u l=114.86u b=0 ; leg 2r, trimmed
XRL7a leg7 leg7_mid vss rppd w=1u l=115u b=0 ; leg 2r
XRL7b leg7_mid ladder7 vss rppd w=1u l=114.86u b=0 ; leg 2r, trimmed
XRL8a leg8 leg8_mid vss rppd w=1u l=115u b=0 ; leg 2r
XRL8b leg8_mid ladder8 vss rppd w=1u l=114.86u b=0 ; leg 2r, trimmed
XRL9a leg9 leg9_mid vss rppd w=1u l=115u b=0 ; leg 2r
XRL9b leg9_mid ladder9 vss rppd w=1u l=114.86u b=0 ; leg 2r, trimmed
XRS0 ladder0 ladder1 vss rppd w=1u l=115u b=0 ; series r
XRS1 ladder1 ladder2 vss rppd w=1u l=115u b=0 ; series r
XRS2 ladder2 ladder3 vss rppd w=1u l=115u b=0 ; series r
XRS3 ladder3 ladder4 vss rppd w=1u l=115u b=0 ; series r
XRS4 ladder4 ladder5 vss rppd w=1u l=115u b=0 ; series r
XRS5 ladder5 ladder6 vss rppd w=1u l=115u b=0 ; series r
XRS6 ladder6 ladder7 vss rppd w=1u l=115u b=0 ; series r
XRS7 ladder7 ladder8 vss rppd w=1u l=115u b=0 ; series r
XRS8 ladder8 ladder9 vss rppd w=1u l=115u b=0 ; series r
Cw_ladder9 ladder9 vss 10f ; ladder top to the filter

* output filter
XRF ladder9 vdac vss rppd w=1u l=7.5u b=0 ; 2 kohm, in series with the ladder's 30 kohm
XCF vdac vss cap_cmim w=7u l=7u ; 75 ff, leaves room for the varactor load
Cw_vdac vdac vss 20f ; route to the varactors

.ends dac
