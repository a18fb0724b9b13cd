chargepump and propfilter testbench
.include header.spice
.include ../../circuits/chargepump.spice
.include ../../circuits/propfilter.spice

.param period=6.4n reset=120p edge=20p t0=1n
.param lead=0 holdlevel=0 missinglevel=0 vpinit=0.8 vninit=0.8 vforce=0.8 vsplit=0
.param upwidth={reset+max(lead,0)} dnwidth={reset+max(-lead,0)}
.param uprise={t0+50p-max(lead,0)} dnrise={t0+50p-max(-lead,0)}

* supplies, one a block so each current can be read
vcp vddcp 0 {vdd}
vfl vddfl 0 {vdd}
vdr vdddr 0 {vdd}
vcc vddcc 0 {vdd}

* bias block stand-in: pmos mirror outputs of 50 uA and vcm from an rppd divider
ibias pbias 0 50u
xbias0 pbias pbias vdddr vdddr sg13_lv_pmos w=4u l=1u ng=2
xbias1 i_cp pbias vdddr vdddr sg13_lv_pmos w=4u l=1u ng=2
xbias2 i_amp pbias vdddr vdddr sg13_lv_pmos w=4u l=1u ng=2
xbias3 i_cpc pbias vdddr vdddr sg13_lv_pmos w=4u l=1u ng=2
xrcm1 vdddr vcm 0 rppd w=2u l=43u b=0
xrcm2 vcm cmlow 0 rppd w=2u l=43u b=0
xrcm3 cmlow 0 0 rppd w=2u l=43u b=0
xccm vcm 0 cap_cmim w=26u l=26u

* detector outputs from pulse sources through kit inverters
vsu su 0 pulse(0 {vdd} {uprise} {edge} {edge} {upwidth-edge} {period})
vsub sub 0 pulse({vdd} 0 {uprise} {edge} {edge} {upwidth-edge} {period})
vsd sd 0 pulse(0 {vdd} {dnrise} {edge} {edge} {dnwidth-edge} {period})
vsdb sdb 0 pulse({vdd} 0 {dnrise} {edge} {edge} {dnwidth-edge} {period})
vsh sh 0 {holdlevel}
vsm sm 0 {missinglevel}
xiu1 su1 su vdddr 0 sg13g2_inv_1
xiu2 up su1 vdddr 0 sg13g2_inv_4
xiub1 sub1 sub vdddr 0 sg13g2_inv_1
xiub2 upb sub1 vdddr 0 sg13g2_inv_4
xid1 sd1 sd vdddr 0 sg13g2_inv_1
xid2 dn sd1 vdddr 0 sg13g2_inv_4
xidb1 sdb1 sdb vdddr 0 sg13g2_inv_1
xidb2 dnb sdb1 vdddr 0 sg13g2_inv_4
xih1 sh1 sh vdddr 0 sg13g2_inv_1
xih2 hold sh1 vdddr 0 sg13g2_inv_1
xim1 sm1 sm vdddr 0 sg13g2_inv_1
xim2 pump_hold sm1 vdddr 0 sg13g2_inv_1

* pump into the filter through current meters
xpump up upb dn dnb pump_hold hold vpp vnp i_cp vddcp 0 chargepump
vmp vpp vp 0
vmn vnp vn 0
xfilter vp vn vcm i_amp vddfl 0 propfilter
.ic v(vp)={vpinit} v(vn)={vninit}

* second pump with its own drivers, outputs forced, for compliance
xcu1 cu1 su vdddr 0 sg13g2_inv_1
xcu2 cup cu1 vdddr 0 sg13g2_inv_4
xcub1 cub1 sub vdddr 0 sg13g2_inv_1
xcub2 cupb cub1 vdddr 0 sg13g2_inv_4
xcd1 cd1 sd vdddr 0 sg13g2_inv_1
xcd2 cdn cd1 vdddr 0 sg13g2_inv_4
xcdb1 cdb1 sdb vdddr 0 sg13g2_inv_1
xcdb2 cdnb cdb1 vdddr 0 sg13g2_inv_4
xpumpc cup cupb cdn cdnb pump_hold hold vpc vnc i_cpc vddcc 0 chargepump
vfp vpc 0 {vforce}
vfn vnc vpc {vsplit}

.option method=trap
.control
set wr_singlescale
let tcycle = 6.4e-9
save all @n.xpumpc.xms1.nsg13_lv_pmos[ids] @n.xpumpc.xmn1.nsg13_lv_nmos[ids] @n.xpumpc.xms2.nsg13_lv_pmos[ids] @n.xpumpc.xmn2.nsg13_lv_nmos[ids]

* idle operating point: source, sink and bleed currents
op
let isrc1 = @n.xpump.xms1.nsg13_lv_pmos[ids]
let isrc2 = @n.xpump.xms2.nsg13_lv_pmos[ids]
let isnk1 = @n.xpump.xmn1.nsg13_lv_nmos[ids]
let isnk2 = @n.xpump.xmn2.nsg13_lv_nmos[ids]
let ibleed1 = @n.xpump.xmp1.nsg13_lv_pmos[ids]
let excess1 = 100*(isnk1-isrc1)/isrc1
let excess2 = 100*(isnk2-isrc2)/isrc2
let excess_vp = 100*(isnk2-isrc1)/isrc1
let excess_vn = 100*(isnk1-isrc2)/isrc2
let ipump = -i(vcp)
let ifilter = -i(vfl)
echo RESULT op
print v(vddcp) isrc1 isrc2 isnk1 isnk2 ibleed1 excess1 excess2 excess_vp excess_vn ipump ifilter v(vp) v(vn) v(xpump.dum1) v(xpump.dum2) v(xpump.gsnk1) v(xpump.fo1) v(xpump.pcp) v(xpump.rtop) v(xpump.tap) v(xfilter.mid) v(vcm)

