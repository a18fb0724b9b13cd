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
XC10 hi_stage hi_zero cap_cmim w=29u l=29u ; miller compensation, 1.2 pf for the rail decoupling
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
XC20 lo_stage lo_zero cap_cmim w=29u l=29u ; miller compensation, 1.2 pf for the rail decoupling
XR20 lo_zero ref_lo vss rppd w=1u l=4u b=0 ; zero nulling, about 1 kohm
Cw_ref_hi ref_hi vss 40f ; rail along 21 leg switches
Cw_ref_lo ref_lo vss 40f ; rail along 21 leg switches
Cw_vref_hi vref_hi vss 10f ; input pin to the follower
Cw_vref_lo vref_lo vss 10f ; input pin to the follower
XC11 ref_hi vss cap_cmim w=45.6u l=45.6u ; rail decoupling, 3 pf
XC12 hi_damp vss cap_cmim w=91.3u l=91.3u ; damping branch, 12 pf
XR12 ref_hi hi_damp vss rppd w=4u l=9.4u b=0 ; damps the follower's inductive output, 600 ohm
Cw_hi_damp hi_damp vss 3f ; about 30 um of metal2 to the damping capacitor
XC21 ref_lo vss cap_cmim w=45.6u l=45.6u ; rail decoupling, 3 pf
XC22 lo_damp vss cap_cmim w=91.3u l=91.3u ; damping branch, 12 pf
XR22 ref_lo lo_damp vss rppd w=4u l=9.4u b=0 ; damps the follower's inductive output, 600 ohm
Cw_lo_damp lo_damp vss 3f ; about 30 um of metal2 to the damping capacitor

* thermometer decoder, two gate levels on every path
* every segment is an a21o (a1 & a2 | b1) so that all 21 legs switch through the same cells.
XTH tie_hi vdd vss sg13g2_tiehi
XTL tie_lo vdd vss sg13g2_tielo
XU1 upper1 d9 d8 vdd vss sg13g2_or2_1
XU2 upper2 d9 vdd vss sg13g2_buf_1
XU3 upper3 d9 d8 vdd vss sg13g2_and2_1
XL1 lower1 d7 d6 vdd vss sg13g2_or2_1
XL2 lower2 d7 vdd vss sg13g2_buf_1
XL3 lower3 d7 d6 vdd vss sg13g2_and2_1
XS1 seg1 tie_hi lower1 upper1 vdd vss sg13g2_a21o_1
XS2 seg2 tie_hi lower2 upper1 vdd vss sg13g2_a21o_1
XS3 seg3 tie_hi lower3 upper1 vdd vss sg13g2_a21o_1
XS4 seg4 upper1 tie_hi upper2 vdd vss sg13g2_a21o_1
XS5 seg5 upper1 lower1 upper2 vdd vss sg13g2_a21o_1
XS6 seg6 upper1 lower2 upper2 vdd vss sg13g2_a21o_1
XS7 seg7 upper1 lower3 upper2 vdd vss sg13g2_a21o_1
XS8 seg8 upper2 tie_hi upper3 vdd vss sg13g2_a21o_1
XS9 seg9 upper2 lower1 upper3 vdd vss sg13g2_a21o_1
XS10 seg10 upper2 lower2 upper3 vdd vss sg13g2_a21o_1
XS11 seg11 upper2 lower3 upper3 vdd vss sg13g2_a21o_1
XS12 seg12 upper3 tie_hi tie_lo vdd vss sg13g2_a21o_1
XS13 seg13 upper3 lower1 tie_lo vdd vss sg13g2_a21o_1
XS14 seg14 upper3 lower2 tie_lo vdd vss sg13g2_a21o_1
XS15 seg15 upper3 lower3 tie_lo vdd vss sg13g2_a21o_1
XB0 early0 d0 vdd vss sg13g2_buf_1
XA0 bit0 tie_hi early0 tie_lo vdd vss sg13g2_a21o_1
XB1 early1 d1 vdd vss sg13g2_buf_1
XA1 bit1 tie_hi early1 tie_lo vdd vss sg13g2_a21o_1
XB2 early2 d2 vdd vss sg13g2_buf_1
XA2 bit2 tie_hi early2 tie_lo vdd vss sg13g2_a21o_1
XB3 early3 d3 vdd vss sg13g2_buf_1
XA3 bit3 tie_hi early3 tie_lo vdd vss sg13g2_a21o_1
XB4 early4 d4 vdd vss sg13g2_buf_1
XA4 bit4 tie_hi early4 tie_lo vdd vss sg13g2_a21o_1
XB5 early5 d5 vdd vss sg13g2_buf_1
XA5 bit5 tie_hi early5 tie_lo vdd vss sg13g2_a21o_1

