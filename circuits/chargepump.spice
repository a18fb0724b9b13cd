.subckt chargepump up upb dn dnb pump_hold hold vp vn i_cp vdd vss

* bias from i_cp
XMB0 i_cp i_cp vss vss sg13_lv_nmos w=10u l=1u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u ; i_cp diode, five 10 uA fingers
XMB1 tail1 i_cp vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; loop 1 tail 10 uA
XMB2 tail2 i_cp vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; loop 2 tail 10 uA
XMB3 rtail i_cp vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; reference amplifier tail 10 uA
XMB4 gsnk1 i_cp vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; follower 1 bias 20 uA
XMB5 gsnk2 i_cp vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; follower 2 bias 20 uA
Cw_i_cp i_cp vss 5f ; bias wire, about 50 um

* current reference, two thirds of vdd across four filter resistor units
XRD1 vdd div1 vss rppd w=2u l=43u b=0 ; divider top, filter unit
XRD2 div1 div2 vss rppd w=2u l=43u b=0 ; divider top, filter unit
XRD3 div2 tap vss rppd w=2u l=43u b=0 ; divider top, filter unit
XRD4 tap div4 vss rppd w=2u l=43u b=0 ; divider bottom, filter unit
XRD5 div4 div5 vss rppd w=2u l=43u b=0 ; divider bottom, filter unit
XRD6 div5 div6 vss rppd w=2u l=43u b=0 ; divider bottom, filter unit
XRD7 div6 div7 vss rppd w=2u l=43u b=0 ; divider bottom, filter unit
XRD8 div7 div8 vss rppd w=2u l=43u b=0 ; divider bottom, filter unit
XRD9 div8 vss vss rppd w=2u l=43u b=0 ; divider bottom, filter unit
XCD tap vss cap_cmim w=26u l=26u ; tap filter 1 pF
XMR1 ramp rtop rtail vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; input pair, 0.8 V level
XMR2 pcp tap rtail vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; input pair, 0.8 V level
XMR3 ramp ramp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror load 5 uA
XMR4 pcp ramp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror load 5 uA
XMR5 rtop pcp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3 ad=5.76p as=5.76p pd=33.44u ps=33.44u ; source master, three of the sources' 8 um fingers
XRR1 rtop rr1 vss rppd w=2u l=43u b=0 ; reference resistor, filter unit
XRR2 rr1 rr2 vss rppd w=2u l=43u b=0 ; reference resistor, filter unit
XRR3 rr2 rr3 vss rppd w=2u l=43u b=0 ; reference resistor, filter unit
XRR4 rr3 vss vss rppd w=2u l=43u b=0 ; reference resistor, filter unit
XCP pcp vdd cap_cmim w=26u l=26u ; dominant pole, holds the source gates against drain kicks
Cw_tap tap vss 2f ; short local wire
Cw_rtop rtop vss 3f ; short local wire
Cw_ramp ramp vss 2f ; short local wire
Cw_rtail rtail vss 2f ; short local wire
Cw_pcp pcp vss 15f ; gate line to both sources and bleeds, about 150 um

* hold and steering logic
XLH1 holdb pump_hold hold vdd vss sg13g2_nor2_1 ; any hold input
XLH2 holdany holdb vdd vss sg13g2_inv_1

* one gate stage from each input to its steering line, because two kit stages eat the detector's reset pulse
XGU1 upeb up upn1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; up to the dummy, nand pull-down
XGU2 upn1 holdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; hold enable, static
XGU3 upeb up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; nand pull-up
XGU4 upeb holdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds the dummy side on in hold
XGU5 upp1 holdany vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; hold enable, static
XGU6 upe upb upp1 vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; up to the filter, nor pull-up
XGU7 upe upb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; nor pull-down
XGU8 upe holdany vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds the filter side off in hold
XGD1 dneb dn dnn1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; dn to the dummy, nand pull-down
XGD2 dnn1 holdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; hold enable, static
XGD3 dneb dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; nand pull-up
XGD4 dneb holdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds the dummy side on in hold
XGD5 dnp1 holdany vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; hold enable, static
XGD6 dne dnb dnp1 vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; dn to the filter, nor pull-up
XGD7 dne dnb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; nor pull-down
XGD8 dne holdany vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds the filter side off in hold
Cw_upn1 upn1 vss 1f ; inside the gate
Cw_upp1 upp1 vss 1f ; inside the gate
Cw_dnn1 dnn1 vss 1f ; inside the gate
Cw_dnp1 dnp1 vss 1f ; inside the gate
Cw_holdb holdb vss 3f ; short local wire
Cw_holdany holdany vss 3f ; short local wire
Cw_upe upe vss 6f ; steering gate line, about 60 um
Cw_upeb upeb vss 6f ; steering gate line, about 60 um
Cw_dne dne vss 6f ; steering gate line, about 60 um
Cw_dneb dneb vss 6f ; steering gate line, about 60 um

* steering pump with blocking diodes and sink-control loops, after A Design of GHz-Range GaAs
* MESFET Phase-Locked Loops, chapter 5

