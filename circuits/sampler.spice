.subckt sampler up dn ref div clk_logic bb_even bb_odd ref_tick vdd vss

* input buffers
Xiu1 up_n up vdd vss sg13g2_inv_1 ; one small gate on each pfd output
Xiu2 up_b up_n vdd vss sg13g2_inv_2 ; drives the request latch and idle gate
Xid1 dn_n dn vdd vss sg13g2_inv_1 ; one small gate on each pfd output
Xid2 dn_b dn_n vdd vss sg13g2_inv_2 ; drives the request latch and idle gate
Cw_up_b up_b vss 1f ; about 10 um of metal2
Cw_dn_b dn_b vss 1f ; about 10 um of metal2

* request stretch
* The pfd overlap is too short for the arbiter to settle at small leads, so
* each request is held until div falls, about 3 ns. A grant that comes after
* the clear sets nothing and the latch keeps the last decision: a clear 100 ps
* after both inputs fell left a dead band of about 6 ps at tt and 11 ps at
* slow. The latch keeps its decision through the clear, so the pairing flops
* on the same edge take it. Both requests drop on the same clear edge.
* The later pfd output is a pulse of about 60 ps at fast, which the request
* latch does not hold at a 30 ps lead, so the decision does not wait for the
* later request.
Xin idle up_b dn_b vdd vss sg13g2_nor2_1 ; both inputs low
Xcl clear_n idle div_n vdd vss sg13g2_nand2_1 ; clear while both inputs are low and div is low, drives both request latches
Xru req_up req_up clear_n up_b vdd vss sg13g2_a21o_1 ; set by up, held until the clear
Xrd req_dn req_dn clear_n dn_b vdd vss sg13g2_a21o_1 ; set by dn, held until the clear
Cw_clear_n clear_n vss 1f ; about 10 um of metal2
Cw_req_up req_up vss 1f ; about 10 um of metal2
Cw_req_dn req_dn vss 1f ; about 10 um of metal2

* mutual exclusion on the rising edges
Xmu grant_up_n req_up grant_dn_n vdd vss sg13g2_nand2_1 ; request on pin a on both sides
Xmd grant_dn_n req_dn grant_up_n vdd vss sg13g2_nand2_1 ; request on pin a on both sides
Xgu grant_up grant_up_n vdd vss sg13g2_inv_1 ; grant, also filters the metastable level
Xgd grant_dn grant_dn_n vdd vss sg13g2_inv_1 ; grant, also filters the metastable level
Cw_grant_up grant_up vss 0.5f ; about 5 um of metal1
Cw_grant_dn grant_dn vss 0.5f ; about 5 um of metal1

* decision latch
* A grant is taken only while the clear is off. The element would hand its
* grant to the late request if the early one dropped first; the clear closes
* the gate two gate delays before either request drops.
Xls set_n grant_up req_up clear_n vdd vss sg13g2_nand3_1 ; up grant while its request is held
Xlr reset_n grant_dn req_dn clear_n vdd vss sg13g2_nand3_1 ; dn grant while its request is held
Xl1 decision set_n decision_n vdd vss sg13g2_nand2_1 ; holds the decision for the pairing flops
Xl2 decision_n reset_n decision vdd vss sg13g2_nand2_1 ; holds the decision for the pairing flops
Cw_decision decision vss 2f ; about 20 um of metal2 to both muxes

* pairing flops on the falling edge of div
Xdn div_n div vdd vss sg13g2_inv_1 ; one small gate on div, drives the pairing flops and the clear
Xme even_d decision bb_even clk_logic vdd vss sg13g2_mux2_1 ; loads when clk_logic is low
Xmo odd_d bb_odd decision clk_logic vdd vss sg13g2_mux2_1 ; loads when clk_logic is high
Xfe bb_even bb_even_n div_n even_d vdd vdd vss sg13g2_dfrbp_1 ; even decision
Xfo bb_odd bb_odd_n div_n odd_d vdd vdd vss sg13g2_dfrbp_1 ; odd decision
Cw_div_n div_n vss 2f ; about 20 um of metal2 to both flops
Cw_bb_even bb_even vss 10f ; about 100 um of metal2 to the logic
Cw_bb_odd bb_odd vss 10f ; about 100 um of metal2 to the logic

* reference divided by 16
Xt0 tick0 tick0_n ref tick0_n vdd vdd vss sg13g2_dfrbp_1 ; toggle stage 1
Xt1 tick1 tick1_n tick0 tick1_n vdd vdd vss sg13g2_dfrbp_1 ; toggle stage 2
Xt2 tick2 tick2_n tick1 tick2_n vdd vdd vss sg13g2_dfrbp_1 ; toggle stage 3
Xt3 ref_tick tick3_n tick2 tick3_n vdd vdd vss sg13g2_dfrbp_1 ; toggle stage 4
Cw_ref_tick ref_tick vss 10f ; about 100 um of metal2 to the logic

.ends sampler