* unary leg switches
* the shared gate swings between the supplies while the legs stay between 0.35 and 1.1 v, so one
* switch of a leg is off before the other turns on (at most a weak overlap below threshold when hot)
* and the rails are never shorted. a half-size dummy on each rail, gated by the driver's input,
* takes back the charge that the switch gates inject.
XD_unit1 gate_unit1 seg1 vdd vss sg13g2_inv_1
XP_unit1 unit1 gate_unit1 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_unit1 unit1 gate_unit1 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_unit1 ref_hi seg1 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_unit1 ref_lo seg1 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
XD_unit2 gate_unit2 seg2 vdd vss sg13g2_inv_1
XP_unit2 unit2 gate_unit2 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_unit2 unit2 gate_unit2 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_unit2 ref_hi seg2 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_unit2 ref_lo seg2 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
XD_unit3 gate_unit3 seg3 vdd vss sg13g2_inv_1
XP_unit3 unit3 gate_unit3 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_unit3 unit3 gate_unit3 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_unit3 ref_hi seg3 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_unit3 ref_lo seg3 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
XD_unit4 gate_unit4 seg4 vdd vss sg13g2_inv_1
XP_unit4 unit4 gate_unit4 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_unit4 unit4 gate_unit4 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_unit4 ref_hi seg4 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_unit4 ref_lo seg4 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
XD_unit5 gate_unit5 seg5 vdd vss sg13g2_inv_1
XP_unit5 unit5 gate_unit5 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_unit5 unit5 gate_unit5 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_unit5 ref_hi seg5 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_unit5 ref_lo seg5 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
XD_unit6 gate_unit6 seg6 vdd vss sg13g2_inv_1
XP_unit6 unit6 gate_unit6 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_unit6 unit6 gate_unit6 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_unit6 ref_hi seg6 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_unit6 ref_lo seg6 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
XD_unit7 gate_unit7 seg7 vdd vss sg13g2_inv_1
XP_unit7 unit7 gate_unit7 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_unit7 unit7 gate_unit7 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_unit7 ref_hi seg7 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_unit7 ref_lo seg7 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
XD_unit8 gate_unit8 seg8 vdd vss sg13g2_inv_1
XP_unit8 unit8 gate_unit8 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_unit8 unit8 gate_unit8 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_unit8 ref_hi seg8 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_unit8 ref_lo seg8 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
XD_unit9 gate_unit9 seg9 vdd vss sg13g2_inv_1
XP_unit9 unit9 gate_unit9 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_unit9 unit9 gate_unit9 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_unit9 ref_hi seg9 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_unit9 ref_lo seg9 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
XD_unit10 gate_unit10 seg10 vdd vss sg13g2_inv_1
XP_unit10 unit10 gate_unit10 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_unit10 unit10 gate_unit10 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_unit10 ref_hi seg10 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_unit10 ref_lo seg10 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
XD_unit11 gate_unit11 seg11 vdd vss sg13g2_inv_1
XP_unit11 unit11 gate_unit11 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_unit11 unit11 gate_unit11 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_unit11 ref_hi seg11 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_unit11 ref_lo seg11 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
XD_unit12 gate_unit12 seg12 vdd vss sg13g2_inv_1
XP_unit12 unit12 gate_unit12 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_unit12 unit12 gate_unit12 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_unit12 ref_hi seg12 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_unit12 ref_lo seg12 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
XD_unit13 gate_unit13 seg13 vdd vss sg13g2_inv_1
XP_unit13 unit13 gate_unit13 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_unit13 unit13 gate_unit13 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_unit13 ref_hi seg13 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_unit13 ref_lo seg13 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
XD_unit14 gate_unit14 seg14 vdd vss sg13g2_inv_1
XP_unit14 unit14 gate_unit14 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_unit14 unit14 gate_unit14 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_unit14 ref_hi seg14 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_unit14 ref_lo seg14 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
XD_unit15 gate_unit15 seg15 vdd vss sg13g2_inv_1
XP_unit15 unit15 gate_unit15 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_unit15 unit15 gate_unit15 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_unit15 ref_hi seg15 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_unit15 ref_lo seg15 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
Cw_seg1 seg1 vss 2f ; decoder to driver
Cw_gate_unit1 gate_unit1 vss 2f ; driver to switches
Cw_seg2 seg2 vss 2f ; decoder to driver
Cw_gate_unit2 gate_unit2 vss 2f ; driver to switches
Cw_seg3 seg3 vss 2f ; decoder to driver
Cw_gate_unit3 gate_unit3 vss 2f ; driver to switches
Cw_seg4 seg4 vss 2f ; decoder to driver
Cw_gate_unit4 gate_unit4 vss 2f ; driver to switches
Cw_seg5 seg5 vss 2f ; decoder to driver
Cw_gate_unit5 gate_unit5 vss 2f ; driver to switches
Cw_seg6 seg6 vss 2f ; decoder to driver
Cw_gate_unit6 gate_unit6 vss 2f ; driver to switches
Cw_seg7 seg7 vss 2f ; decoder to driver
Cw_gate_unit7 gate_unit7 vss 2f ; driver to switches
Cw_seg8 seg8 vss 2f ; decoder to driver
Cw_gate_unit8 gate_unit8 vss 2f ; driver to switches
Cw_seg9 seg9 vss 2f ; decoder to driver
Cw_gate_unit9 gate_unit9 vss 2f ; driver to switches
Cw_seg10 seg10 vss 2f ; decoder to driver
Cw_gate_unit10 gate_unit10 vss 2f ; driver to switches
Cw_seg11 seg11 vss 2f ; decoder to driver
Cw_gate_unit11 gate_unit11 vss 2f ; driver to switches
Cw_seg12 seg12 vss 2f ; decoder to driver
Cw_gate_unit12 gate_unit12 vss 2f ; driver to switches
Cw_seg13 seg13 vss 2f ; decoder to driver
Cw_gate_unit13 gate_unit13 vss 2f ; driver to switches
Cw_seg14 seg14 vss 2f ; decoder to driver
Cw_gate_unit14 gate_unit14 vss 2f ; driver to switches
Cw_seg15 seg15 vss 2f ; decoder to driver
Cw_gate_unit15 gate_unit15 vss 2f ; driver to switches

