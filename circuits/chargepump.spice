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
XMR5 rtop pcp vdd vdd sg13_lv_pmos w=192u l=2u ng=24 ad=36.5p as=38.9p pd=198.1u ps=214.5u ; source master, 24 of the sources' 8 um fingers
XRR1 rtop rr1 vss rppd w=2u l=43u b=0 ; reference resistor, filter unit
XRR2 rr1 rr2 vss rppd w=2u l=43u b=0 ; reference resistor, filter unit
XRR3 rr2 rr3 vss rppd w=2u l=43u b=0 ; reference resistor, filter unit
XRR4 rr3 vss vss rppd w=2u l=43u b=0 ; reference resistor, filter unit
XCP pcp vdd cap_cmim w=58u l=58u ; 5 pF dominant pole, holds the source gates against drain kicks
Cw_tap tap vss 2f ; short local wire
Cw_rtop rtop vss 3f ; short local wire
Cw_ramp ramp vss 2f ; short local wire
Cw_rtail rtail vss 2f ; short local wire
Cw_pcp pcp vss 5f ; master gate, short local wire
XRG1 pcp pcp1 vss rppd w=0.5u l=19u b=0 ; source 1 gate line, about 10 kohm, keeps path 2's kicks off it
XRG2 pcp pcp2 vss rppd w=0.5u l=19u b=0 ; source 2 gate line, about 10 kohm, keeps path 1's kicks off it
XCG1 pcp1 vdd cap_cmim w=36.6u l=36.6u ; 2 pF decoupling of source 1's gate line
XCG2 pcp2 vdd cap_cmim w=36.6u l=36.6u ; 2 pF decoupling of source 2's gate line
Cw_pcp1 pcp1 vss 15f ; gate line to source 1 and bleed 1, about 150 um
Cw_pcp2 pcp2 vss 15f ; gate line to source 2 and bleed 2, about 150 um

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
* MESFET Phase-Locked Loops, chapter 5. A keep-alive current holds each diode on between pulses, so
* its source node swings by about 0.15 V in a pulse and refills within the cycle instead of
* creeping up for ns from a floating node.

* path 1 (up): source 1 into vp, sink 1 from vn
XMS1 src1 pcp1 vdd vdd sg13_lv_pmos w=1152u l=2u ng=144 ad=218.9p as=221.3p pd=1196.2u ps=1212.6u ; six times the master, 0.15 V headroom, long so vp against vn moves it little
XMU1 src1 upeb vp vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u ; steer to vp, about 30 mV at 214 uA
XMU2 src1 upe dum1 vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u ; steer to dummy 1
XMD1 vn vn mid1 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.6u ps=75.1u ; blocks the filter in hold, about 0.5 V at 216 uA
XMD2 dum1 dum1 mdum1 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.6u ps=75.1u ; dummy twin of the diode
XMK1 mid1 upe snk1 vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; steer from vn
XMK2 mdum1 upeb snk1 vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; steer from dummy 1
XMN1 snk1 gsnk1 vss vss sg13_lv_nmos w=320u l=2u ng=64 ad=60.8p as=62.3p pd=343.7u ps=354.3u ; sink, weak inversion for 0.15 V headroom, long against drain-induced barrier lowering
XMP1 bl1 pcp1 vdd vdd sg13_lv_pmos w=9.6u l=2u ng=2 ad=1.82p as=3.26p pd=10.36u ps=20.56u ; bleed 1/120 of the source sets the sink excess, under the 5 ps excess budget at 450 ps
XMB11 bl1 upe dum1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bleed into dummy 1 with its path
XMB12 bl1 upeb vss vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bleed away while the path is on the filter
Cw_bl1 bl1 vss 1f ; inside the bleed
Cw_src1 src1 vss 10f ; source to steering pair
Cw_dum1 dum1 vss 8f ; dummy node
XCD1 dum1 vss cap_cmim w=28.6u l=28.6u ; 1.2 pF holds dummy 1 while its path is on the filter
Cw_mid1 mid1 vss 5f ; diode to steering
XMA1 mid1 i_cp vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; keep-alive 10 uA, a common-mode load the filter's loop takes
Cw_mdum1 mdum1 vss 5f ; diode to steering
Cw_snk1 snk1 vss 10f ; steering pair to sink

