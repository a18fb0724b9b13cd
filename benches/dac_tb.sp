dac testbench: carry steps, mid-scale settling and output pole with the bias block's references
.include header.spice
.include ../../circuits/bias.spice
.include ../../circuits/dac.spice

vsupply_bias vdd_bias 0 {vdd}
vsupply_dac vdd_dac 0 {vdd}
vsupply_logic vdd_logic 0 {vdd}
vground vss 0 0

xbias bias_ok i_osc i_div i_buf i_cp i_amp vcm vref_lo_bias vref_hi_bias vdd_bias vss bias
vroute_lo vref_lo_bias vref_lo 0
vroute_hi vref_hi_bias vref_hi 0
xdac d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref_lo vref_hi vdac vdd_dac vss dac

* receiving diodes on the bias current pins
xi_osc i_osc i_osc vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xi_div i_div i_div vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xi_buf i_buf i_buf vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xi_cp i_cp i_cp vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xi_amp i_amp i_amp vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xcm_gate vss vcm vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsync sync_q sync_qn vss bias_ok vss vdd_logic vss sg13g2_dfrbp_1

* varactor pair b as the vdac load, gates on the tank's centre voltage (estimate)
xvar1 vdac vdd_logic vdac vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u rfmode=1
xvar2 vdac vdd_logic vdac vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u rfmode=1

