Design review
=============

The plan was reviewed before any circuit was designed. Each finding below is a failing case that
was worked through with numbers, with the change made to the plan and the test or run that covers
it. A finding whose covering bench is not built yet stands in the pending list (signoff/pending)
under the row or part named here.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - ref_missing taken as dn still high at the falling edge of div fires with the reference
       present whenever div leads by more than half a period, so a returning reference is put
       back into hold every 26 ns and relock takes 7 to 18 us.
     - fails relock time
     - A two-bit counter of div rising edges, cleared by up, flags only on the third div edge
       without a reference edge (at most 19 ns).
     - pfd bench case with the reference present and div leading by 0.45 to 0.99 of a period;
       the model's relock at 16 return phases is pending (model bench)
   * - DR-2
     - Return from hold qualified on 16 ref_tick periods (1.64 us) gives 3.1 us of relock.
     - fails relock time
     - Return once ref_missing has been low for 8 logic cycles (16 reference periods), with the
       tracking Ki, and start the lock window then.
     - logic cosimulation check (loss and return); relock_time row pending (model bench)
   * - DR-3
     - Crossover taken as the closed-loop bandwidth. With fc at 2.8 MHz and the integral zero at
       fc/5 the -3 dB bandwidth reaches 4.5 to 5 MHz and the peaking 1.7 to 2 dB.
     - fails bandwidth and peaking
     - Crossover 2.35 MHz (Icp 210 uA), spread within 20 %, DAC pole at 10 MHz or more, tracking
       Ki set from the model so that the zero sits at fc/10.
     - bandwidth and peaking rows pending (model bench)
   * - DR-4
     - The reference stops, dn sticks high and saturates the filter, and hold arrives 26 to 45 ns
       later through the logic. With a 5 % sink excess on a 250 ps reset pulse the released
       offset adds 220 ppm, for 300 to 320 ppm in all.
     - fails holdover at slow
     - ref_missing holds the pump directly, the logic only latches and releases it, sink excess
       0.5 to 3 % and a reset pulse of 150 ps at most.
     - chargepump bench (direct hold and sink excess); holdover and sink_excess rows pending
   * - DR-5
     - A rail-to-rail DAC under 0.3 V keeps varactor B inverted over the whole cycle, so codes 32
       to 250 barely tune and 1.7 V stands across its oxide.
     - fails DAC step
     - The ladder runs between vref_lo (about 0.35 V) and vref_hi (about 1.1 V).
     - dac bench; dac_step rows pending (tuning bench)
   * - DR-6
     - At the slow corner the bank step grows 10 % while the DAC range shrinks, leaving 21.9 %
       overlap, and at the fast corner the largest DAC step already reaches 46.8 kHz.
     - no margin on band overlap
     - Band step 23 MHz (under 0.75 of the DAC range), binary weights of repeated unit cells, DAC
       range 36 to 38 MHz.
     - oscillator bench; band_overlap and dac_step rows pending (tuning bench)
   * - DR-7
     - One CML latch retiming out_en can sit near balance when the enable edge lands picoseconds
       from its closing edge and pass a first pulse under 40 % of a period.
     - fails gate pulse
     - out_en is synchronised on clk_logic and retimed by two CML latches on opposite phases.
     - gate bench sweep in 1 ps steps; gate_pulse row pending until it is a signoff bench
   * - DR-8
     - refloss acting only in track lets a reference gap inside a search window flip the
       successive approximation and end in calibration failure with no ref_lost flag.
     - hangs until reset
     - refloss latches ref_missing in every state, and a search window that sees it is repeated.
     - search not built yet (logic-search); the logic bench case is pending
   * - DR-9
     - The whole transistor loop needs 21 to 52 minutes a corner to settle, and ten transistor
       cycles show no step response.
     - agreement rows unrunnable in CI
     - Settling and the steps run with the behavioural oscillator and dividers, every other block
       transistors. A short run of the whole transistor loop is timed first.
     - loop bench (timed transistor run, settling run); step agreement rows pending
   * - DR-10
     - At 152.34 MHz each search window lasts 6.72 us and the search alone 36 to 38 us.
     - margin only
     - Settling of 32 cycles a step, budget 43.7 us at 152.34 MHz.
     - lock_time_ref_range row pending (model bench)