* sink-control loop 1: dummy 1 held at vp
* The bleed can only leave dummy 1 through sink 1, so the loop sets the sink 1/120 above its source
* whatever the amplifier's offset. Dummy 1 sits at vp, where source 1 drives the filter, so the
* source's drain sees the same voltage in both states. Held at vn instead, source 1 moved by 11.7 %
* between its states at 0.28 V apart, through its drain and the drain's kick into its gate. While the
* path is on the filter the bleed is steered to ground and dummy 1 carries no current, so the loop
* holds its sink where it was.
XMF11 fa1 dum1 tail1 vss sg13_lv_nmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; input, dummy side
XMF12 fo1 vp tail1 vss sg13_lv_nmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; input on vp, where source 1 drives the filter
XMF14 fa1 fa1 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; mirror load 5 uA, wide so the input pair stays saturated with vp at 0.95 V
XMF15 fo1 fa1 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; mirror load 5 uA, wide so the input pair stays saturated with vp at 0.95 V
XMG1 vdd fo1 gsnk1 vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; level shift to the sink gate
XCF1 fo1 dum1 cap_cmim w=20u l=20u ; miller capacitor around follower and sink
Cw_fo1 fo1 vss 3f ; short local wire
Cw_gsnk1 gsnk1 vss 5f ; sink gate line
Cw_fa1 fa1 vss 2f ; short local wire
Cw_tail1 tail1 vss 2f ; short local wire

* path 2 (dn): source 2 into vn, sink 2 from vp
XMS2 src2 pcp2 vdd vdd sg13_lv_pmos w=1152u l=2u ng=144 ad=218.9p as=221.3p pd=1196.2u ps=1212.6u ; six times the master, 0.15 V headroom, long so vp against vn moves it little
XMU3 src2 dneb vn vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u ; steer to vn, about 30 mV at 214 uA
XMU4 src2 dne dum2 vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u ; steer to dummy 2
XMD3 vp vp mid2 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.6u ps=75.1u ; blocks the filter in hold, about 0.5 V at 216 uA
XMD4 dum2 dum2 mdum2 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.6u ps=75.1u ; dummy twin of the diode
XMK3 mid2 dne snk2 vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; steer from vp
XMK4 mdum2 dneb snk2 vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; steer from dummy 2
XMN2 snk2 gsnk2 vss vss sg13_lv_nmos w=320u l=2u ng=64 ad=60.8p as=62.3p pd=343.7u ps=354.3u ; sink, weak inversion for 0.15 V headroom, long against drain-induced barrier lowering
XMP2 bl2 pcp2 vdd vdd sg13_lv_pmos w=9.6u l=2u ng=2 ad=1.82p as=3.26p pd=10.36u ps=20.56u ; bleed 1/120 of the source sets the sink excess, under the 5 ps excess budget at 450 ps
XMB21 bl2 dne dum2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bleed into dummy 2 with its path
XMB22 bl2 dneb vss vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bleed away while the path is on the filter
Cw_bl2 bl2 vss 1f ; inside the bleed
Cw_src2 src2 vss 10f ; source to steering pair
Cw_dum2 dum2 vss 8f ; dummy node
XCD2 dum2 vss cap_cmim w=28.6u l=28.6u ; 1.2 pF holds dummy 2 while its path is on the filter
Cw_mid2 mid2 vss 5f ; diode to steering
XMA2 mid2 i_cp vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; keep-alive 10 uA, a common-mode load the filter's loop takes
Cw_mdum2 mdum2 vss 5f ; diode to steering
Cw_snk2 snk2 vss 10f ; steering pair to sink

* sink-control loop 2: dummy 2 held at vn
XMF21 fa2 dum2 tail2 vss sg13_lv_nmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; input, dummy side
XMF22 fo2 vn tail2 vss sg13_lv_nmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; input on vn, where source 2 drives the filter
XMF24 fa2 fa2 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; mirror load 5 uA, wide so the input pair stays saturated with vn at 0.95 V
XMF25 fo2 fa2 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; mirror load 5 uA, wide so the input pair stays saturated with vn at 0.95 V
XMG2 vdd fo2 gsnk2 vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; level shift to the sink gate
XCF2 fo2 dum2 cap_cmim w=20u l=20u ; miller capacitor around follower and sink
Cw_fo2 fo2 vss 3f ; short local wire
Cw_gsnk2 gsnk2 vss 5f ; sink gate line
Cw_fa2 fa2 vss 2f ; short local wire
Cw_tail2 tail2 vss 2f ; short local wire

Cw_vp vp vss 15f ; output to the filter, about 150 um
Cw_vn vn vss 15f ; output to the filter, about 150 um

.ends chargepump