* lsb switches, on the rails as the unary legs
XD_lsb0 gate_lsb0 bit0 vdd vss sg13g2_inv_1
XP_lsb0 lsb0 gate_lsb0 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_lsb0 lsb0 gate_lsb0 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_lsb0 ref_hi bit0 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_lsb0 ref_lo bit0 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
Cw_bit0 bit0 vss 2f ; decoder to driver
Cw_gate_lsb0 gate_lsb0 vss 2f ; driver to switches
XD_lsb1 gate_lsb1 bit1 vdd vss sg13g2_inv_1
XP_lsb1 lsb1 gate_lsb1 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_lsb1 lsb1 gate_lsb1 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_lsb1 ref_hi bit1 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_lsb1 ref_lo bit1 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
Cw_bit1 bit1 vss 2f ; decoder to driver
Cw_gate_lsb1 gate_lsb1 vss 2f ; driver to switches
XD_lsb2 gate_lsb2 bit2 vdd vss sg13g2_inv_1
XP_lsb2 lsb2 gate_lsb2 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_lsb2 lsb2 gate_lsb2 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_lsb2 ref_hi bit2 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_lsb2 ref_lo bit2 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
Cw_bit2 bit2 vss 2f ; decoder to driver
Cw_gate_lsb2 gate_lsb2 vss 2f ; driver to switches
XD_lsb3 gate_lsb3 bit3 vdd vss sg13g2_inv_1
XP_lsb3 lsb3 gate_lsb3 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_lsb3 lsb3 gate_lsb3 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_lsb3 ref_hi bit3 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_lsb3 ref_lo bit3 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
Cw_bit3 bit3 vss 2f ; decoder to driver
Cw_gate_lsb3 gate_lsb3 vss 2f ; driver to switches
XD_lsb4 gate_lsb4 bit4 vdd vss sg13g2_inv_1
XP_lsb4 lsb4 gate_lsb4 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_lsb4 lsb4 gate_lsb4 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_lsb4 ref_hi bit4 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_lsb4 ref_lo bit4 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
Cw_bit4 bit4 vss 2f ; decoder to driver
Cw_gate_lsb4 gate_lsb4 vss 2f ; driver to switches
XD_lsb5 gate_lsb5 bit5 vdd vss sg13g2_inv_1
XP_lsb5 lsb5 gate_lsb5 ref_hi vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1.15 kohm
XN_lsb5 lsb5 gate_lsb5 ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; matches the pmos
XPD_lsb5 ref_hi bit5 ref_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; charge dummy
XND_lsb5 ref_lo bit5 ref_lo vss sg13_lv_nmos w=0.68u l=0.13u ng=1 ad=0.23p as=0.23p pd=2.04u ps=2.04u ; charge dummy
Cw_bit5 bit5 vss 2f ; decoder to driver
Cw_gate_lsb5 gate_lsb5 vss 2f ; driver to switches