* code sequence, 300 ns a code: 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255 256 511 512 131 132 1022 1023 0 512
* each source drives a kit inverter, so the source carries the inverted bit
vbit9 bitsrc9 0 pwl(0 {vdd} 300n {vdd} 300.1n {vdd} 600n {vdd} 600.1n {vdd} 900n {vdd} 900.1n {vdd} 1200n {vdd} 1200.1n {vdd} 1500n {vdd} 1500.1n {vdd} 1800n {vdd} 1800.1n {vdd} 2100n {vdd} 2100.1n {vdd} 2400n {vdd} 2400.1n {vdd} 2700n {vdd} 2700.1n {vdd} 3000n {vdd} 3000.1n {vdd} 3300n {vdd} 3300.1n {vdd} 3600n {vdd} 3600.1n {vdd} 3900n {vdd} 3900.1n {vdd} 4200n {vdd} 4200.1n {vdd} 4500n {vdd} 4500.1n {vdd} 4800n {vdd} 4800.1n {vdd} 5100n {vdd} 5100.1n {vdd} 5400n {vdd} 5400.1n 0 5700n 0 5700.1n {vdd} 6000n {vdd} 6000.1n {vdd} 6300n {vdd} 6300.1n 0 6600n 0 6600.1n 0 6900n 0 6900.1n {vdd} 7200n {vdd} 7200.1n 0 7500n 0)
xdrv9 d9 bitsrc9 vdd_logic vss sg13g2_inv_1
vbit8 bitsrc8 0 pwl(0 {vdd} 300n {vdd} 300.1n {vdd} 600n {vdd} 600.1n {vdd} 900n {vdd} 900.1n {vdd} 1200n {vdd} 1200.1n {vdd} 1500n {vdd} 1500.1n {vdd} 1800n {vdd} 1800.1n {vdd} 2100n {vdd} 2100.1n {vdd} 2400n {vdd} 2400.1n {vdd} 2700n {vdd} 2700.1n {vdd} 3000n {vdd} 3000.1n {vdd} 3300n {vdd} 3300.1n {vdd} 3600n {vdd} 3600.1n {vdd} 3900n {vdd} 3900.1n {vdd} 4200n {vdd} 4200.1n {vdd} 4500n {vdd} 4500.1n {vdd} 4800n {vdd} 4800.1n 0 5100n 0 5100.1n 0 5400n 0 5400.1n {vdd} 5700n {vdd} 5700.1n {vdd} 6000n {vdd} 6000.1n {vdd} 6300n {vdd} 6300.1n 0 6600n 0 6600.1n 0 6900n 0 6900.1n {vdd} 7200n {vdd} 7200.1n {vdd} 7500n {vdd})
xdrv8 d8 bitsrc8 vdd_logic vss sg13g2_inv_1
vbit7 bitsrc7 0 pwl(0 {vdd} 300n {vdd} 300.1n {vdd} 600n {vdd} 600.1n {vdd} 900n {vdd} 900.1n {vdd} 1200n {vdd} 1200.1n {vdd} 1500n {vdd} 1500.1n {vdd} 1800n {vdd} 1800.1n {vdd} 2100n {vdd} 2100.1n {vdd} 2400n {vdd} 2400.1n {vdd} 2700n {vdd} 2700.1n {vdd} 3000n {vdd} 3000.1n {vdd} 3300n {vdd} 3300.1n {vdd} 3600n {vdd} 3600.1n {vdd} 3900n {vdd} 3900.1n {vdd} 4200n {vdd} 4200.1n 0 4500n 0 4500.1n 0 4800n 0 4800.1n {vdd} 5100n {vdd} 5100.1n 0 5400n 0 5400.1n {vdd} 5700n {vdd} 5700.1n 0 6000n 0 6000.1n 0 6300n 0 6300.1n 0 6600n 0 6600.1n 0 6900n 0 6900.1n {vdd} 7200n {vdd} 7200.1n {vdd} 7500n {vdd})
xdrv7 d7 bitsrc7 vdd_logic vss sg13g2_inv_1
vbit6 bitsrc6 0 pwl(0 {vdd} 300n {vdd} 300.1n {vdd} 600n {vdd} 600.1n {vdd} 900n {vdd} 900.1n {vdd} 1200n {vdd} 1200.1n {vdd} 1500n {vdd} 1500.1n {vdd} 1800n {vdd} 1800.1n {vdd} 2100n {vdd} 2100.1n {vdd} 2400n {vdd} 2400.1n {vdd} 2700n {vdd} 2700.1n {vdd} 3000n {vdd} 3000.1n {vdd} 3300n {vdd} 3300.1n {vdd} 3600n {vdd} 3600.1n 0 3900n 0 3900.1n 0 4200n 0 4200.1n {vdd} 4500n {vdd} 4500.1n 0 4800n 0 4800.1n {vdd} 5100n {vdd} 5100.1n 0 5400n 0 5400.1n {vdd} 5700n {vdd} 5700.1n {vdd} 6000n {vdd} 6000.1n {vdd} 6300n {vdd} 6300.1n 0 6600n 0 6600.1n 0 6900n 0 6900.1n {vdd} 7200n {vdd} 7200.1n {vdd} 7500n {vdd})
xdrv6 d6 bitsrc6 vdd_logic vss sg13g2_inv_1
vbit5 bitsrc5 0 pwl(0 {vdd} 300n {vdd} 300.1n {vdd} 600n {vdd} 600.1n {vdd} 900n {vdd} 900.1n {vdd} 1200n {vdd} 1200.1n {vdd} 1500n {vdd} 1500.1n {vdd} 1800n {vdd} 1800.1n {vdd} 2100n {vdd} 2100.1n {vdd} 2400n {vdd} 2400.1n {vdd} 2700n {vdd} 2700.1n {vdd} 3000n {vdd} 3000.1n 0 3300n 0 3300.1n 0 3600n 0 3600.1n {vdd} 3900n {vdd} 3900.1n 0 4200n 0 4200.1n {vdd} 4500n {vdd} 4500.1n 0 4800n 0 4800.1n {vdd} 5100n {vdd} 5100.1n 0 5400n 0 5400.1n {vdd} 5700n {vdd} 5700.1n {vdd} 6000n {vdd} 6000.1n {vdd} 6300n {vdd} 6300.1n 0 6600n 0 6600.1n 0 6900n 0 6900.1n {vdd} 7200n {vdd} 7200.1n {vdd} 7500n {vdd})
xdrv5 d5 bitsrc5 vdd_logic vss sg13g2_inv_1
vbit4 bitsrc4 0 pwl(0 {vdd} 300n {vdd} 300.1n {vdd} 600n {vdd} 600.1n {vdd} 900n {vdd} 900.1n {vdd} 1200n {vdd} 1200.1n {vdd} 1500n {vdd} 1500.1n {vdd} 1800n {vdd} 1800.1n {vdd} 2100n {vdd} 2100.1n {vdd} 2400n {vdd} 2400.1n 0 2700n 0 2700.1n 0 3000n 0 3000.1n {vdd} 3300n {vdd} 3300.1n 0 3600n 0 3600.1n {vdd} 3900n {vdd} 3900.1n 0 4200n 0 4200.1n {vdd} 4500n {vdd} 4500.1n 0 4800n 0 4800.1n {vdd} 5100n {vdd} 5100.1n 0 5400n 0 5400.1n {vdd} 5700n {vdd} 5700.1n {vdd} 6000n {vdd} 6000.1n {vdd} 6300n {vdd} 6300.1n 0 6600n 0 6600.1n 0 6900n 0 6900.1n {vdd} 7200n {vdd} 7200.1n {vdd} 7500n {vdd})
xdrv4 d4 bitsrc4 vdd_logic vss sg13g2_inv_1
vbit3 bitsrc3 0 pwl(0 {vdd} 300n {vdd} 300.1n {vdd} 600n {vdd} 600.1n {vdd} 900n {vdd} 900.1n {vdd} 1200n {vdd} 1200.1n {vdd} 1500n {vdd} 1500.1n {vdd} 1800n {vdd} 1800.1n 0 2100n 0 2100.1n 0 2400n 0 2400.1n {vdd} 2700n {vdd} 2700.1n 0 3000n 0 3000.1n {vdd} 3300n {vdd} 3300.1n 0 3600n 0 3600.1n {vdd} 3900n {vdd} 3900.1n 0 4200n 0 4200.1n {vdd} 4500n {vdd} 4500.1n 0 4800n 0 4800.1n {vdd} 5100n {vdd} 5100.1n 0 5400n 0 5400.1n {vdd} 5700n {vdd} 5700.1n {vdd} 6000n {vdd} 6000.1n {vdd} 6300n {vdd} 6300.1n 0 6600n 0 6600.1n 0 6900n 0 6900.1n {vdd} 7200n {vdd} 7200.1n {vdd} 7500n {vdd})
xdrv3 d3 bitsrc3 vdd_logic vss sg13g2_inv_1
vbit2 bitsrc2 0 pwl(0 {vdd} 300n {vdd} 300.1n {vdd} 600n {vdd} 600.1n {vdd} 900n {vdd} 900.1n {vdd} 1200n {vdd} 1200.1n 0 1500n 0 1500.1n 0 1800n 0 1800.1n {vdd} 2100n {vdd} 2100.1n 0 2400n 0 2400.1n {vdd} 2700n {vdd} 2700.1n 0 3000n 0 3000.1n {vdd} 3300n {vdd} 3300.1n 0 3600n 0 3600.1n {vdd} 3900n {vdd} 3900.1n 0 4200n 0 4200.1n {vdd} 4500n {vdd} 4500.1n 0 4800n 0 4800.1n {vdd} 5100n {vdd} 5100.1n 0 5400n 0 5400.1n {vdd} 5700n {vdd} 5700.1n {vdd} 6000n {vdd} 6000.1n 0 6300n 0 6300.1n 0 6600n 0 6600.1n 0 6900n 0 6900.1n {vdd} 7200n {vdd} 7200.1n {vdd} 7500n {vdd})
xdrv2 d2 bitsrc2 vdd_logic vss sg13g2_inv_1
vbit1 bitsrc1 0 pwl(0 {vdd} 300n {vdd} 300.1n {vdd} 600n {vdd} 600.1n 0 900n 0 900.1n 0 1200n 0 1200.1n {vdd} 1500n {vdd} 1500.1n 0 1800n 0 1800.1n {vdd} 2100n {vdd} 2100.1n 0 2400n 0 2400.1n {vdd} 2700n {vdd} 2700.1n 0 3000n 0 3000.1n {vdd} 3300n {vdd} 3300.1n 0 3600n 0 3600.1n {vdd} 3900n {vdd} 3900.1n 0 4200n 0 4200.1n {vdd} 4500n {vdd} 4500.1n 0 4800n 0 4800.1n {vdd} 5100n {vdd} 5100.1n 0 5400n 0 5400.1n {vdd} 5700n {vdd} 5700.1n 0 6000n 0 6000.1n {vdd} 6300n {vdd} 6300.1n 0 6600n 0 6600.1n 0 6900n 0 6900.1n {vdd} 7200n {vdd} 7200.1n {vdd} 7500n {vdd})
xdrv1 d1 bitsrc1 vdd_logic vss sg13g2_inv_1
vbit0 bitsrc0 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 600n 0 600.1n {vdd} 900n {vdd} 900.1n 0 1200n 0 1200.1n {vdd} 1500n {vdd} 1500.1n 0 1800n 0 1800.1n {vdd} 2100n {vdd} 2100.1n 0 2400n 0 2400.1n {vdd} 2700n {vdd} 2700.1n 0 3000n 0 3000.1n {vdd} 3300n {vdd} 3300.1n 0 3600n 0 3600.1n {vdd} 3900n {vdd} 3900.1n 0 4200n 0 4200.1n {vdd} 4500n {vdd} 4500.1n 0 4800n 0 4800.1n {vdd} 5100n {vdd} 5100.1n 0 5400n 0 5400.1n {vdd} 5700n {vdd} 5700.1n 0 6000n 0 6000.1n {vdd} 6300n {vdd} 6300.1n {vdd} 6600n {vdd} 6600.1n 0 6900n 0 6900.1n {vdd} 7200n {vdd} 7200.1n {vdd} 7500n {vdd})
xdrv0 d0 bitsrc0 vdd_logic vss sg13g2_inv_1