* compliance: both outputs of the idle pump forced together
dc vfp 0.65 0.95 0.01
let csrc1 = @n.xpumpc.xms1.nsg13_lv_pmos[ids]
let csnk1 = @n.xpumpc.xmn1.nsg13_lv_nmos[ids]
let csrc2 = @n.xpumpc.xms2.nsg13_lv_pmos[ids]
let csnk2 = @n.xpumpc.xmn2.nsg13_lv_nmos[ids]
echo RESULT compliance
meas dc src_065 find csrc1 at=0.65
meas dc src_080 find csrc1 at=0.80
meas dc src_094 find csrc1 at=0.94
meas dc snk_065 find csnk1 at=0.65
meas dc snk_080 find csnk1 at=0.80
meas dc snk_094 find csnk1 at=0.94
meas dc snk2_065 find csnk2 at=0.65
meas dc snk2_094 find csnk2 at=0.94
let src_drop_094 = 100*(src_094-src_080)/src_080
let src_drop_065 = 100*(src_065-src_080)/src_080
let snk_drop_065 = 100*(snk_065-snk_080)/snk_080
let snk_drop_094 = 100*(snk_094-snk_080)/snk_080
let exc_065 = 100*(snk_065-src_065)/src_065
let exc_094 = 100*(snk_094-src_094)/src_094
print src_drop_065 src_drop_094 snk_drop_065 snk_drop_094 exc_065 exc_094

* compliance at 0.94 V and 0.65 V apart: 0.9 ns up, then dn pulses, read 0.4 to 0.7 ns into the pulse
alterparam t0=2n
alterparam vforce=0.94
alterparam vsplit=-0.29
foreach ld 0.8n -0.8n
  alterparam lead=$ld
  reset
  tran 1p 20n 0 5p
  let ivp = i(vfp)-i(vfn)
  let ivn = i(vfn)
  echo RESULT split $ld
  meas tran ivp_flat avg ivp from=14.45n to=14.75n
  meas tran ivn_flat avg ivn from=14.45n to=14.75n
end
alterparam t0=1n
alterparam vforce=0.8
alterparam vsplit=0

* pumping: charge per reference cycle and filter response for each lead
foreach ld 50p -50p 0 10p -10p
  alterparam lead=$ld
  reset
  tran 1p 39.4n 0 2p
  let vd = v(vp)-v(vn)
  let vc = (v(vp)+v(vn))/2
  let iq = i(vmp)-i(vmn)
  let ic = i(vmp)+i(vmn)
  echo RESULT lead $ld
  meas tran vd_start find vd at=0.9n
  meas tran vd_cycle1 find vd at=7.3n
  meas tran vd_peak1 max vd from=0.9n to=2.5n
  meas tran vd_min1 min vd from=0.9n to=2.5n
  meas tran q_cycle1 integ iq from=0.9n to=7.3n
  meas tran q_cycle5 integ iq from=26.5n to=32.9n
  meas tran q_cycle6 integ iq from=32.9n to=39.3n
  meas tran qcm_cycle6 integ ic from=32.9n to=39.3n
  meas tran vd_mean6 avg vd from=32.9n to=39.3n
  meas tran vd_pp6 pp vd from=32.9n to=39.3n
  meas tran vc_mean6 avg vc from=32.9n to=39.3n
  meas tran ipump_avg avg i(vcp) from=32.9n to=39.3n
  let dv_cycle1 = vd_cycle1-vd_start
  print dv_cycle1
end

* hold with the pulses running: nothing may reach the filter
alterparam lead=50p
alterparam missinglevel={vdd}
reset
tran 1p 20.6n 0 2p
let iq = i(vmp)-i(vmn)
let ic = i(vmp)+i(vmn)
echo RESULT missing_pumping
meas tran q_missing integ iq from=7.7n to=20.5n
meas tran qcm_missing integ ic from=7.7n to=20.5n

* hold from 0.85 V and 0.75 V for 2 us
alterparam lead=0
alterparam missinglevel=0
alterparam holdlevel={vdd}
alterparam vpinit=0.85
alterparam vninit=0.75
reset
tran 100p 2u 0 1n
let vd = v(vp)-v(vn)
let vc = (v(vp)+v(vn))/2
echo RESULT hold
meas tran vd_0 find vd at=0
meas tran vd_100n find vd at=100n
meas tran vd_2u find vd at=2u
meas tran vc_0 find vc at=0
meas tran vc_100n find vc at=100n
meas tran vc_2u find vc at=2u
meas tran tau_hold when vd=0.03679 fall=1
meas tran ipump_hold avg i(vcp) from=1u to=2u
let vd_drift = vd_2u-vd_100n
let vc_drift = vc_2u-vc_100n
print vd_drift vc_drift
.endc
.end