* unary legs of 40 kohm, two 20 kohm units with 20 ff between them
* the capacitor delays a unary leg by about 200 ps, as much as the lsb branch, so a carry glitches less.
* one unit of every leg is shortened by the switch resistance.
XRunit1a unit1 unit1_1 vss rppd w=0.5u l=36.84u b=0 ; trimmed unit
XRunit1b unit1_1 vdac vss rppd w=0.5u l=39.1u b=0 ; 20 kohm unit
XCD1 unit1_1 vss cap_cmim w=3.7u l=3.7u ; delay trim to the lsb branch
XRunit2a unit2 unit2_1 vss rppd w=0.5u l=36.84u b=0 ; trimmed unit
XRunit2b unit2_1 vdac vss rppd w=0.5u l=39.1u b=0 ; 20 kohm unit
XCD2 unit2_1 vss cap_cmim w=3.7u l=3.7u ; delay trim to the lsb branch
XRunit3a unit3 unit3_1 vss rppd w=0.5u l=36.84u b=0 ; trimmed unit
XRunit3b unit3_1 vdac vss rppd w=0.5u l=39.1u b=0 ; 20 kohm unit
XCD3 unit3_1 vss cap_cmim w=3.7u l=3.7u ; delay trim to the lsb branch
XRunit4a unit4 unit4_1 vss rppd w=0.5u l=36.84u b=0 ; trimmed unit
XRunit4b unit4_1 vdac vss rppd w=0.5u l=39.1u b=0 ; 20 kohm unit
XCD4 unit4_1 vss cap_cmim w=3.7u l=3.7u ; delay trim to the lsb branch
XRunit5a unit5 unit5_1 vss rppd w=0.5u l=36.84u b=0 ; trimmed unit
XRunit5b unit5_1 vdac vss rppd w=0.5u l=39.1u b=0 ; 20 kohm unit
XCD5 unit5_1 vss cap_cmim w=3.7u l=3.7u ; delay trim to the lsb branch
XRunit6a unit6 unit6_1 vss rppd w=0.5u l=36.84u b=0 ; trimmed unit
XRunit6b unit6_1 vdac vss rppd w=0.5u l=39.1u b=0 ; 20 kohm unit
XCD6 unit6_1 vss cap_cmim w=3.7u l=3.7u ; delay trim to the lsb branch
XRunit7a unit7 unit7_1 vss rppd w=0.5u l=36.84u b=0 ; trimmed unit
XRunit7b unit7_1 vdac vss rppd w=0.5u l=39.1u b=0 ; 20 kohm unit
XCD7 unit7_1 vss cap_cmim w=3.7u l=3.7u ; delay trim to the lsb branch
XRunit8a unit8 unit8_1 vss rppd w=0.5u l=36.84u b=0 ; trimmed unit
XRunit8b unit8_1 vdac vss rppd w=0.5u l=39.1u b=0 ; 20 kohm unit
XCD8 unit8_1 vss cap_cmim w=3.7u l=3.7u ; delay trim to the lsb branch
XRunit9a unit9 unit9_1 vss rppd w=0.5u l=36.84u b=0 ; trimmed unit
XRunit9b unit9_1 vdac vss rppd w=0.5u l=39.1u b=0 ; 20 kohm unit
XCD9 unit9_1 vss cap_cmim w=3.7u l=3.7u ; delay trim to the lsb branch
XRunit10a unit10 unit10_1 vss rppd w=0.5u l=36.84u b=0 ; trimmed unit
XRunit10b unit10_1 vdac vss rppd w=0.5u l=39.1u b=0 ; 20 kohm unit
XCD10 unit10_1 vss cap_cmim w=3.7u l=3.7u ; delay trim to the lsb branch
XRunit11a unit11 unit11_1 vss rppd w=0.5u l=36.84u b=0 ; trimmed unit
XRunit11b unit11_1 vdac vss rppd w=0.5u l=39.1u b=0 ; 20 kohm unit
XCD11 unit11_1 vss cap_cmim w=3.7u l=3.7u ; delay trim to the lsb branch
XRunit12a unit12 unit12_1 vss rppd w=0.5u l=36.84u b=0 ; trimmed unit
XRunit12b unit12_1 vdac vss rppd w=0.5u l=39.1u b=0 ; 20 kohm unit
XCD12 unit12_1 vss cap_cmim w=3.7u l=3.7u ; delay trim to the lsb branch
XRunit13a unit13 unit13_1 vss rppd w=0.5u l=36.84u b=0 ; trimmed unit
XRunit13b unit13_1 vdac vss rppd w=0.5u l=39.1u b=0 ; 20 kohm unit
XCD13 unit13_1 vss cap_cmim w=3.7u l=3.7u ; delay trim to the lsb branch
XRunit14a unit14 unit14_1 vss rppd w=0.5u l=36.84u b=0 ; trimmed unit
XRunit14b unit14_1 vdac vss rppd w=0.5u l=39.1u b=0 ; 20 kohm unit
XCD14 unit14_1 vss cap_cmim w=3.7u l=3.7u ; delay trim to the lsb branch
XRunit15a unit15 unit15_1 vss rppd w=0.5u l=36.84u b=0 ; trimmed unit
XRunit15b unit15_1 vdac vss rppd w=0.5u l=39.1u b=0 ; 20 kohm unit
XCD15 unit15_1 vss cap_cmim w=3.7u l=3.7u ; delay trim to the lsb branch

