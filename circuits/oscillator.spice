.subckt oscillator osc_p osc_n band4 band3 band2 band1 band0 vp vn vdac i_osc vdd vss

* bank unit cell, repeated 1, 2, 4, 8 and 16 times per bit
.subckt oscillator_unit osc_p osc_n on bias vss
XCp osc_p plate_p cap_cmim w=4.16u l=4.16u ; 26.6 fF, one band step per unit, sized so band 0 at code 0 reaches 4.83 GHz with slow transistors and fast passives
XCn osc_n plate_n cap_cmim w=4.16u l=4.16u ; as XCp
XS plate_p on plate_n vss sg13_lv_nmos w=6.5u l=0.13u ng=2 ad=1.235p as=2.21p pd=7.26u ps=14.36u ; about 100 ohm, scaled with the plates, unit q near 30, keeps band 0 starting at slow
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

* cross-coupled pair
XM1 osc_p osc_n tail vss sg13_lv_nmos w=128u l=0.13u ng=64 ad=24.32p as=24.92p pd=152.3u ps=156.9u ; loop gain 2 in band 0 at slow with the tail at its ceiling
XM2 osc_n osc_p tail vss sg13_lv_nmos w=128u l=0.13u ng=64 ad=24.32p as=24.92p pd=152.3u ps=156.9u ; as XM1
Cw_tail tail vss 5f ; 30 um between pair and tail

* tail, 60 units of the reference diode
XM3 tail tail_ref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=60 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1.8 to 6.6 mA with 50 uA in
XM5 tail_ref tail_ref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail reference diode
Cw_tail_ref tail_ref vss 10f ; gate line along the tail units

* bias from i_osc
XM4 i_osc i_osc vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 50 uA in
XM6 pbias i_osc vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 50 uA to the pmos diode
XP1 pbias pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 ad=1.9p as=2.26p pd=12.32u ps=14.4u ; five 10 uA fingers
XP2 tail_ceiling pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 ad=3.04p as=3.4p pd=19.28u ps=21.92u ; 80 uA ceiling of the control current
XP3 tail_ref amplitude_control tail_ceiling vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; control switch
XP4 tail_ref pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3 ad=1.14p as=1.5p pd=7.6u ps=10.28u ; 30 uA floor, tail never below 1.8 mA
Cw_i_osc i_osc vss 10f ; 100 um from the bias block
Cw_pbias pbias vss 3f ; local
Cw_tail_ceiling tail_ceiling vss 2f ; local

* amplitude detector
* the detector gates sit 6 % of vdd below the replica's, so the loop settles where the tank's
* peak lifts the detector's source to the replica's
XCdp osc_p detect_gate_p cap_cmim w=8u l=8u ; 100 fF, about 30x the detector gate
XCdn osc_n detect_gate_n cap_cmim w=8u l=8u ; as XCdp
XRdp detect_bias detect_gate_p vss rppd w=0.5u l=98u b=0 ; 50k, 5 ns with the coupling cap
XRdn detect_bias detect_gate_n vss rppd w=0.5u l=98u b=0 ; as XRdp
XRt vdd detect_bias vss rppd w=0.5u l=11.76u b=0 ; 6k, detect_bias = 0.94 vdd
XRb detect_bias vss vss rppd w=0.5u l=184.2u b=0 ; 94k
XCt detect_bias vss cap_cmim w=10u l=10u ; 150 fF decoupling
XD1 vdd detect_gate_p detect vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; peak follower, weak inversion
XD2 vdd detect_gate_n detect vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as XD1
XD3 detect i_osc vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 25 uA, droops 0.3 V/ns so a falling swing is seen
XCdet detect vss cap_cmim w=7u l=7u ; 80 fF hold
XD4 vdd vdd replica vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; both followers at rest
XD5 replica i_osc vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 25 uA, as XD3
Cw_detect_gate_p detect_gate_p vss 2f ; local
Cw_detect_gate_n detect_gate_n vss 2f ; local
Cw_detect detect vss 3f ; local
Cw_replica replica vss 3f ; local

