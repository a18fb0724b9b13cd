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
     - codes the code moves by when track steps the band, in units of 4 codes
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
     - tracking Ki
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

Calibration fails (cal_fail asserted, status readable) when band 0 or 31 is reached with the code
still at a rail, or when the search ends with a count more than 2 % from 512.

Two test modes are set through CONTROL. The band override with the code preset skips or abandons
the search and starts acquisition from the preset band and code. The integral freeze holds the
code while the pump stays live, so the loop responds through its proportional path alone. The loop
bench uses both.

Results
-------

Figures of the loop bench come from the CI run of signoff run signoff/pacholt.toml in a fresh
clone on 2026-12-20, which repeated the hand runs of benches/loop.py at each corner. "Schematic" means the hand-written netlists with
estimated wire loads; nothing is extracted yet. The settling runs are noiseless, so their phase
wander is deterministic and is not random jitter. No jitter estimate exists yet.

::

   | figure | tt | slow | fast | run | from |
   |---|---|---|---|---|---|
   | loop.locked | 1 | 1 | 1 | loop bench, settling run | model oscillator and dividers, other blocks schematic |
   | phase wander over the last 64 cycles (ps) | 3.0 | 16.6 | 1.3 | settling run | as above |
   | mean divided period against the reference (ppm) | 10.4 | 49.0 | 2.3 | settling run | as above |
   | mean phase error at lock, t_div - t_ref (ps) | -17.1 | -26.7 | -9.0 | settling run; own row lock_phase_offset, unmet | as above |
   | loop.count_errors (of 10 cycles) | 0 | 0 | 0 | ten cycles on transistors | schematic |
   | loop.sign_errors (of 10 cycles) | 0 | 0 | 0 | ten cycles on transistors | schematic |
   | loop.power_mw, analog blocks | 15.3 | 14.6 | 16.4 | ten cycles on transistors | schematic |
   | band and code for 5.0 GHz | 19, 395 | 25, 803 | 12, 322 | fit | schematic |
   | Kvp on v(vp)-v(vn) (MHz/V) | 208 | 156 | 254 | fit | schematic |
   | vp and vn slopes (MHz/V) | 196, -220 | 132, -180 | 269, -239 | fit | schematic |
   | Kdac (MHz/V) | 44.7 | 43.1 | 43.8 | fit | schematic |
   | DAC carry steps (LSB) | 0.963 to 1.044 | 0.888 to 1.134 | 0.980 to 1.033 | fit | schematic |

   Power excludes the logic, which runs in cosimulation. The transistor run holds the output buffer
   enabled into 80 fF a side.

   Figures of the block testbenches (schematic, hand runs outside sign-off) that no sign-off row
   holds yet:

   | figure | tt | slow | fast | testbench |
   |---|---|---|---|---|
   | pump source and sink current (uA) | 212.9, 216.5 | 181.9, 185.0 | 250.4, 254.7 | benches/chargepump_tb.sp |
   | sink excess (%) | 1.69 | 1.68 | 1.71 | benches/chargepump_tb.sp |
   | bank coverage of the bands run (GHz) | 4.630 to 5.373 | 4.810 to 5.212 | 4.804 to 5.160 | benches/oscillator_tb.sp |
   | smallest DAC step in the covering bands (kHz) | 27.0 | 24.6 (misses 25) | 24.0 (misses 25) | benches/oscillator_tb.sp |
   | smallest band overlap (%) | 35.4 | 26.2 | 40.2 | benches/oscillator_tb.sp |
   | largest device voltage (V) | 1.464 | 1.353 | 1.503 (misses 1.5) | benches/oscillator_tb.sp |
   | output duty (%) | 50.42 | 49.62 | 50.45 | benches/gate_tb.sp |
   | output duty, 20 mismatch samples (%) | 48.63 to 51.54 | | | benches/gate_tb.sp |
   | narrowest pulse while the gate switches (% of a period) | 28.8 (misses 40) | | | benches/gate_tb.sp |
   | first TSPC toggle rate (GHz) | 6.0 or more | 4.4 | 6.0 or more | benches/dividers_tb.sp |


Power by block
--------------

Supply current of each block from its own testbench (schematic, tt), in mW at 1.2 V. The
transistor loop run gives 15.3 mW for all analog blocks together at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - block
     - mW
     - testbench
   * - oscillator
     - 3.15
     - benches/oscillator_tb.sp
   * - cml_div2, cml2cmos, five tspc
     - 2.1
     - benches/dividers_tb.sp (0.2 V tank)
   * - chargepump, propfilter
     - 0.8
     - benches/chargepump_tb.sp
   * - dac, bias
     - 0.71
     - benches/dac_tb.sp, benches/bias_tb.sp
   * - outbuf
     - 8.6
     - benches/gate_tb.sp

Notes
-----

Both varactor pairs are sg13_lv_nmos devices with source and drain tied and rfmode=1. The kit's
accumulation-mode varicap (sg13_hv_svaricap) stops a transient above 50 C, so it is not used.

The reference's own phase noise is not part of the IP and is left out of every jitter estimate.
No jitter figure is given in this cut, because the jitter bench is not built yet. Area is not
reported yet, because no block is drawn.
