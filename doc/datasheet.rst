Pacholt datasheet
=================

Pacholt multiplies a 156.25 MHz reference by 32 to give a 5.0 GHz differential clock for the
half-rate transmitter of a 10 Gb/s link, on SG13G2 at 1.2 V +-5 % from -40 to 125 C. The loop is a
hybrid. A reset-flip-flop PFD and a differential steering charge pump form the analog proportional
path into a passive filter and varactor pair A. A bang-bang sampler feeds a digital accumulator,
whose 10-bit code drives an R-2R DAC and varactor pair B as the integral path. A 5-bit bank sets
the band.

This sheet describes the first cut. Every analog block is transistors and the loop locks at the
typical corner. Most rows of the specification are still open, and each stands in the pending list
of the sign-off configuration with its reason.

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
     - output enable, synchronised on the logic clock and retimed by two CML latches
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
     - status (lock and cal_fail are held low in this cut)
   * - vdd, vss
     - supply
     - 1.2 V +-5 %

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 50 20

   * - address
     - contents
     - access
   * - 0
     - tracking Ki in accumulator units (1/4096 of a code) a decision, default 16
     - read and write
   * - 1
     - band override: bit 7 enables, bits 4:0 give the band
     - read and write
   * - 2
     - band step in units of 4 codes, default 160 (not used in this cut)
     - read and write
   * - 3
     - status: lock, ref_lost, cal_fail, acquiring, 0, state[2:0] from bit 7 down
     - read
   * - 4
     - band
     - read
   * - 5, 6
     - code[9:2] and code[1:0]
     - read
   * - 7
     - count of ref_tick edges
     - read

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
