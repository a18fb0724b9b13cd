.subckt oscillator osc_p osc_n band4 band3 band2 band1 band0 vp vn vdac i_osc vdd vss

* bank unit cell, repeated 1, 2, 4, 8 and 16 times per bit
.subckt oscillator_unit osc_p osc_n on bias vss
XCp osc_p plate_p cap_cmim w=4u l=4u ; 24.6 fF, one band step per unit
XCn osc_n plate_n cap_cmim w=4u l=4u ; 24.6 fF, one band step per unit
XS plate_p on plate_n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; about 170 ohm, unit q near 20
XRp plate_p bias vss rppd w=0.5u l=98u b=0 ; 50k, light load on the tank when off
XRn plate_n bias vss rppd w=0.5u l=98u b=0 ; 50k, light load on the tank when off
Cw_plate_p plate_p vss 1f ; 10 um local
Cw_plate_n plate_n vss 1f ; 10 um local
.ends oscillator_unit

* coil, pi model: 1.0 nH differential, q of 10 at 5 GHz, centre tap to vdd
Lcoil_p osc_p tap_p 0.5n
Rcoil_p tap_p vdd 1.571
Lcoil_n osc_n tap_n 0.5n
Rcoil_n tap_n vdd 1.571
Ccoil_p osc_p vss 30f
Ccoil_n osc_n vss 30f

* cross-coupled pair and tail
XM1 osc_p osc_n tail vss sg13_lv_nmos w=64u l=0.13u ng=32 ad=12.16p as=12.76p pd=76.16u ps=80.76u ; gm twice the lowest band loss at 1.2 mA
XM2 osc_n osc_p tail vss sg13_lv_nmos w=64u l=0.13u ng=32 ad=12.16p as=12.76p pd=76.16u ps=80.76u ; gm twice the lowest band loss at 1.2 mA
XM3 tail i_osc vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=52 ; 52 units, 2.4 mA keeps the tank peak under the 1.5 V device limit, long for low flicker
XM4 i_osc i_osc vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror unit, 50 uA in
XCbias i_osc vss cap_cmim w=36u l=36u ; 2 pF, filters mirror noise
Cw_tail tail vss 5f ; 30 um between pair and tail
Cw_i_osc i_osc vss 10f ; 100 um from the bias block

* fixed tank capacitance
XCfix osc_p osc_n cap_cmim w=19.55u l=19.55u ; 0.57 pF, sets the band centre

* varactor pair a, vp sub-pair: gates on the tank
XVA1 vp osc_p vp vss sg13_lv_nmos w=30u l=0.25u ng=12 ad=5.7p as=6.45p pd=34.56u ps=40.16u rfmode=1 ; half of kvp
XVA2 vp osc_n vp vss sg13_lv_nmos w=30u l=0.25u ng=12 ad=5.7p as=6.45p pd=34.56u ps=40.16u rfmode=1 ; half of kvp

* varactor pair a, vn sub-pair
* the gates are ac-coupled and biased from vn, and source and drain sit at vdd/3, so the mean
* gate-source voltage equals that of the vp sub-pair (a channel never forms with the tank on the source)
XCcp osc_p gate_p cap_cmim w=26u l=26u ; 1.0 pF, about 10x the varactor
XCcn osc_n gate_n cap_cmim w=26u l=26u ; 1.0 pF, about 10x the varactor
XRgp vn gate_p vss rppd w=0.5u l=7.6u b=0 ; 4k, vn pole near 40 MHz
XRgn vn gate_n vss rppd w=0.5u l=7.6u b=0 ; 4k, vn pole near 40 MHz
XVA3 fixed gate_p fixed vss sg13_lv_nmos w=32.5u l=0.25u ng=13 ad=6.55p as=6.55p pd=40.24u ps=40.24u rfmode=1 ; half of kvp, wider for the coupling loss
XVA4 fixed gate_n fixed vss sg13_lv_nmos w=32.5u l=0.25u ng=13 ad=6.55p as=6.55p pd=40.24u ps=40.24u rfmode=1 ; half of kvp, wider for the coupling loss
XRf1 vdd fixed vss rppd w=0.5u l=118u b=0 ; 60k, fixed = vdd/3
XRf2 fixed vss vss rppd w=0.5u l=58.5u b=0 ; 30k
XCf fixed vss cap_cmim w=26u l=26u ; 1 pF decoupling
Cw_gate_p gate_p vss 3f ; 20 um
Cw_gate_n gate_n vss 3f ; 20 um
Cw_fixed fixed vss 5f ; 40 um

