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
     - lock_time_ref_range row (model bench)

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
     - rows lock_phase_offset (own) and holdover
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

Review of the first cut
-----------------------

The first cut (every block as transistors, the loop locked at the typical corner) was read block by
block with short runs of single blocks where a reading needed a figure. R-13 to R-17 came from a
second reading of the revised plan, R-18 from a run of the DAC with its code toggled as the logic
toggles it, and R-19 from running the sign-off again in a clean clone. The last column names the
test or run that now covers each case. A case that is still open names its pending row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R-1
     - The lock verdict judged only the wander and the mean period of the last 64 cycles, from a
       code preset at the fitted one, so a dead pump passed, and slow passed while still slewing.
     - a met row that cannot fail
     - Preset through the registers at least 100 ppm off with at least 200 ps of phase error;
       locked only with the logic tracking and two 64-cycle windows within 20 ppm, 6 ps of mean
       phase error, 30 ps of wander and 94 ppm of static correction.
     - loop bench settling run at every corner; tests/test_loopmeasure.py kills the mutants that
       drop the wander test, judge one window, double a bound or accept a stuck pump
   * - R-2
     - The ten-cycle run always started with the reference leading and judged the cumulative
       filter voltage, and the fit measured the oscillator unloaded.
     - a met row that cannot fail
     - One run whose reference alternates lead and lag, each cycle's change of v(vp)-v(vn)
       judged; the fit loads the oscillator with the divider, the enabled buffer and the real DAC.
     - loop bench ten-cycle run (loop.sign_errors, loop.count_errors); the free-running error
       against the fit is printed (loop.free_running_error_ppm); its size stays open (fit-loading)
   * - R-3
     - Band and code reset to 0 and stayed there through the bias wait, so the search started from
       the wrong end.
     - wrong search start
     - Band 16, code 512 and the pump held from reset until the search ends.
     - logic reset test and the logic bench's monitor on every cycle
   * - R-4
     - Any hold during acquisition ended it for good, which left hundreds of codes to the tracking
       Ki.
     - fails lock time
     - Acquisition steps Ki down in stages as the decisions balance and resumes at its stage after
       a hold.
     - logic bench case with the reference lost during acquisition; lock_time rows (model bench)
   * - R-5
     - ref_missing could change near the logic's clock edge and split the state register.
     - corrupts the held code
     - The pfd retimes a copy on the falling edge of div for the logic; the raw flag holds the pump.
     - pfd testbench; logic bench cases of loss and return at 16 phases; the flow's timing is
       pending (flow rows)
   * - R-6
     - With real loads at slow, bands 0 to 12 did not start, and a device saw 1.503 V at fast.
     - fails cover and the search
     - Amplitude control in the oscillator; start-up gain and device voltage checked in all bands.
     - tuning bench in CI at every corner: own rows oscillator_startup_gain (ac at rest in every
       band), oscillator_amplitude and oscillator_device_voltage (whole run, start-up included,
       pending); every band reading judged against a look-back of seven windows (pending rows
       tuning-settle-check and tuning-cpu)
   * - R-7
     - The DAC's span at slow was 0.306 to 0.970 V with varactor B's divider on the ladder, and two
       bands overlapped by 16.7 %.
     - fails band overlap
     - A 2.5 kohm DAC output, so varactor B's divider costs 0.6 % of the span.
     - dac bench rows dac_span_low and dac_span_high; band_overlap in the tuning bench in CI at
       every corner
   * - R-8
     - Each sink-control loop set its sink only on the dummy, so on the filter a sink differed by up
       to 29 % from its source.
     - breaks sink at or above source
     - Each loop holds its dummy at the filter node its sink draws from; longer sinks; the bleed is
       steered away from the dummy while its path is on the filter.
     - spur bench sink_excess rows at every corner and over 10 samples (pending at about -3 %)
   * - R-9
     - At slow the pump's charge a cycle was 1.40 times linear at 10 ps, and the reset pulse was
       153 to 155 ps.
     - gain spread beyond 20 %
     - Reset pulse cut to 75 to 139 ps; the model fits the small-lead gain at every corner.
     - spur bench rows overlap_window_low and overlap_window_high, which replace the 150 ps cap on
       the reset pulse (second review, S-4), and pump_gain_5ps to pump_gain_50ps read after held
       cycles (pending at 1.6 to 4.4, settled only at 50 ps and fast)
   * - R-10
     - After the reference stopped, the common mode dipped to 0.695 V and recovered with 40 ns,
       about +120 ppm at 100 ns through varactor A's residue.
     - threatens holdover
     - A faster common-mode amplifier with a linear sense of vp and vn.
     - holdover bench at 125 C at every corner
   * - R-11
     - The lock offset was taken at the pfd's buffered reference output, which lags by about
       22 ps, and the static correction that hold releases was measured nowhere.
     - misleading row
     - The offset is taken against the pfd's internal reference edge, and the static correction
       in lock is printed in ppm.
     - loop bench (loop.lock_phase_ps) and holdover bench (holdover.lock_correction_ppm)
   * - R-12
     - The gate bench drove the buffer with 0.45 V a side while the oscillator gives 0.16 to 0.18 V
       at slow.
     - fails gate pulse
     - Retime the enable on the divided clock first and drive the bench from the oscillator's own
       waveform.
     - gate rows pending (the output gate is later work)
   * - R-13
     - Two latches at 5 GHz let the enable land on the first latch's closing edge at some
       condition at every enable.
     - fails gate pulse
     - A CML flop on the divided clock, then one latch half a tank period away.
     - gate rows pending (the output gate is later work)
   * - R-14
     - Two ten-cycle runs, two microseconds of settling and steps that wait for the tracking Ki
       cost about 310 CPU minutes.
     - CI cannot land
     - Settling from a register preset, steps with the integral path frozen, one ten-cycle run.
     - CPU time of every bench printed and recorded in the README; the settling run at trtol 3
       (loop-trtol); the total is still over the budget (pending row ci-cpu)
   * - R-15
     - The closed-loop bandwidth is 1.31 to 1.42 times fc, and the pump's small-lead gain and Kvp's
       spread widen it further.
     - fails bandwidth
     - fc centred at 2.1 MHz and the whole proportional gain held within 20 %.
     - model bench bandwidth and peaking rows at every corner, read only while lock holds through
       the tones (bandwidth_high pending at slow); the circuit fault circuit_pump_master_short
       (bandwidth_high, pending while slow misses without it)
   * - R-16
     - refloss returned to track after any completed search, overriding the integrator's resume.
     - fails lock time
     - refloss returns to the state it left.
     - logic bench cases with the reference lost during the search and during acquisition; the
       fault logic_hold_returns_to_track
   * - R-17
     - The lock window opened as the pump was released, so pull-in spoiled two windows.
     - fails relock time
     - A running 64-cycle sum of decisions, judged on each half.
     - logic bench relock at 16 phases and with a one-code residue at the worst return phase;
       relock rows (model bench at every corner and both reference ends)
   * - R-18
     - Every code change kicked the DAC's reference rails by hundreds of millivolts.
     - fails the DAC step in operation
     - A segmented ladder with switches that cannot short the rails, decoupled rails and slower
       followers.
     - dac bench, own row dac_excursion (pending at 1.05 LSB against 1 at slow)
   * - R-19
     - The loop bench hit its time-out in a clean clone on a shared machine.
     - CI cannot land
     - Time-outs of at least twice the wall time measured under contention; CPU time of every run
       printed.
     - .ci/run in a clean clone; README table of CPU and wall time