* path 1 (up): source 1 into vp, sink 1 from vn
XMS1 src1 pcp vdd vdd sg13_lv_pmos w=144u l=0.5u ng=18 ad=27.36p as=29.76p pd=150.8u ps=167.4u ; six times the master, 0.15 V headroom
XMU1 src1 upeb vp vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u ; steer to vp, about 50 mV at 214 uA
XMU2 src1 upe dum1 vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u ; steer to dummy 1
XMD1 vn vn mid1 vss sg13_lv_nmos w=120u l=0.13u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u ; blocks the filter in hold, 0.45 V at 214 uA with body effect
XMD2 dum1 dum1 mdum1 vss sg13_lv_nmos w=120u l=0.13u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u ; dummy twin of the diode
XMK1 mid1 upe snk1 vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; steer from vn, about 40 mV
XMK2 mdum1 upeb snk1 vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; steer from dummy 1
XMN1 snk1 gsnk1 vss vss sg13_lv_nmos w=80u l=0.5u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u ; sink, weak inversion for 0.15 V headroom
XMP1 dum1 pcp vdd vdd sg13_lv_pmos w=2.25u l=0.5u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u ; bleed 1/64 of the source sets the sink excess
Cw_src1 src1 vss 10f ; source to steering pair
Cw_dum1 dum1 vss 8f ; dummy node
Cw_mid1 mid1 vss 5f ; diode to steering
Cw_mdum1 mdum1 vss 5f ; diode to steering
Cw_snk1 snk1 vss 10f ; steering pair to sink

* sink-control loop 1: dummy 1 held at the filter's common mode
* The bleed can only leave dummy 1 through sink 1, so the loop sets the sink 1/64 above its source
* whatever the amplifier's offset. The loop runs open while its sink is on the filter.
XMF11 fa1 dum1 tail1 vss sg13_lv_nmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; input, dummy side
XMF12 fo1 vp tail1 vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; input, half on vp
XMF13 fo1 vn tail1 vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; input, half on vn
XMF14 fa1 fa1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror load 5 uA
XMF15 fo1 fa1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror load 5 uA
XMG1 vdd fo1 gsnk1 vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; level shift to the sink gate
XCF1 fo1 dum1 cap_cmim w=20u l=20u ; miller capacitor around follower and sink
Cw_fo1 fo1 vss 3f ; short local wire
Cw_gsnk1 gsnk1 vss 5f ; sink gate line
Cw_fa1 fa1 vss 2f ; short local wire
Cw_tail1 tail1 vss 2f ; short local wire

* path 2 (dn): source 2 into vn, sink 2 from vp
XMS2 src2 pcp vdd vdd sg13_lv_pmos w=144u l=0.5u ng=18 ad=27.36p as=29.76p pd=150.8u ps=167.4u ; six times the master, 0.15 V headroom
XMU3 src2 dneb vn vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u ; steer to vn, about 50 mV at 214 uA
XMU4 src2 dne dum2 vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u ; steer to dummy 2
XMD3 vp vp mid2 vss sg13_lv_nmos w=120u l=0.13u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u ; blocks the filter in hold, 0.45 V at 214 uA with body effect
XMD4 dum2 dum2 mdum2 vss sg13_lv_nmos w=120u l=0.13u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u ; dummy twin of the diode
XMK3 mid2 dne snk2 vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; steer from vp, about 40 mV
XMK4 mdum2 dneb snk2 vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; steer from dummy 2
XMN2 snk2 gsnk2 vss vss sg13_lv_nmos w=80u l=0.5u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u ; sink, weak inversion for 0.15 V headroom
XMP2 dum2 pcp vdd vdd sg13_lv_pmos w=2.25u l=0.5u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u ; bleed 1/64 of the source sets the sink excess
Cw_src2 src2 vss 10f ; source to steering pair
Cw_dum2 dum2 vss 8f ; dummy node
Cw_mid2 mid2 vss 5f ; diode to steering
Cw_mdum2 mdum2 vss 5f ; diode to steering
Cw_snk2 snk2 vss 10f ; steering pair to sink

* sink-control loop 2
XMF21 fa2 dum2 tail2 vss sg13_lv_nmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; input, dummy side
XMF22 fo2 vp tail2 vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; input, half on vp
XMF23 fo2 vn tail2 vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; input, half on vn
XMF24 fa2 fa2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror load 5 uA
XMF25 fo2 fa2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror load 5 uA
XMG2 vdd fo2 gsnk2 vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; level shift to the sink gate
XCF2 fo2 dum2 cap_cmim w=20u l=20u ; miller capacitor around follower and sink
Cw_fo2 fo2 vss 3f ; short local wire
Cw_gsnk2 gsnk2 vss 5f ; sink gate line
Cw_fa2 fa2 vss 2f ; short local wire
Cw_tail2 tail2 vss 2f ; short local wire

Cw_vp vp vss 15f ; output to the filter, about 150 um
Cw_vn vn vss 15f ; output to the filter, about 150 um

.ends chargepump