* error amplifier, output high when the swing is too large
XE1 error_mirror detect error_tail vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; input pair, weak inversion
XE2 amplitude_control replica error_tail vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; as XE1
XE3 error_tail i_osc vss vss sg13_lv_nmos w=0.4u l=0.5u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; 10 uA tail
XE4 error_mirror error_mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; mirror load
XE5 amplitude_control error_mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; as XE4
XCc compensation vdd cap_cmim w=6.26u l=6.26u ; 60 fF, integrator of the amplitude loop, 0.4 of the 0.15 pF that settled in 6 ns time constants
XRc amplitude_control compensation vss rppd w=0.5u l=68.6u b=0 ; 35k, a zero at 76 MHz with XCc that damps the loop against the tail mirror's pole
Cw_error_mirror error_mirror vss 2f ; local
Cw_error_tail error_tail vss 2f ; local
Cw_amplitude_control amplitude_control vss 3f ; local
Cw_compensation compensation vss 1f ; local

* fixed tank capacitance
XCfix osc_p osc_n cap_cmim w=17.14u l=17.14u ; 0.437 pF, centres the range between the two crossings of transistors and passives

* varactor pair a, vp sub-pair: gates on the tank
XVA1 vp osc_p vp vss sg13_lv_nmos w=27.6u l=0.25u ng=12 ad=5.24p as=5.93p pd=32.16u ps=37.76u rfmode=1 ; half of kvp
XVA2 vp osc_n vp vss sg13_lv_nmos w=27.6u l=0.25u ng=12 ad=5.24p as=5.93p pd=32.16u ps=37.76u rfmode=1 ; half of kvp

* varactor pair a, vn sub-pair
* the gates are ac-coupled and biased from vn, and source and drain sit at vdd/3, so the mean
* gate-source voltage equals that of the vp sub-pair (a channel never forms with the tank on the source);
* its source-bulk voltage is lower, so it is wider to give the vp sub-pair's slope
XCcp osc_p gate_p cap_cmim w=18.4u l=18.4u ; 0.5 pF, about 5x the varactor
XCcn osc_n gate_n cap_cmim w=18.4u l=18.4u ; 0.5 pF, about 5x the varactor
XRgp vn gate_p vss rppd w=0.5u l=7.6u b=0 ; 4k, vn pole near 80 MHz
XRgn vn gate_n vss rppd w=0.5u l=7.6u b=0 ; 4k, vn pole near 80 MHz
XVA3 fixed gate_p fixed vss sg13_lv_nmos w=54u l=0.25u ng=18 ad=10.3p as=10.8p pd=60.8u ps=64.0u rfmode=1 ; half of kvp, wider for the coupling loss and the lower source-bulk voltage
XVA4 fixed gate_n fixed vss sg13_lv_nmos w=54u l=0.25u ng=18 ad=10.3p as=10.8p pd=60.8u ps=64.0u rfmode=1 ; as XVA3
XRf1 vdd fixed vss rppd w=0.5u l=39u b=0 ; 20k, fixed = vdd/3 within 7 ns with XCf, since the start moves the sub-pair's channel charge onto fixed
XRf2 fixed vss vss rppd w=0.5u l=19.3u b=0 ; 10k
XCf fixed vss cap_cmim w=26u l=26u ; 1 pF decoupling
Cw_gate_p gate_p vss 3f ; 20 um
Cw_gate_n gate_n vss 3f ; 20 um
Cw_fixed fixed vss 5f ; 40 um

