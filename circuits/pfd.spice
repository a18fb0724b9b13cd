.subckt pfd ref_in div ref up upb dn dnb ref_missing pump_hold vdd vss

* reference receiver
Xrx1 ref_a ref_in vdd vss sg13g2_inv_2 ; squares the incoming edge and drives two branches
Xrx2 ref_clk ref_a vdd vss sg13g2_inv_1 ; same drive as the last divider inverter on div
Xrx3 ref ref_a vdd vss sg13g2_inv_2 ; runs to the sampler over a long wire
Cw_ref_a ref_a vss 1f ; about 10 um of metal2
Cw_ref_clk ref_clk vss 1f ; about 10 um of metal2
Cw_ref ref vss 15f ; about 150 um of metal2 to the sampler

* phase flops
Xfr qr qrn ref_clk vdd rstb vdd vss sg13g2_dfrbp_1 ; kit reset flop, same cell on both sides
Xfd qd qdn div vdd rstb vdd vss sg13g2_dfrbp_1 ; kit reset flop, same cell on both sides
Cw_qr qr vss 1f ; about 10 um of metal2
Cw_qd qd vss 1f ; about 10 um of metal2
Cw_qrn qrn vss 1f ; about 10 um of metal2
Cw_qdn qdn vss 1f ; about 10 um of metal2

* reset path
* The flops are reset from the cut latch, so the outputs are always ended by the
* cut, never by the flops' own 260 ps reset, and the cut holds until both clear.
Xrd2 rstb gate_n vdd vss sg13g2_buf_2 ; drives both reset pins, off the cut's own node
Cw_rstb rstb vss 2f ; about 20 um of metal2 to both flops

* output cut
* The outputs are cut a fixed time after both flops are set, which sets the
* overlap of up and dn at the pump. Most of it is an rppd charging a pmos gate,
* so the window spreads over the corners less than a chain of gates would. The
* set is taken from buffered q so that its delay hardly depends on which flop
* came first, which keeps the gain close to one through zero.
Xbu1 qr_n1 qr vdd vss sg13g2_inv_1 ; sharpens the slow flop edge
Xbu2 qr_b qr_n1 vdd vss sg13g2_inv_2 ; sharpens the slow flop edge
Xbd1 qd_n1 qd vdd vss sg13g2_inv_1 ; sharpens the slow flop edge
Xbd2 qd_b qd_n1 vdd vss sg13g2_inv_2 ; sharpens the slow flop edge
Xkb both_n qr_b qd_b vdd vss sg13g2_nand2_2 ; both flops set, strong so the arrival order hardly matters
Xkd1 both both_n vdd vss sg13g2_inv_2 ; drives the delay resistor, strong so the resistor sets the delay
XRK both dly vss rppd w=0.5u l=8u b=0 ; overlap delay, about 4.2 kohm
XMKc vdd dly vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; overlap delay, about 30 fF of gate in inversion
XMKr dly both_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; empties the delay once both flops clear
Xkd2 dly_n dly vdd vss sg13g2_inv_2 ; squares the delayed edge
Xka any_q qrn qdn vdd vss sg13g2_nand2_1 ; either flop still set
Xk1 cut dly_n hold_n vdd vss sg13g2_nand2_2 ; cut latch
Xk2 hold_n any_q cut vdd vss sg13g2_nand2_1 ; cut latch, holds until both flops clear
Xkg gate_n cut vdd vss sg13g2_inv_4 ; drives both output gates
Xgu up_int_n qr_b gate_n vdd vss sg13g2_nand2_2 ; up source, drives the split
Xgd dn_int_n qd_b gate_n vdd vss sg13g2_nand2_2 ; dn source, drives the split
Cw_qr_b qr_b vss 1f ; about 10 um of metal2
Cw_qd_b qd_b vss 1f ; about 10 um of metal2
Cw_both both vss 0.5f ; about 5 um of metal1
Cw_dly dly vss 1f ; about 10 um of metal1
Cw_dly_n dly_n vss 0.5f ; about 5 um of metal1
Cw_cut cut vss 0.5f ; about 5 um of metal1
Cw_gate_n gate_n vss 1f ; about 10 um of metal2 to both gates