Third review
------------

The project after the calibration and corner work was read where it had changed: the logic's
pull-in and registers, the model bench's lock, relock and bandwidth readings, the tuning bench's
DAC-step figures and the cost of CI. Short Icarus runs of the logic alone, synthetic signals through
the benches' own measurement functions and a whole .ci/run in a clean clone backed each case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T-1
     - CI took 6,268 s and 751 CPU minutes against its 7,200 s, the tuning bench alone 134 to 147
       CPU minutes and 87 to 90 minutes of wall time a corner.
     - CI cannot land the rest
     - A damped amplitude loop so that the tank settles sooner, the bench's bit lines driven
       through a resistor from their sources, and the longest benches listed first so that they
       start at once (the sign-off does not start them in that order). The tuning bench still
       costs 90 to 105 CPU minutes a corner in CI run 1b562cd, which took 5266 s and 566 CPU
       minutes.
     - CPU and wall table in the README from the whole .ci/run named there; the tuning bench's
       cost stays pending (tuning-cpu, ci-cpu); tests/test_measure_tuning.py
       test_error_left_fails_a_tail_the_look_back_passes and test_read_again_replaces_only_unsettled_readings
   * - T-2
     - The bandwidth tones switched on at the start of their own fit window, so a true 4.07 MHz
       read 3.97 MHz.
     - bandwidth rows can pass a failing loop
     - Tones running at least 2 us before two read windows whose difference is bounded.
     - bandwidth and peaking rows at every corner (not read while the windows differ by more than
       0.3 dB, pending bandwidth-scatter); tests/test_model.py test_band_reading_of_a_linear_loop
       (tones switched on at the window fail, tones 2 us ahead read the known bandwidth)
   * - T-3
     - Each relock return was placed in absolute time, so every return after the first landed at
       one phase of the grid it lost and the worst phase was never run.
     - relock rows can miss their worst case
     - Each return's phase set against the last reference edge before its loss.
     - relock rows at every corner and both reference ends; tests/test_model.py
       test_relock_returns_cover_the_lost_grid and tests/test_stimulus.py
       test_gap_resumes_against_the_lost_grid_not_absolute_time
   * - T-4
     - Lock and relock times took the first rise of the lock flag, so a flag that flickers read
       early.
     - lock rows can pass a loop that has not locked
     - The rise after which lock holds to the next loss or the end of the run, a drop before then
       failing the run, with returns spaced for 0.5 us of held lock after the worst relock.
     - lock and relock rows; tests/test_model.py test_lock_time_takes_the_rise_that_holds and
       test_relock_times_take_the_rise_that_holds (a flag that flickers)
   * - T-5
     - The DAC steps came from a staircase up in one band and down in another and one mean shape
       applied to every covering band, so a band with its own slope read wrong.
     - DAC-step rows can pass a wrong step
     - Both directions in each staircase band, and each covering band's slope interpolated in
       frequency between staircase bands that share varactor B's network and bias.
     - dac_step_min and dac_step_max (pending); tests/test_measure_tuning.py
       test_band_with_its_own_slope_peak_reads_its_own_steps and
       test_dac_steps_lagging_leg_and_other_network
   * - T-6
     - With the integral path frozen a locked loop that slipped cycles kept lock, because only the
       rails ended it.
     - false lock on the pin and in STATUS
     - Lock is never reported while the path is frozen; the freeze sends the locked state to track.
     - logic bench case "integral path frozen in lock, reference moved by 2500 codes"
   * - T-7
     - BAND_STEP had no range check, so 255 toggled the band every logic cycle and 0 to 7 ran the
       band to its end with a false cal_fail.
     - a register value hangs the IP
     - BAND_STEP is stored clamped to 8 to 240 (32 to 960 codes) and reads back as stored.
     - logic bench cases "band step in track, BAND_STEP written 0" and "written 255"
   * - T-8
     - A reference loss in the cycle of the search's done pulse dropped the result, and the logic
       stayed in SEARCH (S-7).
     - hangs the IP
     - band_search holds its result and done until the sequencer takes them, and a search past
       thirteen windows raises cal_fail.
     - logic bench cases of a loss of 4 and 40 cycles at each edge from 8 before to 8 after the
       search's end, and a loss in every search window