* six-bit r-2r of 20 kohm units, then 20 kohm to the output so the branch matches a unary leg
* units of 20 kohm keep both the rail current steps of the lsb codes and the branch delay small.
XNT lsb_term vdd ref_lo vss sg13_lv_nmos w=1.35u l=0.13u ng=1 ad=0.46p as=0.46p pd=3.38u ps=3.38u ; termination dummy, matches the leg switch
XRT1 lsb_term term_mid vss rppd w=0.5u l=36.84u b=0 ; termination 2r, trimmed
XRT2 term_mid node0 vss rppd w=0.5u l=39.1u b=0 ; termination 2r
XRL0a lsb0 lsb0_mid vss rppd w=0.5u l=36.84u b=0 ; leg 2r, trimmed
XRL0b lsb0_mid node0 vss rppd w=0.5u l=39.1u b=0 ; leg 2r
XRS0 node0 node1 vss rppd w=0.5u l=39.1u b=0 ; series r
XRL1a lsb1 lsb1_mid vss rppd w=0.5u l=36.84u b=0 ; leg 2r, trimmed
XRL1b lsb1_mid node1 vss rppd w=0.5u l=39.1u b=0 ; leg 2r
XRS1 node1 node2 vss rppd w=0.5u l=39.1u b=0 ; series r
XRL2a lsb2 lsb2_mid vss rppd w=0.5u l=36.84u b=0 ; leg 2r, trimmed
XRL2b lsb2_mid node2 vss rppd w=0.5u l=39.1u b=0 ; leg 2r
XRS2 node2 node3 vss rppd w=0.5u l=39.1u b=0 ; series r
XRL3a lsb3 lsb3_mid vss rppd w=0.5u l=36.84u b=0 ; leg 2r, trimmed
XRL3b lsb3_mid node3 vss rppd w=0.5u l=39.1u b=0 ; leg 2r
XRS3 node3 node4 vss rppd w=0.5u l=39.1u b=0 ; series r
XRL4a lsb4 lsb4_mid vss rppd w=0.5u l=36.84u b=0 ; leg 2r, trimmed
XRL4b lsb4_mid node4 vss rppd w=0.5u l=39.1u b=0 ; leg 2r
XRS4 node4 node5 vss rppd w=0.5u l=39.1u b=0 ; series r
XRL5a lsb5 lsb5_mid vss rppd w=0.5u l=36.84u b=0 ; leg 2r, trimmed
XRL5b lsb5_mid node5 vss rppd w=0.5u l=39.1u b=0 ; leg 2r
XRO1 node5 vdac vss rppd w=0.5u l=39.1u b=0 ; to the output
Cw_node0 node0 vss 1f ; ladder node
Cw_node1 node1 vss 1f ; ladder node
Cw_node2 node2 vss 1f ; ladder node
Cw_node3 node3 vss 1f ; ladder node
Cw_node4 node4 vss 1f ; ladder node
Cw_node5 node5 vss 1f ; ladder node

* output filter
XCF vdac vss cap_cmim w=52u l=52u ; 3.9 pf on the 2.5 kohm source, pole near 13 mhz
Cw_vdac vdac vss 20f ; sixteen branch ends

.ends dac