* up outputs
* The complement passes an always-on pass gate in place of the first inverter,
* so both outputs see three stages. The pass gate is sized for equal edges.
XMu1n up_t1 up_int_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; first true stage, p/n 2
XMu1p up_t1 up_int_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; first true stage, p/n 2
XMugn up_c1 vdd up_int_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pass gate, sized for equal edges on up and upb
XMugp up_c1 vss up_int_n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pass gate, sized for equal edges on up and upb
XMu2n up_t2 up_t1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; second stage, fanout about 3, p/n 2
XMu2p up_t2 up_t1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; second stage, fanout about 3, p/n 2
XMu3n up_c2 up_c1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; second stage, fanout about 3, p/n 2
XMu3p up_c2 up_c1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; second stage, fanout about 3, p/n 2
XMu4n up up_t2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; drives about 16 fF of pump gates and wire, strong fall ends the pulse early
XMu4p up up_t2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; drives about 16 fF of pump gates and wire
XMu5n upb up_c2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u ; same as the true driver
XMu5p upb up_c2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; strong rise ends the complement's pulse early
Xupx up_twin upb vdd vss sg13g2_inv_1 ; matches the sampler input on up
Cw_up up vss 3f ; about 30 um of metal2 to the pump
Cw_upb upb vss 3f ; about 30 um of metal2 to the pump

* dn outputs
XMd1n dn_t1 dn_int_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; first true stage, p/n 2
XMd1p dn_t1 dn_int_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; first true stage, p/n 2
XMdgn dn_c1 vdd dn_int_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pass gate, sized for equal edges on up and upb
XMdgp dn_c1 vss dn_int_n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pass gate, sized for equal edges on up and upb
XMd2n dn_t2 dn_t1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; second stage, fanout about 3, p/n 2
XMd2p dn_t2 dn_t1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; second stage, fanout about 3, p/n 2
XMd3n dn_c2 dn_c1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; second stage, fanout about 3, p/n 2
XMd3p dn_c2 dn_c1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; second stage, fanout about 3, p/n 2
XMd4n dn dn_t2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; drives about 16 fF of pump gates and wire, strong fall ends the pulse early
XMd4p dn dn_t2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; drives about 16 fF of pump gates and wire
XMd5n dnb dn_c2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u ; same as the true driver
XMd5p dnb dn_c2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; strong rise ends the complement's pulse early
Xdnx dn_twin dnb vdd vss sg13g2_inv_1 ; matches the sampler input on dn
Cw_dn dn vss 3f ; about 30 um of metal2 to the pump
Cw_dnb dnb vss 3f ; about 30 um of metal2 to the pump

* missing reference counter
* Gray count 00, 01, 11, 10 on div, held at 10, cleared while the reference
* flop is set. The flag takes the fast q_n of bit 1 and the slower q of bit 0,
* so a clear from 11 cannot glitch it.
Xcl clear_b qrn vdd vss sg13g2_buf_1 ; keeps the counter reset pins off the flop
Xck1 div_n div vdd vss sg13g2_inv_1 ; keeps the counter clocks off div
Xck2 div_c div_n vdd vss sg13g2_inv_1 ; counter clock
Xc0 c0 c0n div_c c1n clear_b vdd vss sg13g2_dfrbp_1 ; count bit 0
Xc1 c1 c1n div_c c1_next clear_b vdd vss sg13g2_dfrbp_1 ; count bit 1
Xcn c1_next c0n c1n vdd vss sg13g2_nand2_1 ; bit 1 sets once bit 0 or bit 1 is set
Xfl flag c1n c0 vdd vss sg13g2_nor2_1 ; third edge decode
Xfo pump_hold flag vdd vss sg13g2_buf_2 ; drives the pump hold gates at once
Cw_clear_b clear_b vss 2f ; about 20 um of metal2
Cw_div_c div_c vss 2f ; about 20 um of metal2
Cw_pump_hold pump_hold vss 6f ; about 60 um of metal2 to the pump

* logic copy
* Retimed on the falling edge of div, half a reference period from the logic's
* edge, so the logic never sees it change near its clock.
Xrt ref_missing ref_missing_n div_n flag vdd vdd vss sg13g2_dfrbp_1 ; same flop as the counter
Cw_ref_missing ref_missing vss 6f ; about 60 um of metal2 to the logic

.ends pfd