.control
tran 0.2n 7500n
let lsb_index = 0
meas tran v0 avg v(vdac) from=280n to=295n
meas tran v1 avg v(vdac) from=580n to=595n
meas tran v2 avg v(vdac) from=880n to=895n
meas tran v3 avg v(vdac) from=1180n to=1195n
meas tran v4 avg v(vdac) from=1480n to=1495n
meas tran v5 avg v(vdac) from=1780n to=1795n
meas tran v6 avg v(vdac) from=2080n to=2095n
meas tran v7 avg v(vdac) from=2380n to=2395n
meas tran v8 avg v(vdac) from=2680n to=2695n
meas tran v9 avg v(vdac) from=2980n to=2995n
meas tran v10 avg v(vdac) from=3280n to=3295n
meas tran v11 avg v(vdac) from=3580n to=3595n
meas tran v12 avg v(vdac) from=3880n to=3895n
meas tran v13 avg v(vdac) from=4180n to=4195n
meas tran v14 avg v(vdac) from=4480n to=4495n
meas tran v15 avg v(vdac) from=4780n to=4795n
meas tran v16 avg v(vdac) from=5080n to=5095n
meas tran v17 avg v(vdac) from=5380n to=5395n
meas tran v18 avg v(vdac) from=5680n to=5695n
meas tran v19 avg v(vdac) from=5980n to=5995n
meas tran v20 avg v(vdac) from=6280n to=6295n
meas tran v21 avg v(vdac) from=6580n to=6595n
meas tran v22 avg v(vdac) from=6880n to=6895n
let lsb = (v22 - v0) / 1023
let steps = vector(12)
let steps[0] = (v1 - v0) / lsb
let steps[1] = (v2 - v1) / lsb
let steps[2] = (v4 - v3) / lsb
let steps[3] = (v6 - v5) / lsb
let steps[4] = (v8 - v7) / lsb
let steps[5] = (v10 - v9) / lsb
let steps[6] = (v12 - v11) / lsb
let steps[7] = (v14 - v13) / lsb
let steps[8] = (v16 - v15) / lsb
let steps[9] = (v18 - v17) / lsb
let steps[10] = (v20 - v19) / lsb
let steps[11] = (v22 - v21) / lsb
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let lsb_mv = lsb * 1000
let step_min_mv = step_min * lsb_mv
let step_max_mv = step_max * lsb_mv
let step_0_1 = steps[0]
let step_1_2 = steps[1]
let step_3_4 = steps[2]
let step_7_8 = steps[3]
let step_15_16 = steps[4]
let step_31_32 = steps[5]
let step_63_64 = steps[6]
let step_127_128 = steps[7]
let step_255_256 = steps[8]
let step_511_512 = steps[9]
let step_131_132 = steps[10]
let step_1022_1023 = steps[11]
print step_0_1 step_1_2 step_3_4 step_7_8 step_15_16 step_31_32 step_63_64 step_127_128 step_255_256 step_511_512 step_131_132 step_1022_1023
print lsb_mv step_min step_max step_min_mv step_max_mv
meas tran v_final avg v(vdac) from=7480n to=7495n
meas tran v_start avg v(vdac) from=7180n to=7195n
let settle_band = v_final - 0.5 * lsb
let tau_level = v_start + 0.632 * (v_final - v_start)
meas tran t_cross when v(vdac)=$&settle_band cross=last from=7200n
meas tran t_tau when v(vdac)=$&tau_level cross=1 from=7200n
meas tran v_peak max v(vdac) from=7200n to=7500n
let t_settle_ns = (t_cross - 7200e-9) * 1e9
let tau_ns = (t_tau - 7200e-9) * 1e9
let pole_step_mhz = 1e3 / (2 * pi * tau_ns)
let overshoot_lsb = (v_peak - v_final) / lsb
print t_settle_ns tau_ns pole_step_mhz overshoot_lsb
meas tran idac_0 avg i(vsupply_dac) from=250n to=295n
meas tran idac_512 avg i(vsupply_dac) from=5650n to=5695n
meas tran idac_1023 avg i(vsupply_dac) from=6850n to=6895n
meas tran ibias avg i(vsupply_bias) from=250n to=295n
meas tran vlo_bias avg v(vref_lo) from=250n to=295n
meas tran vhi_bias avg v(vref_hi) from=250n to=295n
meas tran vlo_buffered avg v(xdac.ref_lo) from=250n to=295n
meas tran vhi_buffered avg v(xdac.ref_hi) from=250n to=295n
meas tran v_supply avg v(vdd_dac) from=250n to=295n
let pdac_uw_0 = -idac_0 * v_supply * 1e6
let pdac_uw_512 = -idac_512 * v_supply * 1e6
let pdac_uw_1023 = -idac_1023 * v_supply * 1e6
let pbias_uw = -ibias * v_supply * 1e6
print pdac_uw_0 pdac_uw_512 pdac_uw_1023 pbias_uw
.endc
.end
