Pacholt datasheet
=================

Pacholt multiplies a 156.25 MHz reference by 32 to give a 5.0 GHz differential clock for the
half-rate transmitter of a 10 Gb/s link, on SG13G2 at 1.2 V +-5 % from -40 to 125 C. The loop is a
hybrid. A reset-flip-flop PFD and a differential steering charge pump form the analog proportional
path into a passive filter and varactor pair A. A bang-bang sampler feeds a digital accumulator,
whose 10-bit code drives an R-2R DAC and varactor pair B as the integral path. A 5-bit bank sets
the band.

Every analog block is a hand-written transistor netlist. The logic calibrates the loop itself: a
binary band search from reset, acquisition with Ki stepped down in stages, tracking, lock and
loss-of-lock detection, and holdover when the reference stops. Rows of the specification that are
not met yet stand in the pending list of the sign-off configuration (signoff/pending) with their
reasons.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - port
     - direction
     - function
   * - ref_in
     - input
     - reference clock, 152.34 to 160.16 MHz, CMOS levels
   * - clk_out_p, clk_out_n
     - output
     - 4.875 to 5.125 GHz differential CML clock into 80 fF a side
   * - out_en
     - input
     - output enable, synchronised on the logic clock and retimed in the buffer
   * - rst_n
     - input
     - asynchronous reset of the logic, released synchronously
   * - reg_req, reg_we, reg_addr[2:0], reg_wdata[7:0]
     - input
     - register request with a four-phase handshake
   * - reg_ack, reg_rdata[7:0]
     - output
     - register acknowledge and read data
   * - lock, ref_lost, cal_fail
     - output
     - status
   * - vdd, vss
     - supply
     - 1.2 V +-5 %

Registers
---------

Each access raises reg_req with reg_we, reg_addr and reg_wdata stable from one logic cycle before
to one cycle after. The request passes a two-flop synchroniser, and reg_ack follows it.

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 10 56

   * - address
     - name
     - access
     - reset
     - contents
   * - 0
     - KI
     - rw
     - 23
     - tracking Ki in 1/4096 of a code a decision
   * - 1
     - CONTROL
     - rw
     - 0x00
     - bit 7 band override, bit 6 integral freeze, bits 4:0 forced band
   * - 2
     - BAND_STEP
     - rw
     - 160
     - codes the code moves by when track steps the band, in units of 4 codes; a write is clamped to 8 to 240 (32 to 960 codes, so a step never reaches the far rail) and reads back as clamped
   * - 3
     - PRESET_HIGH
     - rw
     - 128
     - code preset bits 9:2
   * - 4
     - PRESET_LOW
     - rw
     - 0
     - code preset bits 1:0
   * - 5
     - STATUS
     - r
     - 0x00
     - bit 7 lock, 6 ref_lost, 5 cal_fail, 4 acquiring, 3 searching, 2:0 state
   * - 6
     - BAND
     - r
     - 0x10
     - bits 6:5 code[1:0], bits 4:0 band
   * - 7
     - CODE
     - r
     - 128
     - code[9:2]

Modes
-----

In normal operation the logic waits 64 logic cycles for bias_ok, searches the band in five binary
steps with the pump held and the code at 512, acquires from mid-scale with Ki stepped down from
one code a decision in stages, and tracks with the KI register. Lock is declared once a running
sum of the last 64 cycles' decisions is balanced in each half and the code is still. In track, a
code within 32 of a rail steps the band by one and moves the code by BAND_STEP the other way.

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 14 10 38

   * - state
     - value
     - band
     - code
     - pump
     - leaves for
   * - wait bias
     - 0
     - 16
     - 512
     - held
     - search after 64 cycles
   * - search
     - 1
     - trial band
     - 512
     - held
     - acquire, or calibration failure; hold on a loss
   * - acquire
     - 2
     - result
     - Ki stages
     - live
     - track
   * - track
     - 3
     - kept
     - tracking Ki, 1/16 code a decision after a return until lock
     - live
     - locked
   * - locked
     - 4
     - kept
     - tracking Ki
     - live
     - track on a one-sided sum or a code near a rail
   * - hold
     - 5
     - kept
     - frozen
     - held
     - the state it left, after 8 quiet cycles
   * - calibration failure
     - 6
     - kept
     - live
     - live
     - acquire on a band override, or reset

When the reference stops, the pfd's flag holds the pump within three divided periods (about
19 ns) and the logic freezes the code. The output keeps running on the held code and the filter's
decay. Once the reference has been back for 8 logic cycles the logic returns to the state it left,
never to a new search after a completed one.

On a return to track the code is frozen while the phase pulls in. For as long as the first decision
pairs point one way, the code is pushed 256 codes that way (at most to the end of its range), which
speeds up the pull-in's tail where the pump's gain is low, and it is put back exactly as it was held
once a pair splits or turns. A code pushed near a rail steps no band. The code stays frozen until a
split pair after the turn, or 24 cycles after it, while the overshoot settles. Tracking then runs at
1/16 code a decision, so the held code's residue is taken up within a few pairs, and returns to the
KI register once lock is declared. Lock itself is declared as from reset, by the running 64-cycle
sum and the still code, and never during the pull-in.

