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

Second round
------------

A second reading of the plan gave six more cases. Each was checked with the shortest run that
could show it, or is recorded against the part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - case
     - failing case
     - status
     - fix
     - covered by
   * - 1
     - A decision flop clocked by dn that samples up has its zero where up leads by the flop's
       setup time, tens of picoseconds that vary with corner. The integral path locks there and
       the pump carries a static correction that hold releases (537 ppm for 30 ps at 2.85 MHz).
       The holdover bench has no sampler to show it.
     - held: the first settling run at tt locked with a mean phase error of -22 ps
     - a symmetric arbiter with matched loads in the sampler; the holdover bench starts at the
       sampler's measured zero and includes the sampler
     - row lock_phase_offset (own); holdover row pending
   * - 2
     - The model's pump never saturates, so the model relocks at up to 470 MHz of pull while
       the real filter clamps about 0.14 V from vcm (56 MHz), and relock misses 2 us.
     - not built yet
     - the model's pump clamps at the compliance measured at each corner, and a full-period
       phase step is compared with the transistor loop
     - model bench, pending
   * - 3
     - A reference that starts after reset release sends the loop to track without a band
       search, over ten bands from the target.
     - partly handled: the first-cut sequencer waits in its search state while the reference
       is absent and loads the preset only when it is present
     - refloss returns to track only after a completed search, and otherwise starts or resumes
       the search
     - band search not built yet, pending; logic bench cases pending
   * - 4
     - Resistor-divider references make the R-2R DAC non-monotonic at its carries (131 to 132
       falls about 5 LSB).
     - held, fixed
     - unity-gain followers of 3 to 13 ohm inside the dac drive vref_lo and vref_hi; the legs'
       switch resistance is folded into the 2R units
     - rows dac_carry_step_min and dac_carry_step_max (own), from the loop bench at each corner
   * - 5
     - NMOS varactors on a tank at VDD cannot tune in opposite sense from vn, so half the
       proportional gain is missing and the common mode tunes the oscillator.
     - held, fixed
     - the vn sub-pair's gates are coupled to the tank through cap_cmim and biased from vn
       through rppd, its source and drain held inside the block
     - row varactor_a_opposite_sense (own), from the loop bench's fit at each corner
   * - 6
     - With the pump live during the search, a band two steps off is pulled to the right count
       and the search ends on the wrong band.
     - partly handled: the sequencer holds the pump from reset until track starts
     - the DAC sits at mid-code during the search, and the chosen band is checked against the
       open-loop frequencies
     - band search not built yet, pending