* varactor pair b on vdac, three segments
* one transition alone gives a 10:1 slope over 0.35 to 1.1 V, so the segments are centred near 0.4 V
* (gates biased at 0.7 V), 0.6 V (gates at 1.0 V) and 1.0 V (source and drain at 0.75 vdac) to flatten it
XVB1 vdac gate70_p vdac vss sg13_lv_nmos w=4u l=0.25u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u rfmode=1 ; low-code segment
XVB2 vdac gate70_n vdac vss sg13_lv_nmos w=4u l=0.25u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u rfmode=1 ; low-code segment
XVB3 vdac gate100_p vdac vss sg13_lv_nmos w=5u l=0.25u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u rfmode=1 ; mid-code segment
XVB4 vdac gate100_n vdac vss sg13_lv_nmos w=5u l=0.25u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u rfmode=1 ; mid-code segment
XVB5 vdac_low osc_p vdac_low vss sg13_lv_nmos w=10u l=0.25u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u rfmode=1 ; high-code segment
XVB6 vdac_low osc_n vdac_low vss sg13_lv_nmos w=10u l=0.25u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u rfmode=1 ; high-code segment
XCv1 osc_p gate70_p cap_cmim w=6u l=6u ; 55 fF, about 6x the segment
XCv2 osc_n gate70_n cap_cmim w=6u l=6u ; 55 fF, about 6x the segment
XCv3 osc_p gate100_p cap_cmim w=7.5u l=7.5u ; 85 fF, about 6x the segment
XCv4 osc_n gate100_n cap_cmim w=7.5u l=7.5u ; 85 fF, about 6x the segment
XRv1 bias70 gate70_p vss rppd w=0.5u l=39u b=0 ; 20k gate feed
XRv2 bias70 gate70_n vss rppd w=0.5u l=39u b=0 ; 20k gate feed
XRv3 bias100 gate100_p vss rppd w=0.5u l=39u b=0 ; 20k gate feed
XRv4 bias100 gate100_n vss rppd w=0.5u l=39u b=0 ; 20k gate feed
XRd1 vdd bias100 vss rppd w=0.5u l=39u b=0 ; 20k, bias100 = 0.83 vdd
XRd2 bias100 bias70 vss rppd w=0.5u l=59u b=0 ; 30k, bias70 = 0.58 vdd
XRd3 bias70 vss vss rppd w=0.5u l=137u b=0 ; 70k
XCd1 bias100 vss cap_cmim w=20u l=20u ; 0.6 pF decoupling
XCd2 bias70 vss cap_cmim w=20u l=20u ; 0.6 pF decoupling
XRs1 vdac vdac_low vss rppd w=0.5u l=196u b=0 ; 100k, vdac_low = 0.75 vdac, 400k load on vdac
XRs2 vdac_low vss vss rppd w=0.5u l=590u b=0 ; 300k
Cw_gate70_p gate70_p vss 1f ; 10 um
Cw_gate70_n gate70_n vss 1f ; 10 um
Cw_gate100_p gate100_p vss 1f ; 10 um
Cw_gate100_n gate100_n vss 1f ; 10 um
Cw_bias70 bias70 vss 3f ; 30 um
Cw_bias100 bias100 vss 3f ; 30 um
Cw_vdac_low vdac_low vss 3f ; 30 um

* band decode: a unit adds its capacitance while its bit is low
* off units are biased at vdd/2, so the tank swing on their plates leaves every junction reverse biased
Xi0 on0 band0 vdd vss sg13g2_inv_1
Xr0 hi0 on0 vdd vss sg13g2_inv_1
XRa0 hi0 bias0 vss rppd w=0.5u l=98u b=0 ; 50k divider
XRb0 bias0 vss vss rppd w=0.5u l=98u b=0 ; 50k divider
Xi1 on1 band1 vdd vss sg13g2_inv_1
Xr1 hi1 on1 vdd vss sg13g2_inv_1
XRa1 hi1 bias1 vss rppd w=0.5u l=98u b=0 ; 50k divider
XRb1 bias1 vss vss rppd w=0.5u l=98u b=0 ; 50k divider
Xi2 on2 band2 vdd vss sg13g2_inv_1
Xr2 hi2 on2 vdd vss sg13g2_inv_1
XRa2 hi2 bias2 vss rppd w=0.5u l=98u b=0 ; 50k divider
XRb2 bias2 vss vss rppd w=0.5u l=98u b=0 ; 50k divider
Xi3 on3 band3 vdd vss sg13g2_inv_1
Xr3 hi3 on3 vdd vss sg13g2_inv_1
XRa3 hi3 bias3 vss rppd w=0.5u l=98u b=0 ; 50k divider
XRb3 bias3 vss vss rppd w=0.5u l=98u b=0 ; 50k divider
Xi4 on4 band4 vdd vss sg13g2_inv_1
Xr4 hi4 on4 vdd vss sg13g2_inv_1
XRa4 hi4 bias4 vss rppd w=0.5u l=98u b=0 ; 50k divider
XRb4 bias4 vss vss rppd w=0.5u l=98u b=0 ; 50k divider