Calibration fails (cal_fail asserted, status readable) when band 0 or 31 is reached with the code
still at a rail, when the search ends with a count more than 2 % from 512, or when the search has
not ended after 13 windows of 64 ticks (832 ticks: its five windows and eight more), as reference
losses that repeat its steps can make it. The search holds its result until the sequencer takes it,
so a loss in the cycle that ends the search does not lose the result.

Two test modes are set through CONTROL. The band override with the code preset skips or abandons
the search and starts acquisition from the preset band and code. The integral freeze holds the
code while the pump stays live, so the loop responds through its proportional path alone. While it
is set, lock is never declared: a locked loop goes back to track and STATUS bit 7 reads 0, since
with the code held the running sum cannot tell a moved reference from the pump's static offset. A
rail steps no band while it is set. The loop bench uses both.

Results
-------

"Schematic" means the hand-written netlists with estimated wire loads; nothing is extracted yet.
"Model" means the behavioural loop fitted to the schematic at that corner. Each figure names its
run; "CI run ed1db7a" is the whole .ci/run of commit ed1db7a in a fresh clone on 2026-12-23, which
ended in SIGNOFF OPEN (see the README). cml_div2, cml2cmos and the oscillator's bank and fixed capacitor
changed after that run, and its figures were not read again on them (pending row chain-reruns). No jitter estimate exists yet, and no figure here is random
jitter.

