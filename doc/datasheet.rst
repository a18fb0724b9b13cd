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

RESULTS_TABLE

Power by block
--------------

POWER_TABLE

Notes
-----

Both varactor pairs are sg13_lv_nmos devices with source and drain tied and rfmode=1. The kit's
accumulation-mode varicap (sg13_hv_svaricap) stops a transient above 50 C, so it is not used.

The reference's own phase noise is not part of the IP and is left out of every jitter estimate.
No jitter figure is given in this cut, because the jitter bench is not built yet. Area is not
reported yet, because no block is drawn.