* varactor pair b on vdac, four segments
* one transition alone gives a 10:1 slope over 0.35 to 1.1 V, so the segments are centred near 0.4 V
* (gates biased at 0.7 V), 0.55 V (gates at 1.0 V), 0.75 V (gates on the tank) and 1.0 V (source and
* drain at 0.75 vdac) to flatten it
XVB1 vdac gate70_p vdac vss sg13_lv_nmos w=4.4u l=0.25u ng=2 ad=0.836p as=1.5p pd=5.16u ps=5.76u rfmode=1 ; low-code segment
XVB2 vdac gate70_n vdac vss sg13_lv_nmos w=4.4u l=0.25u ng=2 ad=0.836p as=1.5p pd=5.16u ps=5.76u rfmode=1 ; low-code segment
XVB3 vdac gate100_p vdac vss sg13_lv_nmos w=3.4u l=0.25u ng=2 ad=0.646p as=1.16p pd=4.16u ps=4.76u rfmode=1 ; lower mid-code segment
XVB4 vdac gate100_n vdac vss sg13_lv_nmos w=3.4u l=0.25u ng=2 ad=0.646p as=1.16p pd=4.16u ps=4.76u rfmode=1 ; lower mid-code segment
XVB7 vdac osc_p vdac vss sg13_lv_nmos w=2.2u l=0.25u ng=2 ad=0.418p as=0.748p pd=2.96u ps=3.56u rfmode=1 ; upper mid-code segment, gate at the tank's vdd
XVB8 vdac osc_n vdac vss sg13_lv_nmos w=2.2u l=0.25u ng=2 ad=0.418p as=0.748p pd=2.96u ps=3.56u rfmode=1 ; upper mid-code segment
XVB5 vdac_low osc_p vdac_low vss sg13_lv_nmos w=11u l=0.25u ng=4 ad=2.09p as=3.74p pd=12.52u ps=13.72u rfmode=1 ; high-code segment
XVB6 vdac_low osc_n vdac_low vss sg13_lv_nmos w=11u l=0.25u ng=4 ad=2.09p as=3.74p pd=12.52u ps=13.72u rfmode=1 ; high-code segment
XCv1 osc_p gate70_p cap_cmim w=6u l=6u ; 55 fF, about 6x the segment
XCv2 osc_n gate70_n cap_cmim w=6u l=6u ; 55 fF, about 6x the segment
XCv3 osc_p gate100_p cap_cmim w=6.3u l=6.3u ; 60 fF, about 6x the segment
XCv4 osc_n gate100_n cap_cmim w=6.3u l=6.3u ; 60 fF, about 6x the segment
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
XCs1 vdac vdac_low cap_cmim w=13.6u l=13.6u ; 285 fF, 3x the segment's 81 to 109 fF over vdac 0.95 to 1.1 V, so vdac_low follows vdac at once
Cw_gate70_p gate70_p vss 1f ; 10 um
Cw_gate70_n gate70_n vss 1f ; 10 um
Cw_gate100_p gate100_p vss 1f ; 10 um
Cw_gate100_n gate100_n vss 1f ; 10 um
Cw_bias70 bias70 vss 3f ; 30 um
Cw_bias100 bias100 vss 3f ; 30 um
Cw_vdac_low vdac_low vss 3f ; 30 um

* band decode: a unit adds its capacitance while its bit is low
* off units are biased at vdd/2, so the tank swing on their plates leaves every junction reverse biased;
* bits 1 and 2 carry a capacitor across the divider's upper resistor, because their plates charge through
* the divider with time constants of about 4.5 and 7.5 ns (estimate), and the tank's frequency and loss follow
Xi0 on0 band0 vdd vss sg13g2_inv_1
Xr0 hi0 on0 vdd vss sg13g2_inv_1
XRa0 hi0 bias0 vss rppd w=0.5u l=98u b=0 ; 50k divider
XRb0 bias0 vss vss rppd w=0.5u l=98u b=0 ; 50k divider
Xi1 on1 band1 vdd vss sg13g2_inv_1
Xr1 hi1 on1 vdd vss sg13g2_inv_1
XRa1 hi1 bias1 vss rppd w=0.5u l=98u b=0 ; 50k divider
XRb1 bias1 vss vss rppd w=0.5u l=98u b=0 ; 50k divider
XCa1 hi1 bias1 cap_cmim w=11.1u l=11.1u ; 186 fF, about the load of bias1's four plates and their 50k feeds, so bias1 steps with hi1 at once
Xi2 on2 band2 vdd vss sg13g2_inv_1
Xr2 hi2 on2 vdd vss sg13g2_inv_1
XRa2 hi2 bias2 vss rppd w=0.5u l=98u b=0 ; 50k divider
XRb2 bias2 vss vss rppd w=0.5u l=98u b=0 ; 50k divider
XCa2 hi2 bias2 cap_cmim w=15.6u l=15.6u ; 370 fF, of bias2's eight plates, as XCa1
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