* bank units
Xu0_0 osc_p osc_n on0 bias0 vss oscillator_unit
Xu1_0 osc_p osc_n on1 bias1 vss oscillator_unit
Xu1_1 osc_p osc_n on1 bias1 vss oscillator_unit
Xu2_0 osc_p osc_n on2 bias2 vss oscillator_unit
Xu2_1 osc_p osc_n on2 bias2 vss oscillator_unit
Xu2_2 osc_p osc_n on2 bias2 vss oscillator_unit
Xu2_3 osc_p osc_n on2 bias2 vss oscillator_unit
Xu3_0 osc_p osc_n on3 bias3 vss oscillator_unit
Xu3_1 osc_p osc_n on3 bias3 vss oscillator_unit
Xu3_2 osc_p osc_n on3 bias3 vss oscillator_unit
Xu3_3 osc_p osc_n on3 bias3 vss oscillator_unit
Xu3_4 osc_p osc_n on3 bias3 vss oscillator_unit
Xu3_5 osc_p osc_n on3 bias3 vss oscillator_unit
Xu3_6 osc_p osc_n on3 bias3 vss oscillator_unit
Xu3_7 osc_p osc_n on3 bias3 vss oscillator_unit
Xu4_0 osc_p osc_n on4 bias4 vss oscillator_unit
Xu4_1 osc_p osc_n on4 bias4 vss oscillator_unit
Xu4_2 osc_p osc_n on4 bias4 vss oscillator_unit
Xu4_3 osc_p osc_n on4 bias4 vss oscillator_unit
Xu4_4 osc_p osc_n on4 bias4 vss oscillator_unit
Xu4_5 osc_p osc_n on4 bias4 vss oscillator_unit
Xu4_6 osc_p osc_n on4 bias4 vss oscillator_unit
Xu4_7 osc_p osc_n on4 bias4 vss oscillator_unit
Xu4_8 osc_p osc_n on4 bias4 vss oscillator_unit
Xu4_9 osc_p osc_n on4 bias4 vss oscillator_unit
Xu4_10 osc_p osc_n on4 bias4 vss oscillator_unit
Xu4_11 osc_p osc_n on4 bias4 vss oscillator_unit
Xu4_12 osc_p osc_n on4 bias4 vss oscillator_unit
Xu4_13 osc_p osc_n on4 bias4 vss oscillator_unit
Xu4_14 osc_p osc_n on4 bias4 vss oscillator_unit
Xu4_15 osc_p osc_n on4 bias4 vss oscillator_unit

* wire loads
Cw_osc_p osc_p vss 20f ; 120 um tank bus across the bank
Cw_osc_n osc_n vss 20f ; 120 um tank bus across the bank
Cw_vp vp vss 5f ; 50 um from the filter
Cw_vn vn vss 5f ; 50 um from the filter
Cw_vdac vdac vss 5f ; 50 um from the dac
Cw_band0 band0 vss 3f ; 30 um from the logic
Cw_band1 band1 vss 3f ; 30 um from the logic
Cw_band2 band2 vss 3f ; 30 um from the logic
Cw_band3 band3 vss 3f ; 30 um from the logic
Cw_band4 band4 vss 3f ; 30 um from the logic
Cw_on0 on0 vss 2f ; one unit
Cw_on1 on1 vss 3f ; two units
Cw_on2 on2 vss 5f ; four units
Cw_on3 on3 vss 9f ; eight units
Cw_on4 on4 vss 17f ; sixteen units
Cw_bias0 bias0 vss 2f ; one unit
Cw_bias1 bias1 vss 3f ; two units
Cw_bias2 bias2 vss 5f ; four units
Cw_bias3 bias3 vss 9f ; eight units
Cw_bias4 bias4 vss 17f ; sixteen units

.ends oscillator