::

   | row or figure | limit | tt | slow | fast | run | from |
   |---|---|---|---|---|---|---|
   | cover_low (GHz) | at most 4.875 | 4.656 | 4.516 | 4.797 | tuning bench, CI run ed1db7a | schematic |
   | cover_high (GHz) | at least 5.125 | 5.406 | 5.278 | 5.514 | tuning bench, same run | schematic |
   | band_overlap (%) | at least 20 | 42.9 | 32.0 | 50.9 | tuning bench, same run | schematic |
   | dac_step_min, dac_step_max (kHz) | 25 to 50 | 22.45 to 50.85 (missed) | 15.97 to 47.01 (missed) | not read (the staircases differ in shape by 11.3 % against 10 %) | tuning bench, same run | schematic |
   | oscillator start-up loop gain, least of 32 bands | at least 2 (own) | 2.81 | 2.16 | 3.29 | tuning bench, same run | schematic |
   | smallest settled swing a side (V) | at least 0.15 (own) | 0.208 | 0.202 | 0.215 | tuning bench, same run | schematic |
   | largest device voltage over the whole run, start-up included (V) | at most 1.5 (own) | 1.618 | 1.515 | 1.705 | tuning bench, same run | schematic |
   | largest device voltage in the reading windows (V) | printed | 1.397 | 1.336 | 1.457 | tuning bench, same run | schematic |
   | bandwidth (MHz) | 2 to 4 | missed: 7.08 MHz at tt with the settled oscillator gain (model bench, fit-loading) | not read | not read | model bench, same run: at slow and fast the two tone windows differ by 1.71 and 0.53 dB against 0.3 dB, so the figure is not read (their unsettled means are 4.53 and 3.09 MHz) | model |
   | peaking (dB) | at most 1.5 | not read | not read | not read | model bench, same run (unsettled mean 1.01, 0.34 and 0.20 dB) | model |
   | lock time from reset (us) | at most 50 | 38.7 | 42.8 | 41.8 | model bench, same run | model |
   | lock time at 152.34 and 160.16 MHz (us) | at most 50 | 40.9, 38.3 | 40.5, 37.7 | 39.0, 38.3 | model bench, same run | model |
   | worst relock time of 16 returns at 156.25, 152.34 and 160.16 MHz (us) | at most 2 | 1.59, 1.75, 1.59 | 1.52, 1.84, 1.62 | 2.5 (missed: one return fell back to track), 1.69, 1.63 | model bench, same run | model |
   | reference spur (dBc) | at most -42 | -61.3 | -62.9 | -60.4 | spur bench, same run; oscillator gain read before the amplitude settles (94.4 MHz/V at tt against about 219 settled), so these figures read about 7 dB low | schematic |
   | reference spur, 10 samples, worst (dBc) | at most -42 | -54.7 | | | spur bench, same run; oscillator gain read before the amplitude settles (94.4 MHz/V at tt against about 219 settled), so these figures read about 7 dB low | schematic |
   | sink excess, least (%) | at least 0 | -2.84 | -3.79 | -3.10 | spur bench, same run (10 samples: -3.32) | schematic |
   | pump charge against Icp times lead at 5, 10, 30, 50 ps, read after held cycles | 0.8 to 1.2 (own) | not judged (not settled): 4.39, 4.00, 2.37, 1.74 | not judged: 4.33, 3.83, 2.49, 1.94 | not judged: 3.90, 3.89, 2.22; 1.62 at 50 ps, settled | spur bench, same run | schematic |
   | pump memory, alternating against held leads (%) | at most 10 (own) | not judged (not settled): 14.2 | not judged: 13.2 | not judged: 15.8 | spur bench, same run | schematic |
   | overlap of up and dn in lock (ps) | 240 to 450 (own) | 95.0 to 102.9 | 132.0 to 138.7 | 68.6 to 75.4 | spur bench, same run | schematic |
   | pump offset against the sampler's zero (ps) | -6 to 6 (own) | not judged (not settled): 0.73 | not judged: 0.61 | not judged: 1.31 | spur bench, same run | schematic |
   | difference of the two paths' sink excess with vp = vn (%) | at most 0.4 (own) | 0.033 | 0.040 | 0.009 | spur bench, same run (10 samples at tt: 0.67) | schematic |
   | holdover, 100 ns to 2 us at 125 °C (ppm) | at most 300 | 103.0 | 151.5 | 110.1 | holdover bench, same run | schematic |
   | static correction released by hold (ppm) | -94 to 94 (own, stretch) | -83.1 | -121.1 (missed) | -93.9 | holdover bench, same run | schematic |
   | DAC excursion while the code toggles (LSB) | at most 1 (own) | 0.84 | 1.04 (missed) | 0.71 | dac bench, same run | schematic |
   | DAC span (V) | 0.32 to 0.38, 1.02 to 1.18 (own) | 0.347 to 1.094 | 0.329 to 1.040 | 0.364 to 1.148 | dac bench, same run | schematic |
   | DAC carry steps (LSB) | 0.5 to 1.5 (own) | 0.94 to 1.07 | 0.58 to 1.22 | 0.99 to 1.22 | dac bench, same run | schematic |
   | DAC pole (MHz) | at least 10 (own) | 12.7 | 10.2 | 15.9 | dac bench, same run | schematic |
   | range's ends where transistors meet the opposite passives (GHz) | band 0 at code 0 at most 4.875, band 31 at code 1023 at least 5.125 (own) | | 4.833 (ss with bcs passives, 1.14 V, -40 C) | 5.166 (ff with wcs passives, 1.26 V, 125 C) | crossing bench, `signoff sim` on this commit (not CI run ed1db7a) | schematic |
   | logic bench failures, cases | 0, at least 5 | 0, 57 | | | logic bench, same run | RTL |
   | logic outputs unknown after reset | 0 | 0 | | | Icarus reset test, same run | RTL |
   | loop.count_errors, loop.sign_errors (of 10 cycles) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | loop bench, ten-cycle transistor run, same run | schematic |
   | loop.power_mw, all analog blocks | at most 36 | 15.95 | 14.86 | 17.29 | loop bench, ten-cycle run, same run | schematic |
   | varactor A's vn sub-pair against vp (%) | at least 50 (own) | 124.5 | 124.0 | 126.5 | loop bench, fit, same run | schematic |
   | loop.locked | 1 | 1 (locked from 1.83 us, -0.19 ps, -0.01 ppm, code span 0) | 1 (locked from 1.57 us, 3.68 ps, 0.87 ppm, code span 0) | 1 (locked from 1.73 us, -4.30 ps, -0.05 ppm, code span 0) | loop bench's settling run at trtol 3, stopped two verdict windows and 4 cycles after the logic first locked, same run | model oscillator and dividers, other blocks schematic |
   | static proportional correction over the verdict windows (ppm) | -94 to 94 (part of loop.locked) | -59.6 | -41.2 | -61.8 | same settling run | model oscillator and dividers, other blocks schematic |
   | lock phase offset, mean over the two verdict windows (ps) | -6 to 6 (own) | -0.19 | 3.68 | -4.30 | same settling run | model oscillator and dividers, other blocks schematic |
   | phase and frequency step agreement (%) | at most 20 | 15.7, 55.8 (missed) | 8.7, 51.8 (missed) | 48.6, 65.7 (missed) | loop bench's steps run at trtol 1 against the model's steps frozen at the same preset code, same run | hybrid against model |

Power by block
--------------

Supply current of each block from its own testbench (schematic, tt), in mW at 1.2 V. The
loop bench's ten-cycle transistor run gives 15.95 mW for all analog blocks together at tt
(CI run ed1db7a).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - block
     - mW
     - testbench
   * - oscillator
     - 3.2 to 3.8 settled
     - tuning sweep (make tuning)
   * - cml_div2, cml2cmos, five tspc
     - 2.9 (cml_div2 1.71 mA with its 49 uA bias, cml2cmos 0.54 mA, five tspc 0.15 mA)
     - benches/dividers_tb.sp at tt (0.2 V tank, 5 GHz), currents from 16 ns on read by
       benches/dividers_measure.py
   * - chargepump, propfilter
     - 0.99
     - spur bench (pump 571 uA) and holdover bench (filter about 250 uA)
   * - dac, bias
     - 0.79
     - dac bench
   * - outbuf
     - 8.6
     - benches/gate_tb.sp

Notes
-----

Both varactor pairs are sg13_lv_nmos devices with source and drain tied and rfmode=1. The kit's
accumulation-mode varicap (sg13_hv_svaricap) stops a transient above 50 C, so it is not used.

The reference's own phase noise is not part of the IP and is left out of every jitter estimate.
No jitter figure is given yet, because the jitter bench is not built yet. Area is not
reported yet, because no block is drawn.