Second review
-------------

The second review read the pump with its pfd and filter, the loop and model benches, the tuning
bench, the DAC and the logic. The table names, for each case, the test or run that covers it now,
or the pending row that keeps it open. The pump's repair (S-1 to S-4) was started on a branch of
its own and has not landed, so every row that rests on it is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S-1
     - The steering lines never reach the rail at the 100 ps overlap, so the charge a cycle is 2
       to 6 times Icp times the lead and depends on earlier cycles.
     - proportional gain and model agreement
     - Overlap of 240 to 450 ps with every steering line rail to rail, the gain read after held
       cycles, held against alternating leads within 10 %.
     - spur bench rows pump_gain_5ps to pump_gain_50ps (read from the last two of five held
       cycles), pump_memory, overlap_window_low and overlap_window_high; tests/test_spur.py
       test_a_reading_on_the_first_cycles_fails, test_held_reading_with_a_longer_memory_is_withheld
       and test_pump_memory_picks_the_worst_in_both_orders; open (pending rows of those names)
   * - S-2
     - Both sources share one gate line, so a pulse on one path moves the other's current.
     - no differential charge, offset over budget
     - A gate line and decoupling for each source.
     - spur bench gain and pump_offset rows; open (pump repair not landed)
   * - S-3
     - A source's current moves with the split of vp and vn, so a sink is about 3 % below it.
     - breaks sink at least source
     - Source current within 1 % over ±0.28 V.
     - sink_excess rows, nominal and 10 samples; open (pending sink_excess, sink_excess_nominal)
   * - S-4
     - The offset budget capped the overlap at 150 ps from a wrong derivation.
     - wrong limit
     - The own row reset_pulse replaced by the overlap window; one excess target for both sinks,
       the two excesses within 0.4 %.
     - overlap_window_low and overlap_window_high, sink_excess_match and
       sink_excess_match_nominal (spur bench; tests/test_spur.py test_excess_difference_in_both_orders);
       open (pending overlap_window_low, sink_excess_match)
   * - S-5
     - The DAC steps span more than 2:1.
     - fails dac_step_max
     - Varactor B flat, the f³ term taken out per band eighth.
     - tuning bench dac_step rows; open (issue of the soft start and the DAC steps)
   * - S-6
     - Carries fall to 0.58 LSB at slow and the ref_hi follower has 93 mV across it.
     - DAC steps at slow
     - Matched switches in the series arms, 0.19 V across the followers.
     - dac bench carry and excursion rows; open (pending dac_excursion)
   * - S-7
     - A loss in the cycle of the search's done pulse hangs the search.
     - hangs the IP
     - Result held until taken, cal_fail after thirteen windows.
     - logic bench cases of the third review's T-8
   * - S-8
     - loop.locked counted tracking as locked, and the sign test had no floor on the size of a
       correction.
     - a met row that can pass a loop still settling
     - The locked state through both windows, the code within 2 codes, the static correction
       within 94 ppm, and each ten-cycle correction at least half of Icp times the lead.
     - loop bench; tests/test_loop.py test_settling_figures_fail_a_code_walking_at_the_tracking_ki,
       test_settling_figures_fail_a_static_correction_over_the_offset_budget and
       test_transistor_figures_judge_the_size_of_each_correction; tests/test_loopmeasure.py
       test_sign_errors_weak_pump (a tenth of the charge fails); the oscillator fit read once its
       amplitude loop has settled is open (fit-loading)
   * - S-9
     - Relock takes up to 2.4 us in the model.
     - fails relock_time
     - A design change that brings relock under 1.6 us.
     - relock rows; open at fast (pending relock_time, six logic attempts)
   * - S-10
     - The model's pump forgets within a cycle and is fitted from alternating pulses only.
     - fails frequency_step_agreement
     - The pump repaired first, the model's pump fitted from held and alternating leads, both runs
       frozen at the same code.
     - agreement rows; open (pending frequency_step_agreement, phase_step_agreement)
   * - S-11
     - The tuning bench read bands before they settled.
     - binding tuning rows unmet in CI
     - Every band read once settled and checked between windows.
     - tuning bench in CI run 1b562cd, every reading settled or read again; its cost is open
       (tuning-cpu)
   * - S-12
     - CI took 401 CPU minutes and 71 minutes on 8 cores.
     - CI near its limit
     - Loop bench under 45 CPU minutes a corner, the whole run under 60 minutes.
     - CPU table in the README from CI run 1b562cd (5266 s, 566 CPU minutes, loop bench 51 to 54
       CPU minutes a corner); open (ci-cpu, tuning-cpu)
   * - S-13
     - Devices see up to 1.73 V over a start-up.
     - device stress
     - A soft start of the tail's ceiling.
     - tuning bench's device-voltage row; open (pending oscillator_device_voltage)
   * - S-14
     - The model's bandwidth rests on a pump gain of about 3 at 10 ps.
     - fails the bandwidth rows on a linear pump
     - Icp times R re-centred from the measured linear gain, the pump's spread counted in the ±20 %
       product.
     - bandwidth rows; open (pending bandwidth_low, bandwidth_high, peaking), after the pump's
       repair
   * - S-15
     - At slow, 1.14 V and -40 C the clock common mode left the divider's tails in triode, and the converter stopped.
     - no div, no logic clock
     - Clock common mode at 3/4 of vdd, DC-coupled converter.
     - chain bench rows at that crossing
   * - S-16
     - Spur figures rest on an unsettled oscillator gain; the bandwidth read as "not read".
     - spur about 7 dB optimistic, bandwidth miss hidden
     - Spur rows say so; bandwidth written as missed, 7.08 MHz at tt.
     - README and datasheet results; pending bandwidth_high, spur-kvp-unsettled
   * - S-17
     - With slow transistors and fast passives the range started at 4.891 GHz.
     - a 152.34 MHz reference cannot lock there
     - Bank unit plates 4.16 um, switch 6.5 um, fixed capacitor recentred.
     - crossing bench rows at both crossings
