Design notes
============

Each entry is a failure met while designing, with its cause and its fix. Figures come from the
schematic runs named in each block's testbench unless a note says otherwise.

bias
----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - bias_ok stayed low at the fast corner
     - the 0.5/20 um pull-down sank the whole 5.9 uA sense current at -40 C
     - pull-down lengthened to 40 um
   * - DC checks of the bias testbench read a dead core
     - the operating point is taken at t = 0 of a ramped supply (0 V)
     - supply held flat before those checks

dac
---

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - vref_hi follower offset of 67 mV and steps up to 4 LSB
     - a plain NMOS pair had only 10 mV of headroom at a 1.1 V input
     - NMOS level-shift followers on both inputs
   * - follower output resistance of 45/35 ohm (tt) and 86/58 ohm (slow)
     - NMOS at low drain voltage and the output PMOS near triode at 0.1 V
     - folded-cascode first stages with weak-inversion devices (2.8 to 12.8 ohm)
   * - minor carries about -0.28 LSB
     - a 37 ohm switch in series with a 60 kohm leg
     - one unit of every 2R leg shortened by the mean switch resistance
   * - open: 0.72 LSB overshoot of a mid-scale step at the slow corner
     - reduced phase margin of the reference followers (loop gain not yet simulated)
     - none yet
   * - open: bias and dac draw 0.71 mW at tt against 0.7 mW in the power budget
     - 60 uA output stages in both reference followers
     - none yet
   * - toggling the code every 12.8 ns moved ref_hi from 1.1 V to 0.57 V and vdac by 223 LSB
       beyond its two levels at 511/512 (dac bench, tt, first cut)
     - each leg's 60 um PMOS and 40 um NMOS shared a gate and shorted the rails through about 80
       ohm, and the binary major carry swapped 512 LSB against 511
     - 15 unary legs of 40 kohm for d9..d6 through a thermometer decoder and a six-bit R-2R of
       20 kohm units for d5..d0, so a carry swaps 64 LSB against 63; 1.15 kohm switches whose
       shared gate swings past both rails, half-size dummies for the gate charge, 15 pF on each
       rail and a 1.2 pF Miller capacitor in each follower
   * - open: the excursion was 1.12 LSB at tt, 1.43 at slow and 1.06 at fast against 1 LSB
       (own row dac_excursion)
     - the followers' output impedance rises to hundreds of ohms from 1 to 20 MHz and rings with
       the rail decoupling at each lsb current step
     - ten attempts (rail decoupling 5 to 40 pF, lsb units of 20 and 40 kohm, a 20 fF delay
       match, a 3.9 pF output), then each rail's 15 pF split into 3 pF on the rail and 12 pF behind
       600 ohm, which damps the ringing with the same area and no current: 0.85, 1.05 and 0.72 LSB
       at tt, slow and fast, still over 1 LSB at slow; a follower with a low-impedance output stage
       is next
   * - the span at slow was 0.306 to 0.970 V with varactor B's 400 kohm divider on the ladder's
       32 kohm output
     - the ladder's output resistance against the divider
     - sixteen 40 kohm branches give a 2.5 kohm source, so the divider costs 0.6 % of the span:
       0.347 to 1.094 V at tt, 0.329 to 1.040 V at slow, 0.364 to 1.148 V at fast
   * - the dac bench's static sweep took 150 to 160 CPU seconds at slow and fast
     - ngspice falls back to gmin stepping at nearly every code there
     - the static levels come from one backward-Euler transient that holds each code for 1 us, within
       0.002 LSB of the sweep; 65 to 89 CPU s a corner


pfd and sampler
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - up and dn overlapped by 350 ps or more
     - the kit flop takes about 260 ps from its reset pin to Q at tt
     - up and dn are gated off by a cut latch set from the buffered Q outputs and held until both
       flops have cleared (111 ps at tt, 151 ps at slow)
   * - the lagging output became a runt at +-50 ps
     - an and-or-invert cut latch was faster when one flop was already set
     - the latch is set from buffered Q through a strong NAND2 and an inv_4
   * - the pulse vanished through the three output stages at slow
     - slow Q edges into a weak gating NAND
     - Q buffered, nand2_2 gate, each stage sized p/n 2
   * - 20 to 45 ps of skew between up and upb
     - cross-coupled aligners added hysteresis
     - aligners removed, pass gate of 0.5/0.5 um in the complement path
   * - the sampler's decision stuck at its last value at -20 ps
     - the decision window closed after the requests had dropped, and the NOR arbiter was slow
     - requests stretched until both inputs are low for about 100 ps, NAND arbiter, grant taken only
       while both requests are high (zero at -1, -2.5 and -0.5 ps at tt, slow and fast)
   * - open: dn overlap of 151 ps at slow against 150 ps, pfd current 109 to 128 uA against
       0.1 mA, gain near zero 1.3 to 1.8, ref_missing 19.6 to 20.05 ns after the last real
       reference edge against 19 ns
     - the cut timing depends slightly on which flop fires first, and the counter flags on the
       third divided edge
     - none yet
   * - open: at slow the decision node is still at 0.2 to 0.9 V one nanosecond after leads within
       about 8 ps
     - the grant inverters let both latch inputs go partly active while the arbiter is undecided
     - none yet; a filter that blocks both grants while undecided
   * - reset pulse 155 ps at slow in lock with the pump as load, against 150 ps
     - slow output fall of the pfd
     - output NMOS 2 um and complement PMOS 5 um: 103 ps at tt, 139 ps at slow, 75 ps at fast
       (spur bench)
   * - a retimed copy of the missing-reference flag was needed for the logic
     - the raw flag is clocked by div rising and cleared by the reference, so it can change near
       the logic's edge
     - the raw flag (pump_hold) holds the pump at once, and a kit flop on the falling edge of
       div gives ref_missing to the logic


chargepump and propfilter
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - sink-control amplifier could not reach the sink gate
     - the sink gate sits at 0.29 to 0.34 V in weak inversion, which put the amplifier's input
       pair in triode
     - NMOS follower level shift and a Miller capacitor around follower and sink
   * - Icp of 196 uA instead of 210 uA
     - the first current reference held 0.24 V across its resistor and its input pair was in
       triode
     - reference moved to 2/3 of VDD with an NMOS-input amplifier driving the PMOS master
   * - PMOS steering switch dropped 0.107 V
     - 8 um switch
     - widened to 12 um (about 50 mV)
   * - dn steering reached only 0.35 V within a 120 ps pulse
     - kit NOR2, NAND2 and buffer took 90 to 130 ps
     - one custom NAND/NOR stage a steering line
   * - open: at the slow corner the charge per cycle grows about twice as fast as the pulse
       width (2.2 times tt at 10 ps)
     - steering edges and the discharge of the diodes' source nodes take most of a 120 ps
       reset pulse
     - a 150 ps reset pulse brought it to 1.26 times at 10 ps in a trial; not yet adopted
   * - open: at the slow corner with both outputs at 0.94 V the source falls 45 %
     - 0.15 V of source headroom at 1.14 V
     - none yet
   * - open: with the outputs 0.29 V apart the sinks differ by up to 29 % from their sources
     - weak-inversion sinks with strong drain-induced barrier lowering
     - none yet
   * - the pump's gain changed by 20 % in a testbench
     - two pumps shared one set of input drivers, so the steering edges were slower
     - each pump has its own drivers, and the detector must give edges like a kit inv_4
   * - with the path on the filter a sink differed from its source by up to 29 % (first cut, vp
       and vn 0.29 V apart)
     - each loop held its dummy at the filter's common mode, so the sink's drain moved by half
       the split between states
     - each loop holds its dummy at the node its sink draws from (loop 1 at vn, loop 2 at vp);
       sinks 320/2 um
   * - the sink rose 25 to 40 % during a 1 ns pulse on the filter
     - while the path was on the filter the bleed alone charged the dummy node, and the dummy
       diode's gate kicked it
     - the bleed is steered to ground while its path is on the filter, and each dummy node has
       1.2 pF; the reading moves under 0.4 % over the pulse
   * - with vn at 0.94 V at slow the source into the dummy fell to 89 of 186 uA
     - the loop amplifier's NMOS inputs left saturation, so the dummy rose 145 mV above vn and
       starved the source
     - PMOS mirror loads 10/1 um
   * - the source's current moved 6.5 % between 0.66 and 0.94 V at tt
     - short sources and 50 to 80 mV across the steering switch
     - sources 1152/2 um with the master and bleed scaled, steering switches 24 um
   * - open: with vp and vn 0.28 V apart a sink is about 3 % below its source (rows sink_excess
       and sink_excess_nominal)
     - the source's drain steps by the split at every steering edge; its output conductance and
       its kick on the shared 5 pF gate line give about 3 % each
     - attempts: bleed steered off the dummy (-7.3 %), dummy capacitors (-7.5 %), 2 um sources
       with a 5 pF gate line (-3.5 %); 4 um sources reached -1.35 % at tt but double the area
   * - open: the charge a cycle is 1.7 to 5.8 times Icp times the lead from 50 to 5 ps (rows
       pump_gain_5ps to pump_gain_50ps)
     - the steering takes about 80 ps, as long as the overlap, so a short pulse is only partly
       steered, and the internal nodes recharge for about 2.5 ns after each pulse
     - attempts: 60 um diodes with 2 um sinks, steering gates doubled, pfd output stages
       doubled, pfd fall strengthened; none moved the gain into 0.8 to 1.2
   * - the common mode sat 27 mV lower in hold than in lock and dipped 63 mV when the reference
       stopped
     - the half-width sense gates follow the higher node, and the amplifier's tail was 25 uA
     - the amplifier senses vp and vn through two 200 kohm rppd with 0.15 pF across each and
       runs a 200 uA tail; the common mode now moves 3 to 4 mV from lock to hold
   * - holdover 320 ppm at slow with a symmetric filter
     - the oscillator's vn sub-pair puts about 2.2 pF behind 2 kohm on vn, so vn decayed with
       about 25 ns against vp's 11 ns
     - the filter's own vn capacitor is removed, so vn's capacitance comes from the oscillator's
       network (68 ppm at slow); the filter is now asymmetric
   * - open: holdover 411 ppm at fast (row holdover)
     - the offset between the sampler's zero and the pump's zero leaves 17.3 mV of v(vp)-v(vn)
       in lock, 378 ppm that hold releases
     - three filter attempts leave this term untouched; it sits in the pfd, sampler and pump


oscillator
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the vn sub-pair of varactor A never formed a channel
     - with the tank on its source and drain and its gate on vn, its mean Vgs is about -0.4 V
     - its gates are coupled to the tank through cap_cmim and biased from vn through rppd, with
       source and drain held at vdd/3 inside the block (slopes +207 and -206 MHz/V at tt)
   * - open: the common mode cancels only at tt (-44 MHz/V at slow, +35 MHz/V at fast)
     - the vp sub-pair sits at VDD - vp and the vn sub-pair at vn - VDD/3, which match only at
       1.2 V
     - none yet; a fixed voltage of 1.6 V - VDD would be needed
   * - a single varactor B gave a 10:1 slope spread over 0.35 to 1.1 V
     - its C-V step is centred near vdac = 0.75 V and its gate cannot rise above vdd
     - three segments (gates at 0.7 V and 1.0 V, and one with source and drain at 0.75 vdac),
       which leaves a spread of +-31 % at tt
   * - open: smallest DAC step 24.6 kHz at slow and 24.0 kHz at fast against 25 kHz
     - the same C-V shape
     - none yet; dac_step_min stays pending
   * - 1.44 to 1.49 V across tank devices at tt with a 4 mA tail, and 1.503 V at fast in bands 15
       and 16 with 2.5 mA
     - the tank at VDD with its swing on top reaches every NMOS bulk on the tank
     - tail cut to about 2.5 mA; open at fast (band-dependent tail or amplitude control)
   * - no start-up at 3 mA with a 16 um pair
     - the tank loses more with bank units on
     - pair widened to 64 um
   * - a tank kick by .ic drives a large current through the coil
     - the coil is a DC short between the forced nodes
     - the oscillator testbench uses a 1 mA, 100 ps current kick; the loop bench still starts
       the tank by .ic, which only sets its first cycles
   * - bands 0 to 12 did not start at slow, 1.503 V across a device at fast (first cut)
     - one fixed 2.3 mA tail cannot give start-up margin at slow and a limited swing at fast
     - amplitude control: two NMOS followers ac-coupled to the tank, their gates 6 % of VDD
       below a replica follower at VDD, drive an error amplifier (10 uA) that integrates on 0.15
       pF and opens a PMOS switch adding up to 80 uA to a 30 uA floor in the tail reference
       (tail 60 units, 1.8 to 6.6 mA with 50 uA in); the loop settles where the tank's peak is
       about 6 % of VDD plus the detector's own drop above VDD
   * - first amplitude loop: limit cycle of about 9 ns, swing 0.17 to 0.39 V at tt
     - 0.2 pF detector hold discharged at 25 uA (0.125 V/ns) behind a 55 fF integrator
     - 80 fF hold, 10 uA error amplifier, 0.3 then 0.15 pF integrator
   * - swing 0.26 to 0.30 V a side, 1.50 V at fast, with the detector 10 % of VDD below the
       replica
     - detector drop larger than estimated
     - 6 % of VDD: settled peak 1.40 V at tt (the fast and slow figures are below)
   * - start-up loop gain 1.99 at tt and 1.80 at slow in band 0 (64 then 96 um pair, 4 um
       switches, 70 uA ceiling)
     - band 0 carries every bank unit's switch loss; gm/Id of the pair low at 2.7 mA a side
     - pair 128 um, ceiling 80 uA, bank switches 6 um (about 110 ohm): 2.07 at slow with the 4
       um switches, 2.81 at tt in the final run
   * - varactor B: in a run with vdac stepped, its high-code segment lagged vdac by about 2.5 ns
     - the 400 kohm divider to vdac_low with the segment's own capacitance
     - 85 fF across the upper 100 kohm, so the divider is compensated; its dc load on the DAC is
       unchanged
   * - varactor B slope fell to a third near vdac = 0.8 V
     - no segment centred between 0.55 V and 1.0 V
     - a fourth segment with its gates on the tank and source and drain on vdac (centre near
       0.75 V); widths rebalanced, DAC range from 55 MHz back to about 40 MHz at 5.0 GHz; the
       slope still spreads 32 % at tt
   * - varactor A common-mode residue +65 MHz/V at tt and +103 MHz/V at fast (Kvp 185 and 216
       MHz/V)
     - the vn sub-pair sits at a lower source-bulk voltage (VDD/3 against vp) and sees the tank
       through its coupling capacitor
     - vn sub-pair 35 to 54 um, vp sub-pair 30 to 27.6 um; coupling capacitors 1.0 to 0.5 pF,
       which puts the vn pole near 80 MHz so that a vn step settles within the bench's 8 ns; +12
       MHz/V at slow and +54 MHz/V at fast at 46 um, +7 and -61 MHz/V at tt at 54 um
   * - the tuning bench stopped with "timestep too small" 32 ns into both band sweeps at tt
     - ngspice with KLU at a band edge (reproduced with the edge moved by 0.37 ps and with 0.1
       ohm in the supplies)
     - the default sparse solver, which runs through
   * - 1024 operating points of the DAC took about 1.3 s each
     - each op starts from nothing and goes through gmin stepping
     - one dc sweep of a code source whose bits are decoded by behavioural levels behind kit
       buffers
   * - windows after multi-bit band edges drifted by up to 5.5e-3 at tt
     - the bank units' plates recharge through 50 kohm when a bit turns them off
     - 2 ns more settling per band bit beyond two that flips at once
   * - the tuning sweep read each band 0.8 to 2 ns after a band change, 1.4 to 3.9 MHz low at tt,
       and its drift check within one window could not see it
     - the amplitude loop rings for about 30 ns after the start (about 16 ns a period) and settles
       over 3 to 12 ns after a band change, the longer the more bank units switch: in a dev run of
       the new bench at tt, two 1.2 ns windows still differed by 2000 ppm 6 ns after the start, by
       6000 ppm 2 ns after a change of four units and by 7600 ppm 2 ns after a change of eight
     - the bands read in Gray order within each half of the band word, so that each change flips
       one bit, 30 ns after the start and 3.5, 5, 7 and 12 ns after a change of bit 0, 1, 2 and 3;
       each reading may move by at most 5e-5 between two 1.2 ns windows, which the old window
       fails; open: in the runs of commit 5ff89e9 11 (tt), 8 (slow) and 19 (fast) of 64 readings
       still moved by up to 104, 260 and 172 ppm, so the figures read from them are withheld
   * - the slope against vdac from a staircase of the code rising in band 24 and from one falling
       in band 12 differed in shape by 27 % at tt (dev run, schematic)
     - varactor B's high-code segment sits on vdac_low, whose 100 and 300 kohm divider is not
       compensated for the segment's capacitance: with vdac moving 20 mV/ns, vdac_low lagged
       0.75 vdac by 80 mV, about 5 ns
     - the divider compensated (285 fF, see below): the staircases up in band 20 and down in band
       12 agree within 6.2 % at tt (tuning bench, signoff sim on commit 4b2677a), and the
       bench prints the DAC steps, 22.98 to 52.14 kHz, against 25 to 50 (open, dac_step_min and
       dac_step_max); slow and fast not run
   * - the staircase bands chosen from the small-signal resonance at rest fell partly above the
       covering bands (band 24 at tt)
     - the settled swing runs about 1 % above the resonance at rest
     - the resonance taken 1 % higher and the bands chosen 30 MHz inside the covered span
   * - the test of the staircase's pairs read the slope up to 8 % off at the ends
     - vdac was averaged over the whole window, the frequency over its whole cycles
     - vdac averaged over the same cycles
   * - the tuning bench cost 70 CPU minutes at tt (run of commit 5ff89e9) against 20
     - the DAC (122 transistors and 56 kit cells) takes about 69 % of each time point's CPU (4 ns
       dev runs at tt: 27.4 s with it, 8.4 s with vdac from a source), and 64 settled readings with
       their start-ups need about 570 ns of transient at 4 ps
     - open (tuning-cpu); the bench now runs in signoff with chains of eight bands, three runs
       side by side: 62 CPU minutes and 23 minutes of wall time at tt (signoff sim on branch
       tuning-signoff), 772 ns of transient; the profile below leaves no option that was shown to
       keep the readings
   * - the tuning bench's dc sweep of the DAC code stopped with "timestep too small" at code 27 at
       slow and at code 51 at fast (runs of commit 5ff89e9)
     - not found
     - open (dac-sweep-slow)
   * - the readings passed the check between their two 1.2 ns windows 1 to 2.5 ns after a change
       of one band bit, yet still moved towards their final value by up to 146 ppm (bit 2), 61 ppm
       (bit 1) and 68 ppm (bit 0); dev run at tt of eight band changes of one chain with the DAC,
       16 ns after each change (schematic)
     - a tail of about 10 ns after each change, a few ppm a window, which two adjacent windows do
       not see
     - settle times taken from that run: 26 ns after the start and 4, 7 and 10 ns after a change
       of bit 0, 1 and 2, where the run had every reading within 17, 48 and 37 ppm of its value
       16 ns after the change; the bands read in chains of eight (bits 3 and 4 held), so no change
       flips bit 3 or 4, and the start-up costs eight 26 ns starts
   * - attempt at a faster amplitude loop: 20 kohm and 40 kohm in series with its 0.15 pF
     - dev runs at tt with vdac from a source, same eight changes: the check passed 14 and 13.5
       ns after the start against 20 ns, but the readings came within 2e-5 of their final value
       only 26 and 27 ns after the start against 23 ns, and the tails after band changes stayed
       (bit 2: 141 and 139 ppm 1 ns after the change against 146)
     - not taken; the tail is not the amplitude loop's ringing
   * - varactor B's vdac_low followed vdac at 0.39 (vdac 0.35 V) to 0.52 (1.1 V) above 30 MHz
       against 0.75 at dc, with a corner near 10 MHz; ac dev runs at tt with the tank at rest
     - the high-code segment with its junctions is 81 to 134 fF, against the 28 fF that the 85 fF
       across the upper 100 kohm was sized for
     - 285 fF across the upper 100 kohm, three times the segment's 81 to 109 fF over vdac 0.95 to
       1.1 V where its slope lies; the ac runs then give 0.68 to 0.78 above 30 MHz, and vdac
       carries about 26 fF more
   * - a dc sweep of the DAC code with varactor B's network as its load (the dac bench's load)
       went through gmin stepping at most codes in a dev run at slow, stopped by hand after 12
       minutes, and a sweep whose code steps flip one bit each (Gray order) did the same in a dev
       run stopped after 1 minute; at tt the sweep ran through in 135 s of wall time
     - not found; singular matrix warnings in the bias block's rppd string come first
     - open (dac-sweep-slow)
   * - profile of a 4 ns chain run at tt (ngspice rusage, three runs side by side): device load
       80 % of the transient time, factoring 12 %, solving 2.5 %; 1095 time points at the 4 ps
       ceiling and 3.3 Newton iterations a point; 26.3 s with the DAC and 9.1 s with vdac from a
       source
     - every time point evaluates the DAC's 122 transistors, 56 kit cells and rppd ladder, static
       as they are at codes 0 and 1023
     - a ceiling of 8 ps halved the time points but raised the iterations to 5.6 a point (25.9 s
       against 31.1 s for the whole run) and would read every band 0.5 % (25 MHz) low against
       0.13 %, a bias that cover_low and cover_high take whole, so the ceiling stays 4 ps; gear
       (order 2) at 4 ps took 1320 points and 30.6 s; reltol 2e-3 took 25.2 s and KLU 22.7 s, but
       no run compared their readings with the default, and KLU stopped an earlier bench at a band
       edge, so neither is taken
   * - the range's low end missed 4.875 GHz with slow transistors and fast passives: band 0 at
       code 0 read 4.891 GHz at 1.14 V and -40 C (crossing bench, `signoff sim` at slow with
       temp -40, before this fix); fast transistors with slow passives at 1.26 V and 125 C read
       5.171 GHz at band 31 and code 1023 against at least 5.125
     - the range was placed between the project's three corners, which pair slow transistors
       with slow passives. Fast passives shrink the MIM capacitors, and slow, cold transistors
       add the least device capacitance, so the low end passes 4.875 GHz
     - the bank swing grew and the range was centred between the two crossings. Ac dev runs at
       rest (the tuning bench's start-up deck; its resonance lies 0.7 to 1.4 % below the settled
       transient) gave, for unit plates of 4.16 um with the switch at 6.5 um: 4.815 GHz at
       band 0 (4.855 before) and 5.119 at band 31 (5.100 before) with the fixed capacitor at
       16.98 um, and 4.799 and 5.094 at 17.14 um, which is taken. Its smallest band overlap at
       slow at rest fell from 41.3 to 35.8 %, and band 0's start-up gain at slow from 2.15 to
       2.10. The crossing bench then read 4.833 GHz (at most 4.875) and 5.166 GHz (at least
       5.125), `signoff sim` of the crossing bench on this commit, schematic


dividers
--------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - nothing divided with the clock pair DC-coupled to the tank
     - at a common mode of VDD the pair's source fell to 0.1 to 0.2 V, so the off side stayed on
     - AC coupling, with the gates biased near 0.7 V
   * - the latch did not hold
     - 4 um devices gave a hold-loop gain below 1
     - 12 um sense and clock devices, 16 um hold devices
   * - a perfectly symmetric divider stayed balanced after power-up
     - a simulation has no noise to tip it
     - one master load resistor is 13 ohm longer (about 10 mV of offset)
   * - start-up of 13 ns
     - an RC filter on the tail mirror's gate charged 450 fF from 50 uA
     - filter removed
   * - d2 did not reach the rails, and its duty was 56 %
     - cml2cmos gain of about 1.7 at 2.5 GHz, unequal pull-up and pull-down
     - wider first stage, second-stage PMOS 3.2 times the NMOS
   * - first TSPC toggled only to 3.5 GHz at slow
     - undersized devices
     - upsized (4.4 GHz at slow)
   * - no divided edges in the whole transistor loop at tt, and at fast with a 0.1 V tank a
       0.02 V latch swing
     - the chain was designed for a 0.45 V tank, while the real tank swings 0.14 to 0.27 V a
       side, and the coupling ratio was 0.65 with 500 ohm loads
     - coupling capacitors of about 155 fF, 800 ohm loads, cml2cmos widened 1.5 times
   * - the chain stopped at slow transistors, 1.14 V and -40 C: d2 sat at a rail and div had no
       edge at 4.3, 5.0 and 5.9 GHz, tank at 0.186 V a side (`signoff sim` of the chain bench at
       slow, temp -40, on the tree before this fix: ratio error 1 at every frequency)
     - i_div fell to 30.9 uA against 49 at tt (operating point of the bias block, dev run), and the
       clock common mode, i_div times 3.6 kohm above the mirror diode, fell with it to 0.69 V, so
       the tails sat at 43 mV in triode. The divider still halved the clock (its own outputs read
       2.000), but at 0.19 to 0.21 V peak differential. The self-biased inverters of cml2cmos, at
       mid-rail with both devices near threshold, could not convert that at 2.2 to 3 GHz
     - first trials on a short dev deck (divider, converter and two tspc, i_div from a source of
       the corner's value): the common mode drop lengthened to 24, 32 and 40 um converted 4.3 and
       5.0 GHz but not 5.9, and at 32 um the divider ran free of the clock at slow and fast at
       125 C (ratios 1.47 to 2.37), where i_div reaches 57 to 83 uA and the gates sat within
       0.1 V of vdd. 30 tail units in place of 20 helped only at 4.3 GHz. The fix holds the clock
       common mode at 3/4 of vdd from an rppd divider, and replaces the converter's first stage
       by two pairs that take the divider's levels DC-coupled into pmos mirrors. A first sizing
       (mirror pmos 2 um, tail 0.7 um) converted on the short deck but stopped the first tspc at
       5.9 GHz in the chain bench (d2 reached only 0.89 V); mirror pmos 3 um and tail 1 um give
       d2 of -0.06 to 1.20 V there and met the chain rows (`signoff sim` of the chain bench at
       slow, temp -40, ratio error 0 at 4.3, 5.0 and 5.9 GHz, 704 CPU s). The short deck with the
       final sizes divided at 0.15 V a side at 5.9 GHz and up to 6.2 GHz cold, and at slow and
       fast 125 C, tt and fast -40 C. The converter draws about 0.54 mA at tt on the short deck,
       output driver included, against the plan's 0.5 mA. The start-up from a supply ramp at
       this corner (benches/chain_startup_tb.sp) and every other bench were not run on the final
       circuits (pending rows chain-startup and chain-reruns)
   * - CI on f98646b: no operating point for the ten-cycle loop deck at every corner and for the
       holdover's oscillator deck at tt and 125 C (ngspice stopped, source stepping failed, every
       node NaN)
     - the converter's pairs, now DC-coupled, carry the divider's balanced operating point to d2
       with a gain of thousands, so Newton's method had no firm level for d2 and the tspc chain.
       The chain bench and the oscillator fit still found theirs. On a copy of the loop deck at tt
       (band 16, code 512, 0.2 ns runs): the former converter found it; removing the weak latch
       found the holdover deck's but not the loop deck's; .nodeset on b_p, b_n and d2 did not
       help
     - those two decks start the divider latched, .ic v(d2_p) at vdd - 0.05 V and v(d2_n) at
       vdd - 0.4 V, beside the tank's .ic (benches/fit.py, divider_start). The loop deck's 30 ns
       timing run at tt then ran to its end (308 CPU s, four div edges 6.39 ns apart, tank
       5.010 GHz, dev run)

outbuf
------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - AND swing only +-0.2 V
     - the gate's tail node sat at 0.15 to 0.25 V because the top devices needed a large Vgs
     - wider devices and a 0.6 V clock swing
   * - duty 46.7 to 48.3 %
     - unequal gate paths and drain loads
     - both paths driven from the retimed enable pair, dummy drains on the unused side
   * - runt pulses down to 10 % of a period
     - the second latch's output (1.2 kohm into 70 fF) was still moving when the clock rose
     - second latch at 600 ohm and 1 mA, 8 um enable devices in the gate
   * - first latch leaked in hold
     - a +-0.4 V clock left 70 uA in the track pair
     - clock swing of +-0.5 to 0.6 V
   * - open: a 1 to 2 ps window of enable phase still gives a 57.5 ps pulse (28.8 % of a
       period) at tt
     - the first latch regenerates at 15 to 25 ps an e-fold against about 50 ps available
     - none yet; the gate_pulse row stays pending

logic
-----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the cosimulation vectors could not carry the register port
     - the library built by vlnggen shifts a 32-bit integer, so a vector holds at most 32 bits
     - the preset straps are dropped, so the register port fits in a 21-bit input and a 32-bit
       output vector, and benches preset the loop through the registers
   * - vlnggen wrote a library named .so
     - it names the output after the first .v file, and the sources are .sv
     - the make rule renames it
   * - a failed vlnggen build exited 0
     - ngspice returns 0 from the script
     - the make rule tests that the library exists
   * - the cosimulation check failed 9 of its checks on the current logic
     - its scenario predated the staged acquisition, lock on the running sum and the return to
       track: split pairs after the override ended the Ki stages before its up and down runs, the
       code then stood still long enough for lock, and a locked loop returns from a hold to track
     - the scenario moves the code at the first stage right after the override, expects track
       after the stages, lock once the code has been still 64 cycles, a return to track and
       1/16 code a decision after the pull-in, and fails a check whose reading is missing
   * - a running 64-cycle sum swept through balance on its way from one side to the other and
       declared a false lock during pull-in
     - one sum over the whole window
     - balance is judged on each 32-cycle half
   * - relock took 2.14 to 2.60 us at 9 of 16 return phases in the logic bench
     - the tracking integrator moved the code one step during pull-in, 0.5 ps of phase against
       0.2 ps of jitter
     - the integral path waits out the pull-in after a return from hold: 1.33 to 1.79 us
   * - after a hold, acquisition stepped Ki down 300 codes from its target and lock took more
       than 8 us
     - pull-in decisions counted as the code arriving
     - after a return, acquisition waits for a decision pair in the direction it was moving
       before the loss
   * - the Ki stages took 1.6 to 2.5 us
     - four reversals a stage
     - two reversals a stage: 0.9 to 1.5 us
   * - the search could not judge band 0
     - band 0 is never a trial of the binary search, and the 2 % check needs a measured count
     - band 0 gets a window of its own
   * - a band step moved the code by at most 255 codes while a band is about 640 codes
     - an 8-bit BAND_STEP register counted single codes
     - BAND_STEP counts four codes a unit, reset 160 (640 codes)
   * - acquisition from mid-scale to code 980 took 3.93 us against the plan's 3.4 us (logic
       bench, nominal loop)
     - for the first 0.44 us after the pump is released the decisions point the wrong way while
       the phase pulls in
     - none; lock from reset stays at 40 to 44 us
   * - relock took 2.40 us at fast with two of 16 returns not locked within 2.4 us, and 2.00 and
       2.22 us at 152.34 and 160.16 MHz (model bench, commit 9a16cde); the third recorded attempt
       at relock, after the wait for the pull-in (above) and the pump's gain (model)
     - the pull-in's tail is slow where the pump's charge a cycle is near Icp times the lead
       (large leads) instead of about 5 times it (small leads): in a dev run of the model's relock
       run on the fits of the fast corner, v(vp)-v(vn) relaxed from about -250 mV to its locked
       +25 mV with a time constant of about 0.25 us after every return; the wait then ended at the
       first split pair while the tail was still one-sided, so the code left the boundary it had
       dithered on and at 23/4096 code a decision took 0.3 to 0.9 us to come back; the logic
       bench's new case, the target moved by one code during the loss and a return at 15/16 of a
       period, relocked in 2.75 and 2.37 us
     - in track the code is pushed 256 codes the way the first pairs point until a pair splits or
       turns, and then put back exactly as held; the integral path stays frozen until a split pair
       after the turn, or 24 cycles after it, while the push's overshoot settles, and then tracks at
       1/16 code a decision until lock and at the KI register after it (rtl/sequencer.sv,
       rtl/integrator.sv); lock detection is unchanged; `signoff sim` of the model bench on commit
       21996c2 gave a worst relock of 1.45 us (tt), 1.31 us (slow) and 1.49 us (fast) at 156.25 MHz
       and 1.44 and 1.58 us at fast at 152.34 and 160.16 MHz, 1.28 us at slow at 152.34 MHz and 1.45
       us at tt at 160.16 MHz, every return locked, with lock from reset at 40.6, 39.0 and 39.4 us,
       bandwidth at 2.66, 3.85 and 3.01 MHz and peaking at 0, 0 and 0.08 dB as before (lock 41.7 and
       37.5 us in the last two); tt at 152.34 MHz and slow at 160.16 MHz were not run; logic bench:
       the 16-phase case 1.23 to 1.73 us (1.31 to 1.77 us before), the residue case 1.81 and 1.59
       us; tried in dev runs of the model's relock run on the bench's fits and not taken: the wait
       ending at the turn with tracking at 23/4096 (2.38 us at fast where the held code was one
       off), a wait of 8 cycles after the turn with 1/16 code a decision until lock (1.44 us at
       fast, but at slow the overshoot's pairs moved the code by 3 codes and one return did not lock
       within 2.4 us), 1/16 code a decision only until the running sum first balanced (one return at
       fast stayed a code off and did not lock), the acquisition's stage rule from 1/16 code down
       (six returns at fast did not lock), and 1/16 code for 32 cycles then 1/64 (three did not lock
       at fast)


model
-----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the excess phase floated to 20 rad at t = 0 and then restarted
     - ngspice's transient operating point does not set analysis("static")
     - the phase node is held by 1 S at t = 0 and integrates once time has advanced
   * - the compiled model was built for the host processor
     - openvaf defaults to --target_cpu native
     - the build passes --target_cpu generic
   * - divided edges read from 20 ps samples were off by up to 1.8 ps
     - a few fF of load hold less charge than the truncation control's tolerance, so it never saw
       the edges
     - $bound_step holds the step near each edge and lets it jump between edges
   * - the fitted Kvp differed by 30 % between the two sides of a +-112 mV step of v(vp)-v(vn)
     - the varactor pairs' curvature
     - Kvp is a central difference over +-56 mV, with the oscillator loaded as in the loop
       (divider, enabled buffer, the transistor DAC into varactor B, vp and vn held by the
       filter)
   * - the fitted crossover swung between 1.4 and 3.65 MHz over corners and runs
     - the pump's charge a cycle, counted over a whole cycle with its recovery current, is 1.6
       to 4.5 times Icp times the lead, and the measure scatters
     - none in the model (no hidden trim); the pump's small-lead gain is open (pump_gain rows)
   * - the search never ended in one model run: every phase slip raised ref_missing
     - the missing-reference counter's clear pulse was shorter than the model flops' clock-to-q,
       so a clear was lost when div came just before the reference
     - fast flops in the model's counter; the transistor pfd is not yet checked for the same
       race (pfd-clear-race)
   * - lock dropped 4 times in 60 us in a noiseless model run at tt
     - with no noise, the tracking integrator's code steps make the running 64-cycle sum one-
       sided for about 100 decisions
     - lock and relock runs carry 0.3 ps rms of seeded reference jitter, an estimate standing
       for the sampler's input jitter
   * - the model bench cost about 20 CPU minutes a run
     - seven 4.2 ns transients of the loaded transistor oscillator (about 46 ms a 2 ps step) and
       about 150 model time points a reference cycle set by XSPICE and PWL breakpoints
     - 2.2 ns transients, frequency from 6 cycles, five operating points of the chosen band and
       one cheap probe band: about 13 CPU minutes a run, still over the budget
   * - the model bench stopped at fast in the pump's compliance fit
     - in the long one-sided pulses vp - vn reached only 0.81 V, and the up current there was
       still 85 of 206 uA and not monotonic
     - open: longer one-sided pulses or another compliance law
   * - relock missed 2 us at tt, slow and tt at 152.34 MHz (one of 16 returns did not lock
       within 2.4 us)
     - the pump's small-lead gain of 1.6 to 4.1, and lock fell once while tracking at the reset
       Ki
     - open: the pump's gain (R-9) and the margin of the lock rule at Ki 23
   * - the block fit's small-lead gain, from leads that alternate in sign each cycle, left the
       model at fast with a bandwidth of 1.16 MHz against a fitted crossover of 2.89 MHz, and in
       the loop bench at tt the model followed a 200 ppm reference step about half as fast as the
       hybrid
     - the pump's charge a cycle depends on the last cycle's sign and on vp - vn: in a run of the
       pfd, sampler, pump and filter at tt, +10 ps after -30 ps gave 1.1 fC and +10 ps held for
       four cycles 0.7 to 11.4 fC; from held leads the hybrid's frequency step and the filter's
       settled vp - vn give a gain of about 5 at 5 ps and 3.5 at 10 ps, against the fit's 2.7 to 3.0
     - tried, not taken: each lead held for three cycles with the first not judged (branch
       fit-repeated-leads); at fast the model's bandwidth rose to 3.04 MHz and relock fell to
       1.94 us, but at tt the held cycles scattered (-1.3 and -9.5 fC at -5 ps), the gain read
       1.67 at 5 ps below 3.42 at 10 ps, and the model never locked within 56 us; open: a fit of
       the charge against both the lead and vp - vn
   * - the oscillator fit reads 1.2 % below the settled frequency at tt (5.001 against 5.063 GHz
       at band 19 and code 270, in a 12 ns run of the fit's deck)
     - the frequency is read over cycles 4 to 10 of a 2.2 ns run while the amplitude loop (a
       0.15 pF control node and a 5 ns detector coupling) settles over about 20 ns
     - with the control and detector nodes started at their settled values the first window read
       5.079 GHz and the frequency held within 0.02 % of its settled value from 4 ns on; open
       (fit-loading): each fit would need a settled run of about 170 CPU seconds first
   * - the circuit fault meant for the model, the pump's source master drawn with twice its
       fingers, stopped the model bench at tt in its pump fit instead of moving a row (dev run
       of the model bench on a patched copy)
     - with half Icp the pump's current does not clamp within the fit's 0.79 V sweep (fit error
       0.23), and a bench that stops is no catch
     - the fault halves the filter's two resistors instead: the same dev run gave a bandwidth of
       0.94 MHz at tt against 2.66 MHz without it; the fit's limit stays open (fit-half-pump)
   * - under that fault the whole CI run of fdbe974 did not count the catch: the model bench
       stopped at slow with "lock never rose within 56.0 us", and at fast the block fit found too
       few pump samples near zero differential voltage
     - a loop that never locked was treated as a failed measurement; with the filter's lower
       resistance the long one-sided pulses start 0.18 to 0.20 V from zero at fast, and the
       current at zero was taken only from samples within 0.25 V
     - a run without lock prints its length after reset release as the lock time with
       lock_unlocked = 1, and the bandwidth rows go unprinted when the loop is not locked as the
       tones start; the current at zero comes from the five samples nearest zero when fewer than
       three but at least one lie within 0.25 V (unchanged for the design, which has three or more
       at every corner); the fault is judged on lock_time, which a dev run at slow on the patched
       copy gave as no lock within 56 us; at fast the bench then stopped in the pump's compliance
       fit (the current does not clamp within the 0.79 V reached), so the fault stays in as a
       listed miss, and a second model fault, the pump's source master with 16 fingers, raised
       the bandwidth to 4.03 (tt), 3.30 (slow) and 4.42 MHz (fast) in dev runs on a patched copy


loop
----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - 0.3 us of the settling run took 6 minutes
     - about 700 PSP and rppd instances cost 5 ms an iteration, and the model's step bound of
       4 ps near every edge gave 350 time points a reference cycle
     - step bound of 10 ps near edges, maximum step 100 ps, and only the logic outputs that
       drive a block pass through kit buffers
   * - the first TSPC stopped toggling in the transistor loop at slow, with d2 at 0.88 V at most
     - the loop deck named the DAC's bit 2 net d2, which tied the cml2cmos output to a kit
       buffer holding that bit
     - the DAC's bit nets are named dac0 to dac9 in every loop deck
   * - the first settling run at tt ended still drifting by 17 ppm
     - a 0.5 ns starting error saturated the filter for 0.15 us, and the acquisition Ki wound the
       code up by about 70 codes that it then had to unwind
     - the settling run starts with the reference 200 ps ahead
   * - all ten cycles on transistors counted as wrong corrections at tt
     - the fitted band and code left the held transistor oscillator 3000 ppm slow (6.419 ns
       divided), because the fit deck keeps the output buffer disabled while the loop enables
       it, and the measure compared each period with the reference's
     - the measure takes the correction as the mean of v(vp)-v(vn) over each cycle less its held
       value, because the divided period also alternates by 1 to 3 ps between even and odd cycles;
       open: the fit deck must load the tank exactly as the loop does
   * - the timed transistor run at slow stopped with a time step too small at 12.8 ns
     - a reference edge met the other edges of the run at a whole number of nanoseconds
     - the timed run's reference is shifted off that grid
   * - the tt settling run never left acquisition in 2.2 us although the phase error was under 3
       ps from 0.5 us on
     - in a noiseless loop at its target the decision pairs are all split, and the integrator
       ended a Ki stage only on reversals of one-sided pairs
     - eight split pairs in a row also end a stage (rtl/integrator.sv)
   * - the ten-cycle run failed its own check: the reference stopped alternating
     - releasing the pump's hold in the run kicked v(vp)-v(vn) to -231 mV within 1.2 ns at tt
     - the pump is live from the operating point and a 10 ns timing run places the reference;
       the kick at hold release is open
   * - the hybrid settling run cost 20.5 CPU minutes a simulated microsecond
     - 87 % of the time is device evaluation of about 780 MOSFETs, most in the pfd's and
       sampler's kit cells, at about 160 time points a reference cycle
     - a 20 ps step bound near the model's edges and a 400 ps largest step (6 %); the steps run
       beside the settling run instead of after it
   * - each loop bench corner cost about 100 CPU minutes and 95 minutes of wall time
     - the settling run and the three steps ran one after another in one hybrid run of 3.8 us at
       about 20 CPU minutes a simulated microsecond
     - the settling run ends with its two verdict windows (1.95 us) and the steps run beside it
       from the fitted band and code with the integral path frozen; each step is observed for
       0.4 us, as the proportional responses settle within about 0.2 us
   * - the slow corner's settling run stopped at its start while the steps run started beside it
     - both hybrid runs removed and made the same link to the logic's library at once
     - the library is linked once before the two runs start
   * - the ten-cycle run at slow stopped at 32 ns with a time step too small in the branch of the
       level buffers' supply
     - a bare voltage source fed the kit buffers that hold the band and code, under the sparse
       solver
     - the supply has 1 ohm of wiring and 10 pF of decoupling
   * - with klu in every loop deck, the whole transistor loop found no operating point at tt
     - klu's gmin and source stepping both failed on the bias block and the oscillator's bias
     - the two transistor runs keep the sparse solver; the hybrid runs use klu, which cuts their
       CPU time by about 14 %
   * - the tt settling run of the CI run ended still in acquisition (loop.locked 0)
     - the reference started a quarter period (1.7 ns) behind the divided edge, which wound the
       acquisition's code from 280 down to 200 and back up to 290 before it settled at 270, so the
       last Ki stages had not run by 1.95 us
     - the reference leads the divided edge by 300 ps when the hold drops, placed from the fitted
       drift of code 512 up to the release; open: with that start the runs at tt, slow and fast
       were within 4 ps and 12 ppm from about 1 us on, but still in acquisition at 1.95 us,
       because each Ki stage ends on two reversals of one-sided decision pairs and the code's limit
       cycle takes about 0.5 us a reversal; the reversals are that slow because of the sampler's dead band (below)
   * - the loop bench at slow stopped in the model's step runs ("the phase step began with the
       loop out of lock") in both whole CI runs of this step
     - in the model at slow the loop reached lock at 6.4 us, the integral path froze at 7 us, and
       with the code frozen the pump's static offset kept every decision on one side, so the lock
       detector's one-sided test returned the logic to tracking at 7.8 us, before the steps at 8 us
     - with the integral path frozen through the control register only a rail ends a lock
       (rtl/sequencer.sv); the model's step runs at slow then start from lock
   * - the loop and model benches at fast stopped in the pump's compliance fit
     - the filter's resistors held vp - vn at 0.81 V, where the dn current was still 0.73 of its
       value at 0 V, and single time points of the ammeters' currents carried the trapezoidal
       rule's point-to-point ringing
     - a test current beyond the ammeters carries vp - vn into the clamp, and the currents are
       averaged over 0.1 ns bins
   * - the hybrid settling runs took about 0.5 us for each reversal of the code in acquisition
     - the sampler's decision depends on its last one: in a run of its pfd, pump and filter,
       leads about the pfd's centre after an up decision turned to dn only below about -10 ps at
       slow and -3 ps at tt, and after a dn decision to up only above about +1 ps at slow and
       +3 ps at tt, a dead band of about 11 ps at slow and 6 ps at tt, so the loop's code kept
       moving until the phase crossed the far edge of the band; the block fit's alternating leads
       do not show it
     - at tt the arbiter granted 170 to 210 ps after the later request for leads within about
       6 ps, while the requests were cleared about 146 ps after it, so no grant set the decision
       latch and it kept the last decision; two clear delays of 0.35 ns failed: inside the
       inverter chain it kept the clear on for 0.35 ns after an input rose, so no request was held
       and every decision read up, and as a delayed copy of the idle signal gating the clear it was
       still high from the idle time before the pulses, which left the window as it was; fix: the
       requests are held until div falls, about 3 ns (circuits/sampler.spice); in the same runs
       of the pfd, sampler, pump and filter the band is about 2 ps at tt, slow and fast, and the
       loop bench's settling run alone (1.95 us, dev runs) reached tracking at 1.36, 1.60 and
       1.55 us
   * - with the requests held until div falls, the model bench's block fit stopped at fast at
       all three reference frequencies: a 30 ps lead after a -50 ps lead was decided dn
     - the later pfd output is a pulse of about 60 ps at fast; behind two inverters the a21o
       request latch rose to 0.49 V and fell back, so only one request was high and the decision
       latch, which takes a grant only while both requests are high, kept the last decision; with
       the earlier clear the same pulse met the latch as its clear ended and was held
     - the decision latch takes a grant while its own request is held and the clear is off, so
       the later request is not needed; a request latch of two nand2 gates set from the first
       inverter also missed the pulse at fast, and at slow it rose only to 0.76 V and fell back at
       a 4 ps lead after a -30 ps lead, which turned those decisions dn
   * - midpoint jumps at the ends of the Ki stages, tried in the Icarus logic bench, sent the code
       far off in four of its cases
     - a reversal during the phase pull-in at the start of acquisition was taken as the first turn
       of the code, so the midpoint lay between that and the real turn
     - not taken; with the jump bounded to 32 codes the Ki stages of the bench's cases took 0.59
       to 1.44 us against 0.91 to 1.46 us before, so rtl/integrator.sv keeps its stage rule until
       the sampler's dead band is repaired
   * - with the sampler repaired the settling runs still judged no lock at 1.95 us
     - the runs reached tracking at 1.36 us (tt), 1.60 us (slow) and 1.55 us (fast), with the
       phase error -0.4, 5.0 and -4.1 ps and the frequency within 3 ppm, but the last Ki stage,
       at 1/64 code a decision, waits for two reversals of a code that dithers by one, so
       tracking began after the first of the two 64-cycle verdict windows had started
     - the settling run ends at 2.6 us, so both windows follow the latest of those starts by
       0.18 us; with the decision taking its grant on its own request, `signoff sim` of
       the loop bench on commit 9a16cde reached tracking at 1.37 (tt), 1.33 (slow) and 1.36 us
       (fast) and judged lock at every corner, with the mean phase error -0.11, 5.26 and -4.40 ps
   * - in the same runs the step agreement moved: the phase step from 12.6, 11.3 and 15.8 % to
       14.5, 11.2 and 32.0 %, the frequency step from 39.9, 28.3 and 34.4 % to 51.8, 18.5 and
       28.5 % (tt, slow, fast)
     - the hybrid's error after a 100 ps step falls to 5 ps within 26 cycles at fast, the
       model's to 19 ps within 40: the model's pump pulls less at small leads held on one side;
       why the figures moved with the sampler change, which the frozen steps do not exercise,
       was not found
     - open (phase_step_agreement, frequency_step_agreement)
   * - the loop bench cost 87 to 92 CPU minutes a corner against 45; a 0.5 us cut of the
       settling run at tt took 549 CPU seconds, 18 CPU minutes a simulated microsecond (dev run)
     - 165 accepted time points a reference cycle with the pump live and 178 while it is held,
       26 % of all points rejected, 5.2 Newton iterations an accepted point and 92 % of the time
       in device evaluation; most points fall in the 1.1 ns after each reference rise and the
       1 ns after the reference and divided falls, at 5 to 20 ps steps set by the truncation error
       of the pfd, sampler and pump, because ngspice drops trtol from 7 to 1 for the whole circuit
       once an XSPICE device is in it
     - the settling run sets trtol 3 through ngspice's xtrtol, and the steps run keeps 1 (below)
   * - a step bound of 40 ps near the model's edges and a largest step of 1 ns saved 2 % of the
       time points of the same cut
     - the truncation error, not the model's bound, sets the steps; the coarser bound moved the
       release of the hold by 5 ps through the logic's input bridges
     - not taken
   * - trtol 7 in the hybrid runs halved their time points (0.56 of the accepted points, 0.59 of
       the iterations) but moved the loop
     - in a 0.68 us cut of the steps run with a 100 ps phase step at tt (dev runs), the response
       differed from the trtol-1 run by up to 10.5 ps over 30 cycles and the phase error before
       the step by 4.9 ps on average, and the pfd's internal reference edge came 1.9 ps later
     - not taken; trtol 3 gave 0.70 of the accepted points and 0.71 of the iterations, with the
       step response within 1.2 ps of the trtol-1 run, the phase error before it within 0.05 ps
       on average, the control voltage 1 ns ahead of each edge within 1.5 mV and the internal
       reference edge 1.0 ps later; against a run at trtol 0.3 the step responses at trtol 1, 3
       and 7 lay 1.0, 1.3 and 10.8 ps off; the block fit and the spur bench, which have no
       XSPICE device, run at trtol 7 (loop-trtol)
   * - with trtol 3 in both hybrid runs, `signoff sim` of the loop bench at tt on commit 868ff6d
       gave a frequency step agreement of 71.7 % against 51.8 % at trtol 1 (the phase step 14.1
       against 14.5 %)
     - the comparison reads each divided period, where 1 ps is 156 ppm of the 200 ppm step, and
       trtol 3 moved the control voltage by up to 1.5 mV a cycle in the dev runs, about 26 ppm
     - the steps run keeps trtol 1; the settling run, judged on 64-cycle means, keeps 3: in the
       same run it locked with tracking from 1.41 us, a mean phase error of -0.19 ps and
       -0.00003 ppm (-0.11 ps and -0.10 ppm at trtol 1), and took 253,571 iterations and 62,745
       time points, about 0.7 of a run at trtol 1 by the dev runs' rate, for 37.2 CPU minutes at
       a machine load of 8 against 40 to 42 in the whole CI run of fdbe974
   * - the settling run's end at 2.6 us and the steps run's three 0.4 us windows were kept
     - tracking began at 1.33 to 1.37 us in the last whole runs but at up to 1.60 us in earlier
       dev runs, and a code reversal in acquisition takes about 0.5 us, so an earlier end would
       risk a verdict read before lock; the step comparison reads the 61 cycles of each window
     - none
   * - the model froze its steps at its own tracking code, the hybrid at the preset code (second
       recorded attempt at the agreement rows)
     - the model's steps ran from lock with the integral path frozen 1 us before the step, the
       hybrid's from the fitted code with the integral path frozen from the preset on
     - taken: the model's step runs are preset and frozen by the same register writes as the
       hybrid's, and both runs must hold their phase within 2 ps of its mean over the 16 cycles
       before each step; against one steps run of the hybrid at tt (dev run of the loop bench's
       oscillator fit and steps run alone, schematic, 34 CPU minutes) the model gave 15.0 % (phase)
       and 44.2 % (frequency) where its earlier step runs gave 11.6 and 42.8 %, so the figures did
       not fall
   * - the frequency step was compared one cycle out of step
     - stimulus.edge_times places the frequency step on the edges before it adds the phase and
       full-period steps, so in the steps run the first short period began one edge after the one
       the comparison took as the step; the model's frequency step runs alone
     - the steps run's frequency step is read from half a period before the edge whose period first
       differs from the same reference without the step (loop.frequency_step_edge); against the same
       hybrid run the model's earlier step runs then gave 47.9 % and the preset ones 48.2 %; at
       fast, against one steps run of the hybrid (dev run, 33 CPU minutes), the preset ones gave
       49.0 % (phase) and 65.2 % (frequency) and the earlier ones 32.0 and 36.2 %, over 60 cycles
       because that run ended a period early for the shifted step; the steps run now ends a period
       and a phase step later
   * - the model's pump forgot within a cycle and was fitted from alternating leads, while a
       frequency step holds the lead on one side (third recorded attempt at the agreement rows)
     - in a run of the pfd, sampler, pump and filter at tt (dev run), each lead held for eight
       cycles on each side gave a charge a cycle that alternates between even and odd cycles by up to
       11 fC (the sampler's pairing), +20 ps for instance 14.9, 3.8, 14.4 and 3.1 fC, and that
       settles after about two cycles; the block fit's held runs below, over an even count of
       cycles, gave a gain of 7.4 at 5 ps, 5.0 at 10 ps, 3.5 at 30 ps and 2.7 at 50 ps against 1.9,
       3.1, 3.0 and 2.8 from alternating leads. The model's paths also
       carried their unequal lone-pulse currents (175 and 118 uA at tt) through the whole overlap of
       about 110 ps, so in lock it sat on a dn pulse of about 20 ps, where the gain curve is flat, and
       its skew buffers delayed the falling edges too, which left a lone tail of the other sense at
       every reset
     - tried, not taken (commit a4f08a2, reverted): the block fit held each gain lead six cycles
       on each side and judged the last four
       (the held gains); a lone pulse took the held gain curve unless the lone pulse before it had
       the other sense, when it took the alternating one; with both outputs on the paths carried
       their mean current, and their difference grew in as a lone pulse lasted; the skew delayed
       rising edges only. Against the same hybrid run at tt the model gave 14.8 % (phase)
       and 11.0 % (frequency). Steps on the way, against the same run: the held curve only after a
       pulse of the same sense, with the paths' difference through the overlap, 15.1 and 51.0 %;
       with mean currents in the overlap 20.9 and 33.7 %; with the skew on rising edges 18.2 and
       32.7 % (the model's cycle-to-cycle frequency spread fell from 24 to 7 ppm); with the
       difference growing in 22.1 and 19.7 %; with the held curve unless the pulse before had the
       other sense, the form taken, 14.8 and 11.0 %. The block fit costs 226 CPU seconds at tt
       against 83. `signoff sim` of the model bench at tt with it gave lock at 41.06 us (40.6
       before), relock 1.89 us (1.66), bandwidth 4.13 MHz (2.66) and peaking 0 dB, and at 152.34
       and 160.16 MHz lock at 41.21 and 37.98 us and relock 1.63 and 2.15 us (1.65 and 1.74).
       Against one steps run of the hybrid at fast (dev run as at tt, 33 CPU minutes) it gave 4.4 %
       and 33.8 %, where the model frozen at the preset code without it gave 49.0 and 65.2 % and
       the earlier step runs 32.0 and 36.2 % (60 cycles compared, as that run ends one period
       early for the shifted frequency step). Not taken because the bandwidth row fails with it:
       in lock the pump sits about 2.5 ps from its zero (the sampler's zero against the pump's),
       below the held fit's shortest lead of 5 ps, where the held curve is extrapolated to a gain
       of 9, while the eight-cycle run at leads of -4.5 and -0.5 ps from the pump's zero gave
       about 0.17 fC a ps, a gain near 1; open: held leads under 5 ps about the pump's zero
   * - the whole CI run of commit a2a40ba read the frequency step agreement at tt as 72.1 %, where
       the dev runs of the same comparison on commit 942acbb, with the steps run alone, gave
       48.2 % (fast gave 65.2 % in both)
     - not found; the steps run is at trtol 1 in both (its log says so), and the settling run's
       trtol 3 does not reach it
     - open (frequency_step_agreement)
   * - the whole CI run of commit a2a40ba took 4006 s and 448 CPU minutes against 60 minutes and
       an aim of 200
     - the three loop benches take 90 to 93 CPU minutes each, and in the spec check the 9 model
       runs, 13 spur runs and 3 holdover runs share the 8 cores with their 9 ngspice runs, so the
       settling runs (34 to 36 CPU minutes at trtol 3) took 38 to 40 minutes of wall time
     - the model bench's runs side by side cut the faults from 838 to 594 s; open (ci-cpu)
   * - the loop bench cost 90 to 93 CPU minutes a corner in CI run a2a40ba against 45
     - a 0.8 us cut of the settling run at tt (dev run) took 628 CPU seconds with 14,762 accepted
       and 3,868 rejected time points and 75,326 iterations, 91 % of it in device evaluation; in
       lock each reference cycle had about 119 points, most within 1.8 ns after each of its two
       edges, where the reference source's corners cut the step to a tenth and the pfd, sampler
       and pump switch
     - the full-period step left the steps run for the make target full-period, and register
       writes take four logic cycles high and four low instead of six; `signoff sim` of the loop
       bench at tt on commit abfd21d took 62 CPU minutes and 29 minutes of wall time (settling run
       2.56 us 1,575 s, steps run 1.37 us 1,099 s, transistor runs 844 s, fit 154 s); it locked
       with a mean phase error of -0.19 ps from tracking at 1.37 us, and the phase and frequency
       step agreements read 15.0 and 56.7 % (15.7 and 72.1 % in CI run a2a40ba); open (ci-cpu)
   * - a step bound of the model oscillator near its rising divided edges alone, within 40 ps
     - in the same 0.8 us cut it saved 9 % of the accepted points but 3 % of the iterations and no
       CPU time (625 against 628 s), and moved the phase error at each reference edge by up to
       1.4 ps and the control voltage by up to 2.6 mV
     - not taken
   * - a reference source without breakpoints, as a pwl or a sum of tanh edges of the same 40 ps
     - the cuts stopped with a time step too small at 0.115 us (pwl, at the pfd's input) and at
       0.191 us (tanh edges, at i_cp)
     - not taken
   * - the oscillator fit read once the amplitude loop has settled (33 ns at a 4 ps step, then
       three six-cycle windows 3 ns apart at 2 ps within 5e-5), branch model-cost, commit 503894e
     - at tt, band 19, code 270 the former reading sat 13,260 ppm low (5.0014 against 5.0686 GHz);
       with the settled fit the model bench at tt gave Kvp 219.7 against 88.2 MHz/V, a bandwidth of
       7.08 MHz against at most 4 and 26 CPU minutes a run against 8.3 (signoff sim at tt, model)
     - not merged; the loop's proportional gain must be set again from the settled Kvp (fit-loading)


model bench cost
----------------

The runs below are `signoff sim` of the model bench at tt with the nominal reference
(`--at fref=156.25e6`, schematic) unless a row names hand runs. Hand runs are single ngspice decks
taken from those runs' folders, two at a time, and their CPU times are compared only between runs
made side by side, because other work on the machine moved the CPU time of a deck by up to 30 %.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the model bench's CPU figures (oscillator fit 5.3 to 5.7, block fit 2.6 to 3.0 and model
       runs 3.8 to 5.1 minutes in CI run a2a40ba) counted the CPU of other runs
     - each run's CPU was a difference of getrusage(RUSAGE_CHILDREN) taken while other ngspice runs
       of the same process ran beside it
     - each run's CPU comes from wait4 on its own child, and every run's CPU and wall seconds go to
       ngspice_times.txt in the run folder; on commit 4a79739, with its lock, relock and bandwidth
       runs two at a time (a local change, committed in 6029f5c), the bench took 369 CPU seconds
       and 238 s of wall time: oscillator fit 141 s (band 16 20.5 s, probe at band 18 20.5 s, five
       runs at band 19 99.7 s), block fit 53 s (centre 3.4 s, blocks 49.5 s, filter 0.3 s), lock
       run 70.2 s, relock run 78.6 s, bandwidth run 26.1 s
   * - the model runs' CPU for each Newton iteration grew with simulated time, 13.5 us at 7 us and
       26.6 us at 42.6 us (hand runs of the lock deck)
     - ngspice finds a PWL source's segment by a scan from its first point at every load, and the
       reference PWL holds six points an edge; a second copy of it raised a 15 us cut of the lock
       deck from 16.3 to 20.6 CPU seconds with the same time points
     - each run pauses every 50,000 accepted points (stop after, which unlike stop when time adds
       no time point) and the
       reference source is cut with alter to begin at the segment that holds the present time, then
       resumes; a run left paused fails the bench; on commit 6029f5c the lock run took 39.5 s, the
       relock run 39.2 s and the bandwidth run 17.9 s. Runs shorter than 10 us, the loop bench's
       model steps among them, run without pauses and so with their former time points. Taken back
       (see the last row)
   * - the paused runs' figures differ from the unpaused ones: lock 40.52 against 40.59 us, relock
       1.418 against 1.398 us, bandwidth 2.910 against 2.903 MHz and peaking 0 against 0.60 dB
       (the first tone's gain -0.17 against +0.60 dB)
     - a resume changes the time points from one step on: a 15 us cut of the lock deck paused
       without any alter agreed with the unpaused run to 7.955 us and then took another step, and
       pauses every 40,000 or 60,000 points gave the same bandwidth figures as 50,000; so the
       figures come from another numerical solution with the same tolerances, and the peaking row
       reads within about 0.8 dB of such differences
     - none; both solutions are kept here, and the peaking figure is known to move by that much
       with the model's time points
   * - at slow the paused runs read a bandwidth of 1.50 MHz, below the specification's 2 MHz,
       where the unpaused ones read 3.40 MHz (`signoff sim` at slow on commit 6107b2f against
       4a79739 with its model runs two at a time; every fit figure the same in both)
     - the bandwidth is the first crossing of -3 dB over the eight tones, and the response is not
       monotonic: the third tone (1.5 MHz) read -2.72 dB unpaused and -3.02 dB paused, while the
       fourth (2.1 MHz) read -0.50 and -0.75 dB and the first 0.09 and -0.99 dB; a tone's gain
       moves by up to about 1 dB with the model's time points, more than the row's margin at slow
     - open (bandwidth-scatter): the reading needs a bound on its own scatter, such as more
       modulation periods or a fit of the response to the loop's form, before either figure can
       judge the row; lock 41.01 against 40.37 us, relock 1.373 against 1.338 us and peaking
       0.21 against 0.09 dB in the same two runs. The bench took 307 CPU seconds at slow against
       415 s (fit 123 against 153 s, blocks 63 against 72 s, model runs 121 against 190 s) with
       the machine loaded more than at tt
   * - the oscillator fit took 141 of the bench's 369 CPU seconds
     - seven transients of the loaded transistor oscillator at a 2 ps step, about 1,130 time points
       each, on Sparse 1.3, ngspice's default solver
     - the oscillator deck uses KLU: its five runs at band 19 took 87.4 s against 102.2 s (hand
       runs side by side), with all 25 measures the same to seven digits; taken. The block deck
       with KLU took 47.7 s against 53.8 s, but moved the pfd's delays by 0.25 ps, its reset by
       0.45 ps, the sampler's delay by 2.4 ps (0.8 %) and the pump's gain at 10 ps by 0.57 %;
       not taken
   * - each run of the oscillator fit reloaded the netlist
     - alterparam needs a reset, and a reset expands and parses the whole netlist again, 1.2 s
       each (hand run of five resets alone)
     - the band bits, code and test currents are sources altered in place and each tran solves its
       own operating point; the five runs took 82.2 s against 86.7 s side by side, all figures the
       same to seven digits; on commit 6107b2f the bench took 266 CPU seconds and 170 s of wall
       time (fit 108 s, model runs 61 s): oscillator fit 108.1 s (17.0, 15.2 and 76.0 s), block fit
       54.2 s (3.9, 50.1 and 0.25 s), lock 41.3 s, relock 43.5 s, bandwidth 19.1 s; every fit
       figure printed the same as on 4a79739, and the model figures the same as on 6029f5c; on
       commit 676a488 the same figures again in 274 CPU seconds and 179 s of wall time
   * - further cuts tried in hand runs, none taken
     - pauses every 10,000 points: 37.9 against 36.8 s for the lock run side by side. KLU in the
       model deck of about 100 equations: 42.5 against 39.7 s. noopiter in the oscillator deck:
       15 fewer iterations of 21,688. Saving only the five vectors the oscillator's measures read:
       no change. The oscillator runs stopped at 2.0 instead of 2.2 ns read the same, but the
       first band's runs may be far below the target, where the tenth rise comes later
     - open: the bench stays at 4.4 to 4.6 CPU minutes a run at tt against the aim of 4. The
       oscillator deck's operating points take about 800 iterations of dynamic gmin stepping each
       (about 3 of every 15 s), and the model runs spend about 12 % in system time, mostly futex
       calls from OpenMP parallel regions inside ngspice (1.6 million in a 6 us cut under strace)
   * - the pauses moved the model's time points, and with them the bandwidth reading across its
       limit at slow (1.50 against 3.40 MHz, above)
     - a tone's gain moves by up to about 1 dB with the time points, and the bench has no bound on
       that scatter
     - the pauses, the cut of the reference PWL and the check of a run left paused are taken back,
       so every model run goes through without pauses as on 4a79739. The PWL's scan cost stays
       open. The bandwidth reading's scatter with the time points stays open as bandwidth-scatter.
       On commit d865663 `signoff sim` of the model bench at slow, then at tt, both at the nominal
       reference, read the unpaused figures of 4a79739 again. At slow lock 40.37 us, relock
       1.338 us, bandwidth 3.403 MHz and peaking 0.09 dB, in 317 CPU seconds and 197 s of wall time
       (oscillator fit 100.4 s, block fit 46.3 s, lock 71.1 s, relock 73.9 s, bandwidth 24.9 s).
       At tt lock 40.59 us, relock 1.398 us, bandwidth 2.903 MHz and peaking 0.60 dB, in 360 CPU
       seconds and 229 s of wall time (oscillator fit 132.8 s, block fit 55.9 s, lock 75.7 s,
       relock 73.3 s, bandwidth 22.4 s). The fit's five runs at band 19 took 100.2 s there against
       76.0 s on 6107b2f, with other runs on the machine. The bench stays open at 5.3 to 6.0 CPU
       minutes a run against the aim of 4


loop bench cost
---------------

The figures below come from the schematic. Runs named by commit are `signoff sim` of the loop bench
at tt on a machine that other sessions shared (load of 4 to 7 on 8 cores), and dev runs were made by
hand from the decks of those runs.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the loop bench cost 62 CPU minutes and 29 minutes of wall time at tt (abfd21d) against 40
       and 20
     - the settling run ran to 2.55 us whenever the logic began to track, and the fit (about
       150 s) and the settling run follow each other, so they set the wall time
     - first recorded attempt, taken: the settling run stops when the logic first tracks plus 16
       cycles and both 64-cycle verdict windows, and the verdict ends one period before the stop;
       a loop that tracks late runs on to 3.0 us, where the windows then hold cycles that are not
       tracking and fail the verdict. The block fit runs beside the oscillator fit. On 4d25b64 the
       bench took 51.8 CPU minutes and 22.0 minutes of wall time: fit 145 s of wall time, tracking
       from 1.139 us, the settling run stopped at 2.067 us after 1,173 CPU seconds (38,056
       accepted time points, 200,996 iterations), the steps run 985 s, the ten-cycle run 595 s and
       its timing run 144 s. It locked with a mean phase error of -0.203 ps, -0.003 ppm, a wander
       of 0.024 ps and a static correction of -44.8 ppm; the phase and frequency step agreements
       read 15.74 and 56.26 %, count and sign errors 0 and the power 15.87 mW
   * - the settling run still spends 0.4 us between the code's arrival and the start of tracking
     - in the same run the code reached 268 at 0.74 us and kept it, and the phase error over 16
       cycles wandered by less than 0.03 ps from 0.89 us on, but the last Ki stage (1/64 code a
       decision) ends only on its reversals or on eight split decision pairs in a row
     - none in the bench; the verdict windows still follow tracking, and the logic's stage rule is
       unchanged
   * - the steps run at trtol 1 costs 985 CPU seconds, against 717 at trtol 3
     - second recorded attempt, not taken: the steps deck of 4d25b64 run alone with xtrtol 3 (dev
       run) had 24,544 accepted time points and 122,261 iterations against 33,813 and 167,169; the
       agreements read 15.38 % (phase) and 59.97 % (frequency) against 15.74 and 56.26 % at
       trtol 1 with the same model steps; the phase response lay within 0.86 ps of the trtol-1 run
       and the settled phase error before the step within 0.2 ps, but the frequency after its step
       alternated by about 20 ppm between even and odd cycles where the trtol-1 run rose smoothly,
       lay up to 67 ppm (34 % of the step) and 20 ppm rms from it over the 61 compared cycles, and
       spread 3.9 ppm over the last 21 cycles against 1.1
     - the steps run keeps trtol 1, because the frequency step's cycle-by-cycle comparison reads
       the tolerance's own scatter at trtol 3
   * - every loop deck at tt spent 15 to 40 s in its operating point
     - ngspice tried dynamic and then true gmin stepping, both failed, and source stepping found the
       point
     - the loop decks set gminsteps=0, so source stepping runs first. For the timing run's deck the
       operating point alone took 9.3 against 32.1 CPU seconds and agreed within 1.2 uV over 1,149
       nodes; for the settling run's deck 4.5 against 19.2 s, with every node the same; the tt
       decks with the slow and fast model sections, temperature and supply converged the same way
       in 5 to 10 s (dev runs)
   * - with the block fit beside the oscillator fit in one process, the fit printed 200 CPU seconds
       and the block fit 98 (4d25b64)
     - ngrun takes a run's CPU time from the children its process has reaped, so each fit counted
       the runs of the other that ended meanwhile
     - the block fit runs in a process of its own: 147 and 57 s on 406c4aa
   * - the bench missed 40 CPU minutes and 20 minutes of wall time after three recorded attempts
     - third recorded attempt, taken (406c4aa): the verdict follows tracking by 4 cycles instead of
       16, gminsteps=0, and the block fit in its own process. The bench took 56.2 CPU minutes and
       23.5 minutes of wall time, on a machine about 14 % slower than for 4d25b64 (the same steps
       run, with the same 167,169 iterations, took 1,127 against 985 CPU seconds); the settling run
       stopped at 1.990 us with 36,634 accepted points and 193,302 iterations in 1,258 s, the timing
       and ten-cycle runs took 109 and 658 s with 31 and 25 s less in their operating points, and
       every judged figure was that of 4d25b64 within 0.05 ppm and 0.001 ps. What remains is the
       fit (about 145 s of wall time), the settling run of about 2 us (0.17 us of register writes,
       about 1 us of acquisition, 0.85 us from tracking to the stop) at about 10 CPU minutes a
       simulated microsecond, the steps run of 1.37 us at trtol 1, and the ten transistor cycles at
       the 4 ps step that frequency needs, about 50 CPU minutes and 21 minutes of wall time at the
       machine's speed during 4d25b64 (estimate from the iterations of 406c4aa)
     - open (loop-cpu); the model's step runs in this bench also run the full-period step, which
       the bench does not compare. At slow the same commit took 45.8 CPU minutes and 19.2 minutes
       of wall time (fit 144 s, settling run 1,007 s to 1.991 us with tracking from 1.140 us,
       steps run 918 s, ten-cycle run 516 s, timing run 95 s); it locked with a mean phase error
       of 3.06 ps, 0.54 ppm, a wander of 0.33 ps and a static correction of -57.8 ppm, from a
       start error of 209.8 ps, and the phase and frequency step agreements read 9.87 and 46.07 %.
       At tt again on 305182d, whose bench is that of 406c4aa, it took 49.7 CPU minutes and
       20.9 minutes of wall time (fit 144 s, settling run 1,106 s, steps run 959 s, ten-cycle run
       594 s, timing run 115 s, block fit 51 s), with every figure as on 406c4aa


tuning bench at the corners
---------------------------

The figures below come from the schematic. Dev runs used `signoff sim` of a bench that ran one
deck of the tuning bench alone (its DAC transfer, or one chain with longer settling times), built
as in commit 55d52d8; those scripts were not committed.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the dc sweep of the DAC code stopped with "timestep too small" at slow (code 27) and fast
       (code 51), so the bench printed nothing there
     - not found; the dc sweep falls back to gmin and source stepping at slow and fast, as the dac
       bench's static sweep did
     - the dac bench's method: one backward-Euler transient with trtol 1e6 that holds each code for
       1 us at a 100 ns step ceiling, rising one code a hold; a code fails when vdac moved by more
       than 0.02 LSB over the last quarter of its hold, which bounds the error left at the end by the
       same 0.02 LSB for a first-order settling of up to 0.36 of the hold. In the bench at tt on
       commit 580850c (stopped once its DAC transfer had run) the held levels lay within 3.6e-6 LSB
       of a dc sweep's at tt (dev run, 101 CPU s) and every code step within 6.7e-6 LSB, with at most
       0.0001 LSB over a last quarter; in dev runs at slow and fast the transient went through, with
       at most 0.011 and 0.0001 LSB over a last quarter, spans of 0.3286 to 1.0397 V and 0.3642 to
       1.1480 V, 292 CPU s at fast
   * - the first held transient put codes 1000 and 1016 2.4 LSB away from their hold
     - its PWL times had seven digits, so above 1 ms the 0.2 ns edge vanished and the next code
       began at the hold's last time point; the settled check failed both codes
     - times written with nine digits
   * - a check over the second half of each hold failed 717 codes at slow by up to 0.12 LSB
     - vdac rings for about 0.6 us after a code change at slow (0.023 LSB 0.53 us after it at code 1)
     - the check over the last quarter, as above
   * - the two windows' check passed readings while the tank's frequency still rang after a band
       change: at tt a reading 7 ns after a change that clears bit 1 (band 23 to 21) lay 78 ppm
       above the value 40 ns on, with 26 ppm between its windows
     - dev runs at tt, slow and fast of one chain (bands 16 to 23 in Gray order from 16 to 20 at
       code 0, 16 ns after each change) and of four bands with 40 ns each (23, 21, 20, 22 and 16, 20,
       16, 18, the second not at slow): the amplitude loop rings after every change with a period of
       about 13 ns and a decay of about 9 ns, more at fast and where a cleared bit brings its units
       into the tank, and a change of bit 2 adds a slower drift (16 to 20 at tt: 98 ppm low 9 ns
       after the change, 15 ppm at 25 ns)
     - each reading is compared with the seven 1.2 ns windows over the 8.4 ns before it and fails
       when any differs by more than 5e-5, which a first-order tail of up to 12 ns and a ringing of
       up to 16.8 ns a period cannot pass while they still move by that much; the settling times are
       where every reading of those runs passed, plus about 2 ns: 38 ns after the start (31.5 to
       32.5 ns at tt, 24.5 at slow, 34 to 35 at fast), 12, 20 and 25 ns after a change that sets bit
       0, 1 and 2 (slowest 9.7, 17.7 and 22.2 ns), 19, 24 and 28 ns after one that clears it
       (slowest 16.7, 21.7 and 25.2 ns). The check alone still passed the change of 16 to 20 at tt
       from 9 to 13 ns while 83 to 98 ppm off, so the settling time guards that drift; the look-back
       must start 2 ns or more after the change, which the chain plan checks
   * - at slow one reading of 64 failed the look-back, band 24 at code 0 28 ns after band 28
       cleared bit 2, moving 68 ppm (signoff sim of the bench at slow on commit 580850c), so the bench
       withheld every figure read from the bands
     - a slow monotone tail after bit 2 is cleared at slow: 226 ppm above the reading 10 ns after the
       change, 66 ppm at 21 ns, 18 ppm at 25.8 ns and still about 8 ppm a window at the reading; no
       dev run had cleared bit 2 at slow
     - open: about 38 ns after bit 2 is cleared, not yet run
   * - the bench's cost against 20 CPU minutes a corner (tuning-cpu)
     - the settled readings need 1586 ns of transient with the staircase bands of tt (772 ns before),
       at 3.3 to 3.8 CPU s a simulated ns in the dev runs, about two thirds of it in the static DAC;
       the DAC transfer takes about 320 s against 101 s for the dc sweep at tt
     - three attempts, none taken: the bench's ten code and five band kit buffers replaced by their
       sources through 50 ohm gave 39.2 against 42.9 CPU s for 10 ns of one chain at tt, run side by
       side (9 %), but the DAC's inputs then see a 50 ohm source in place of a kit cell's output
       stage; KLU gave 38.2 CPU s in a run that was not side by side with the default solver (42.9
       and 51.6 s in two runs at other loads), its readings were not compared, and KLU stopped an
       earlier version of this bench at a band edge; four chains of 16 bands (analysis, not run)
       save four starts of 38 ns and add four changes of bit 3, whose settling was not measured, for
       about 3 % of the transient and twice the wall time a chain. The bench took 102.1 CPU minutes
       and 38.1 minutes of wall time at slow (signoff sim on commit 580850c) and 105.5 and 39.4 at
       fast (signoff sim on commit 92e43e4, the same decks); 20 is out of reach while every reading
       must pass the look-back
   * - at fast every reading passed (at most 43.6 ppm over a look-back) and the bench printed cover
       4.7966 to 5.5132 GHz, overlap 50.86 % (bands 7 and 8), start-up gain 3.287, amplitude 0.2146 V
       and device voltage 1.7272 V over the whole run (1.4564 V settled), but no DAC steps (signoff
       sim on commit 92e43e4)
     - the staircases up in band 16 and down in band 6 differ in shape by 12.3 % against the bench's
       10 %; their mean would give 21.96 to 61.40 kHz
     - open (dac_step_min, dac_step_max)


whole CI run 70c652d
--------------------

The figures below come from the whole .ci/run of commit 70c652d in a fresh clone with an empty
HOME, with nothing else running on the machine.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the sign-off failed on five pending rows under which nothing failed (cover_low, cover_high,
       band_overlap, oscillator_startup_gain, oscillator_amplitude)
     - the tuning bench's settled readings met those rows at every corner, and the rows were still
       listed from the runs before
     - rows removed after the run; not checked by a second whole run
   * - the model bench at fast printed no bandwidth or peaking
     - in its bandwidth run the lock flag rose at 3.56 us, fell at 7.745 us and rose again at
       8.515 us, so the tones that begin at 8 us started out of lock; the model's excess phase
       drifted by 0.06 rad between 6 and 7.5 us and came back; CI run a2a40ba, before the register
       writes took four logic cycles a half, gave 3.01 MHz there
     - open (pending rows bandwidth_low, bandwidth_high and peaking)
   * - the whole run took far over 60 minutes of wall time
     - the tuning bench's settled readings cost 134 to 147 CPU minutes a corner under contention,
       with about 21 processes on 8 cores for most of the spec check
     - open (ci-cpu, tuning-cpu); the time-outs were raised to twice the wall time seen there
   * - at slow one tuning reading of 64 failed its look-back 28 ns after bit 2 was cleared
     - a slow monotone tail at slow (see the tuning bench's section above)
     - 38 ns after bit 2 is cleared; in CI run 70c652d every reading at slow passed, the largest
       move over a look-back 38.6 ppm (49.9 at tt, 43.6 at fast)
   * - in CI run 70c652d a tuning chain took 54 minutes of wall time against its run's 60-minute
       time-out, and the loop bench's transistor run 33 minutes against 60
     - the run time-outs were set from runs on a less loaded machine
     - 110 and 70 minutes, twice the wall time of that run; not yet run in a whole CI


model bench's bandwidth run at fast
-----------------------------------

The figures below come from the model fitted to the schematic at fast. The bench run on commit
5e3b3e0 is the model bench with the nominal reference, run by hand with the environment that
`signoff sim` gives it (456 CPU s, 276 s of wall time). Dev runs are its bandwidth deck alone with
that run's fits and more vectors saved, one at a time or two side by side; those scripts were not
committed.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - in the bandwidth run at fast the lock flag rose at 3.5625 us, fell at 7.7475 us and rose
       again at 8.5175 us (the bench on commit 5e3b3e0, as in CI run 70c652d), so the tones that
       begin at 8 us started out of lock and no bandwidth or peaking was printed
     - the bridges see div's edges only at the model's time points, and the run bounded the step
       near those edges to 5 ps until 7.9 us and to 0.5 ps after, so in track the sampler and the
       pump saw the phase in steps of up to 17 times the 0.3 ps jitter that should dither the
       sampler. The same deck with the code, band, state, vp - vn, vdac and excess phase saved ran
       through the same time points (the same lock times): the band stayed at 13 and the code at
       554 from 2.7 to 7.5 us, vdac and the common mode did not move, and the excess phase rose from
       300.381 to 300.439 rad between 5.7 and 7.2 us at that still code, about 1.9 ps at the
       divider. At 7.7 us the code stepped to 553 and the state went from locked to track, which
       only a one-sided 64-cycle sum does there. The other candidates were ruled out in that run: the
       band override keeps the band step off, the code stayed at least 437 codes inside the rails'
       margins, and the last register write ends at 0.37 us
     - the bandwidth run bounds the step near div's edges to 0.5 ps from the start (commit
       841096e). A dev run of the same fits and jitter seed kept the excess phase, in 0.25 us means,
       within 300.368 to 300.381 rad from 2.7 us to the tones while the code moved between 553 and
       554 (300.375 to 300.439 rad with the 5 ps step), held lock from 2.68 us on, and gave
       3.07 MHz and 0.39 dB for 35 CPU s against 29 s with the 5 ps step
   * - with the 5 ps step the loss came at one jitter seed of nine
     - dev runs of the bandwidth deck with jitter seeds 1 to 9 and the same fits: only seed 6 lost
       lock, and the other eight locked at 2.70 to 4.34 us, held it through the tones and gave 2.97
       to 3.21 MHz and 0.25 to 1.08 dB. A drift that only sometimes reaches the lock rule fits the
       cause above
     - with the 0.5 ps step from the start all nine seeds locked at 2.68 to 4.65 us, held it, and
       gave 2.99 to 3.15 MHz and 0.00 to 0.68 dB at 35 to 43 CPU s a run. Nine seeds bound no rate
       of loss, and the spread between seeds is the scatter that the bandwidth rows still carry
   * - at slow the bench on commit 841096e read 4.09 MHz against the limit of 4 MHz, where CI run
       70c652d had read 3.40 MHz (`signoff sim` at slow with the nominal reference, 381 CPU s)
     - dev runs of the bandwidth deck with that run's fits: with the step of commit 5e3b3e0, jitter
       seeds 1 to 6 each lost lock at 8.5 to 8.7 us, 0.6 to 0.8 us after the step fell to 0.5 ps
       and inside the tone window, and read 3.11 to 3.60 MHz (3.40 MHz and 0.09 dB at seed 6), which
       the bench printed because it checked lock only as the tones began. With the fine step from
       the start all six held lock and read 3.70 to 4.44 MHz and 0 to 0.47 dB. The fit's crossover
       at slow is 2.95 MHz, and 1.3 to 1.4 times it gives 3.8 to 4.1 MHz
     - bandwidth and peaking are read only when lock holds from the start of the tones to their
       end (commit 7301101), which withholds the old reading. The bandwidth at slow rests on the
       loop's gain there and stays open (bandwidth_high); no circuit was changed here
   * - the lock and relock runs keep the 5 ps step over their whole length
     - their lock detector sees the same steps of phase; in the bench at fast below lock did not
       fall after it first rose (lock_drops 0), and no failure was traced to the step there
     - open; not run with the fine step

The bench on commit 841096e, by `signoff sim -j 1` of the model bench at fast and then at tt (the
three reference frequencies one after another), printed the figures below next to those of CI run
70c652d. Only the bandwidth run changed, so the lock and relock figures are those of that run. Each
corner took about 11 minutes of wall time and 18 CPU minutes for its three runs, 390 CPU s at the
nominal reference.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - fast
     - fast, CI run 70c652d
     - tt
     - tt, CI run 70c652d
   * - bandwidth (MHz)
     - 3.07
     - not read
     - 3.07
     - 2.90
   * - peaking (dB)
     - 0.39
     - not read
     - 0
     - 0.60
   * - lock time (us)
     - 38.91
     - 38.9
     - 40.59
     - 40.6
   * - lock time at 152.34 and 160.16 MHz (us)
     - 39.96, 39.66
     - 40.0, 39.7
     - 40.82, 37.29
     - 40.8, 37.3
   * - worst relock at 156.25, 152.34 and 160.16 MHz (us)
     - 1.58, 1.31, 1.47
     - 1.58, 1.31, 1.47
     - 1.40, 1.42, 1.44
     - 1.40, 1.42, 1.44

At tt the tones read -1.03, -0.35, -1.52, -2.82, -2.74, -7.38, -9.52 and -13.45 dB from 0.3 to
9.9 MHz, so the 2.1 MHz tone lies 0.18 dB above the -3 dB line and the reading rests on the
scatter of a tone (bandwidth-scatter). The change of peaking at tt from 0.60 to 0 dB was not traced
further. Before the fix the step itself changed from 5 to 0.5 ps 0.1 us before the tones.

The bench on commit 7301101, by `signoff sim` of the model bench at fast, tt and slow with the
nominal reference one after another, read 3.07 MHz and 0.39 dB at fast, 3.07 MHz and 0 dB at tt
and 4.09 MHz and 0 dB at slow, so bandwidth_high missed at slow. Lock took 38.91, 40.59 and
40.37 us and the worst relock 1.58, 1.40 and 1.34 us. The bench took 408, 339 and 360 CPU s and
256, 217 and 225 s of wall time, the bandwidth run 34, 30 and 37 CPU s of it.


oscillator settling after a start and a band change
---------------------------------------------------

The figures below come from the schematic. The settling deck (benches/settle.py) is one chain deck
of the tuning bench with its loads, through a start and every set and clear of bits 0 to 2 with
40 ns each: plan upper at code 0 (bands 28, 24, 25, 27, 26, 24, 28), plan lower at code 1023
(bands 20, 16, 17, 19, 18, 16, 20) and plan bit2 (bands 28, 24, 28 at code 0). For each change it
prints the shortest settling time from which every later reading passes the bench's look-back
(seven 1.2 ns windows, 5e-5), and the shortest from which every later reading lies within 5e-5 of
the segment's last window; both start at 9.2 ns, the earliest the look-back allows. It ran through
`signoff sim` with configurations that list it as benches upper, lower and bit2 with the tuning
bench's cells; those configurations were not committed. A plan of seven changes took 960 to 1,180
CPU seconds, one ngspice process a run.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the tuning bench waited 38 ns after the start and 12 to 38 ns after a band change, about
       1,600 ns of transient and 134 to 147 CPU minutes a corner in CI run 70c652d
     - the settling deck on the oscillator of main (runs of the deck as in commit d7cc099, whose
       segment end was fixed after these runs and read again from their tables) gave, as look-back
       and end figures: at tt (upper) start 33.2 and 24.4 ns, clear bit 2 24.8 and 16.2, set bit 2
       24.8 and 18.2, clear bit 1 21.0 and 12.6, clear bit 0 12.0 and 9.2, set bits 0 and 1 9.2;
       at slow (upper) start 34.2 and 26.6, clear bit 2 31.0 and 23.2, set bit 2 10.6 and 19.2;
       at slow (lower) start 24.4 and 15.2, clear bit 2 27.4 and 20.0, set bit 2 17.0 and 18.0;
       at fast (upper) start 36.0 and 27.2, clear bit 2 25.6 and 17.0, set bit 2 22.6 and 15.2,
       set bit 1 18.2, clear bits 0 and 1 17.0 and 18.8; largest device voltage over the run 1.6365
       (tt), 1.5308 and 1.5188 (slow), 1.7365 V (fast). After 28 to 24 at slow tail_ref rose by
       7.8 mV at 12 ns and fell with a time constant of about 6 ns, and the frequency moved about 32
       to 35 ppm per mV of tail_ref. From 1 ns after a band change, in 1.2 ns means against the
       segment's end, tail_ref moved by up to 9.8 mV and the detector's output by up to 17.4 mV,
       but fixed by at most 1.0 mV, vp and vn 0.64, vdac_low 0.53, bias70 0.23 and bias100 0.10 mV,
       each a share of Kvp or of varactor B's slope of a few tens of ppm a mV at most (estimate).
       The amplitude loop is slow, its integrator 0.15 pF on the error amplifier's 10 uA, and at
       fast it rings
     - the three attempts below; the third is taken
   * - attempt 1: 15k in series with the 0.15 pF (upper, tt): start 29.4 and 21.6 ns, clear bit 2
       21.6 and 15.8, set bit 2 18.6 and 15.6, clear bit 1 14.6 and 9.2, device voltage 1.6221 V
     - the ringing went, but a first-order tail of about 6 ns (tail_ref 5.0 mV at 8 ns, 2.5 mV at
       12 ns after clear bit 2) was left: a zero at 2.25 ns with a proportional gain below one
     - a smaller integrator with a larger resistor; a linear estimate of the loop (integrator, zero,
       the tail mirror's pole near 7e8 rad/s and two faster poles, all estimates) chose three pairs
   * - attempt 2 (plan bit2): 30k with 50 fF gave start 25.6 and 19.0 ns, clear bit 2 17.8 and
       10.0, set bit 2 19.6 and 16.0 at tt and 23.4 and 14.2, 25.4 and 19.4, 22.8 and 17.4 at slow;
       35k with 60 fF gave 22.8 and 15.8, 17.8 and 10.0, 19.8 and 15.8 at tt and 17.6 and 17.2,
       26.2 and 20.2, 21.4 and 18.0 at slow; 40k with 50 fF gave 23.0 and 16.0, 17.2 and 9.2, 19.8
       and 15.8 at tt; device voltage 1.615 V at tt and 1.513 V at slow for each
     - after set bit 2 at slow (35k, 60 fF) tail_ref, the detector and every bias node lay within
       0.3 mV of their end from 8 ns, but the frequency was 114 ppm off at 10 ns and 41 ppm at 20 ns;
       after clear bit 2 tail_ref drifted from 8.4 to 1.6 mV between 10 and 20 ns with the detector
       within 2.3 mV. The plates of bit 2's units charge through their divider, 25k with eight plates
       of about 33 fF and 50k each (about 7.5 ns, estimate), which moves the off units' junction
       capacitance and, for a clear, the on resistance of switches whose plates still sit above
       ground
     - attempt 3
   * - attempt 3 (taken, commit 8c0ce2d): 35k with 60 fF, and 264 and 132 fF across the upper
       resistor of the dividers of bits 2 and 1 (a compensated divider, so the bias steps with the
       bit). Upper at tt, slow and fast, lower at slow and fast: every change within 5e-5 of its
       end from 9.2 ns; look-back from start 22.8, 17.6, 22.8 (upper) and 17.0, 22.0 ns (lower);
       set bit 0 9.2 everywhere; set bit 1 at most 13.4 (fast upper); set bit 2 at most 15.0 (fast
       upper); clear bit 0 at most 14.4 (tt upper); clear bit 1 at most 13.4 (tt upper); clear bit 2
       at most 15.8 (slow upper); device voltage 1.6151 (tt), 1.5131 and 1.5041 (slow), 1.7136 and
       1.6960 V (fast)
     - the look-back compares a reading with windows back to 7.2 ns before it, so it passes about
       7 ns after the fast part of a change has settled; 20 to 35 ppm remain 10 ns after a change
       of bit 2 and decay over about 15 ns. Plan bit2 at slow on commit fb2acb7 (the same circuit,
       479 CPU s, with bias2 and a plate recorded) gave start 17.6 and 17.2 ns, clear bit 2 15.8
       and 9.2, set bit 2 13.0 and 9.2; bias2 went 60 mV past its end 1 ns after clear bit 2, then
       78 mV short at 6 ns, and the plates 72 mV short at 10 ns, falling with a time constant of
       about 12 ns (bias2 67 and 56 mV short at 4 and 10 ns after set bit 2). The plates' charge reaches
       bias2 through their 50k each after XCa2 has stepped it, and the step that remains is about
       0.37 of hi2's swing against the divider's 0.45, so the load on bias2 is about 450 fF, near
       55 fF a plate, not 33, and XCa2 is about a quarter too small
     - the tuning bench waits 25 ns after the start, 11.5, 15.5 and 17 ns after a set of bit 0, 1
       and 2, and 16.5, 15.5 and 18 ns after a clear (commit e44610d), each the slowest look-back
       above plus about 2 ns
   * - attempt 4, not taken: XCa2 370 fF and XCa1 185 fF (plan bit2 at slow only, 439 CPU s,
       the circuit of commit 8c0ce2d with those two sizes changed, not committed). Set bit 2 came within
       1.6 ppm of its end from 10 ns (19 ppm before) and clear bit 2 within 27 ppm at 10 ns and
       10.5 ppm at 20 ns (44 and 19 before), with bias2 17 mV and the plate 20 mV short at 10 ns
       after the clear
     - the look-back passed from 14.8 and 13.4 ns against 15.8 and 13.0: the plates' first 4 ns
       through their own 50k and the amplitude loop's first swing set it
     - tt and fast were not run, so the bench's times stay those of attempt 3; the next step
   * - the tuning bench at slow on commit c358a35 (signoff sim, four runs side by side): every one
       of 64 readings passed its look-back (at most 36.69 ppm, 6.41 ppm between the last two
       windows); cover 4.5161 to 5.2783 GHz, overlap 31.52 %, DAC step 15.59 to 47.15 kHz,
       start-up gain 2.159, amplitude 0.2023 to 0.2135 V, device voltage 1.5115 V over the whole
       run (1.3357 V settled), 4,714.9 CPU s and 1,313.4 s of wall time. CI run 70c652d gave at
       slow cover 4.516 to 5.278 GHz, overlap 32.0 %, DAC step 15.81 to 47.01 kHz, start-up gain
       2.16, amplitude 0.202 V and device voltage 1.526 V, at 134 to 147 CPU minutes a corner
     - 1,271 ns of transient against 1,622 ns with the former times (from the chain plans), 79 CPU minutes against 102 for the same bench at
       slow on commit 580850c (signoff sim, three runs side by side); the transient is still
       mostly the chains' 148 to 191 ns at the 4 ps ceiling
     - open (tuning-cpu): 20 CPU minutes a corner needs settling times of about half these or
       fewer readings; the device voltage still misses 1.5 V at the start-up overshoot, which the
       soft start is to remove
   * - in CI run ab5284f (a fresh clone with an empty HOME, nothing else running), which held
       attempt 3 and the tuning bench's new times, the loop bench stopped at fast: in its ten-cycle
       transistor run the reference, placed on the divided edges predicted from the timing run's
       free-running frequency, drifted by about 8.5 ps a cycle (-54.8, 41.0, -69.7, 21.4, -88.8,
       3.6, -104.6, -10.4, -115.1 and -18.4 ps), so the sign test found no alternation and five
       loop rows gave no value at fast. The same run's tuning bench read every band settled at
       every corner in 93 to 104 CPU minutes and 62 to 66 minutes of wall time a corner (134 to
       147 and 87 to 90 in CI run 70c652d), and the whole CI took 4946 s and 580 CPU minutes
     - the oscillator change: the loop bench at fast on commit 8f66bfd, with the same loop code and
       the oscillator taken back (`signoff sim`, alone, 1426 s of wall time), gave band 13, code 620
       and Kvp 91.56 MHz/V as in CI run 70c652d, no count or sign error, lock offset -4.06 ps and
       every row of CI run 70c652d; with the change the fits gave band 12, code 631 and Kvp
       99.0 MHz/V. How the change moves the ten-cycle run's oscillator away from the timing run's
       frequency was not traced; the oscillator fits read the oscillator before its amplitude loop
       settles (fit-loading), so they move with the loop's compensation
     - attempt 3 was taken back on main (oscillator and the bench's settling times), and stays on
       branch osc-settle until the fits read the settled oscillator (pending rows
       oscillator-settle-loop and tuning-cpu); the settling deck and the bench's stop one step past
       its plan stay


pending list after CI run 70c652d
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the project's CI on commit af07771 stopped after 33 s with SIGNOFF ERROR
     - two pending rows gave "as bandwidth_low" as their reason, and signoff reads a reason of
       fewer than three words as none
     - both rows given their reason in full (commit 5e3b3e0); every later change to the list was
       read by `signoff run signoff/pacholt.toml --only lock`, which reads the pending list and
       runs no bench


logic repairs of the third review
---------------------------------

The figures in this section come from the Icarus logic bench (`make -s logic-bench`), which closes
the RTL around the bench's nominal loop model. The failures were read with the bench of commit
2b7f367 run on a copy of the RTL of commit 5fdacb9, and the fixes with the same bench on commit
2b7f367 (57 cases, no failure, `signoff sim signoff/pacholt.toml logic`). The 18 cases that the
bench had before print the same search, lock and relock times on both RTLs. The model bench at tt
on the logic of commit 2b7f367 (`signoff sim signoff/pacholt.toml model --corner tt -j 1`, 16 CPU
minutes, model) gave lock 40.59, 40.82 and 37.29 us and relock 1.40, 1.42 and 1.44 us at 156.25,
152.34 and 160.16 MHz, the figures of CI run 70c652d.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - a reference loss first taken at the clk_logic edge that takes the search's result left the
       logic in search 50 us after the return, for a loss of 4 and of 40 cycles; losses taken at
       the 16 other edges from 8 before to 8 after it all locked (S-7, T-8)
     - band_search raised done for one cycle and went idle, and the sequencer tests the loss
       before done, so the result was dropped and nothing restarted the search
     - band_search holds its band and done until the sequencer takes them (a take strobe from the
       sequencer); all 34 losses now lock in band 21, 4.1 to 4.6 us after the return, or 11.1 to
       11.3 us when the loss cuts the last window and the step is repeated
   * - with the reference lost for 0.5 us after every 5 us of search, no window ever completed and
       the logic was still searching after 1,761 ticks (200 us) without a calibration failure
     - no limit on the search's length
     - a search that has counted 13 windows of ref_tick periods with the reference present (its
       five steps and eight more, 832 ticks) ends failed; the case now reads cal_fail after 832
       ticks, 16 losses and 95 us
   * - BAND_STEP written 0 stepped the band every logic cycle from 21 to 31 (10 steps) and raised
       cal_fail; written 255 it sent the code from 992 to 0 and the band toggled 784 times in 10 us
       (T-7)
     - the register had no range check, so a step could leave the code at its rail or carry it to
       the other one
     - the register stores and reads back a write clamped to 8 to 240 (32 to 960 codes), the range
       that from any code within the rail margin of 32 lands clear of both rails; written 0 and 255
       the band steps once, the code goes from 992 to 960 and to 32, and the loop locks in band 22
       at code 461
   * - with the integral path frozen in lock, STATUS read 84h (lock, state locked) for 10 us with
       the reference moved by 2,500 codes' worth while the loop slipped cycles (T-6)
     - under the freeze the locked state ignored one-sided decisions, and a frozen code never
       reaches a rail, so nothing could end the lock
     - no lock while the path is frozen: the freeze sends the locked state to track and keeps it
       there, and lock returns by the normal rule once the freeze is cleared. A count of clk_logic
       cycles over eight ref_tick periods was not used: in this case the pump's 60 MHz reach leaves
       a slip of about 30 MHz, and such a count, taken by a monitor on a copy of the bench, read 63
       or 64 in all 12 windows of the 10 us, inside its tolerance of 64 ± 1
   * - the first bench case placed each loss one edge later than asked
     - the process that counts clk_logic edges and the wait on the same positive edge ran in an
       unspecified order
     - the count is read on negative edges only; each case now checks the edge at which its hold
       was taken, and, for a loss after the search's end, the edge at which the search ended

The logic's push after a return in track was run on the transistor DAC with the bias block and
varactor B's network in the dac bench of commit 89605cd (`signoff sim signoff/pacholt.toml dac`,
one corner at a time, schematic). The code goes from 700 to 444 at a clk_logic edge and back after
7 and after 40 cycles, the shortest and longest push over the 16 return phases of the logic bench.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - a settling wait of 160 ns after each return left vdac 0.18 LSB from the held code's level
       at tt, and one of 320 ns left 0.245 LSB at slow, against the run's check of 0.25 LSB
     - after the return vdac overshoots by about 4.6 LSB some 80 ns later, and at slow this tail
       decays with about 77 ns, much slower than the DAC's 12.5 ns pole; the pushed level itself is
       within 0.02 LSB after 240 ns
     - a wait of 480 ns, which leaves 0.017 LSB at slow and under 0.001 LSB at tt and fast
   * - vdac differs from the model's DAC by 95.5 LSB at fast, 106.6 at tt and 117.3 at slow over
       the push, and its running integral lags the model's by 0.49, 0.67 and 0.94 logic cycles of
       the whole push
     - the model's DAC output (32 kohm scaled with the filter's sheet resistance, and 125 fF with an
       estimated 30 fF of varactor B) puts its pole at 44.7, 39.9 and 35.6 MHz, while the transistor
       DAC into varactor B's network reads 15.9, 12.7 and 10.2 MHz
     - none in the DAC; the row dac_push_model bounds the difference at 128 LSB, about what a lag
       of one logic cycle gives, and the model's capacitance is left open for the model bench

model bench readings: settled tones, returns on the lost grid, held lock
------------------------------------------------------------------------

The model bench on commit 809ed92 reads bandwidth and peaking from two tone windows of one base
period (3.33 us) that begin 2 us after the tones start, and prints them only when no tone's gain
differs between the windows by more than 0.3 dB. Each return of the reference is placed against
the last reference edge before its loss, and the returns are 2.5 us apart, the 2 us limit and
0.5 us of held lock. Lock and relock time are read at the rise after which lock holds until the
next loss or the end of the run, and the lock run stops once lock has held for 2 us without a
drop. A linear type-II loop (zero at a tenth of the crossover, crossover 1.5 to 4 MHz) through the
bench's own reading gave a window spread of at most 0.002 dB and the true bandwidth within 1.2 %
with the tones started 2 us ahead, and a spread of 0.63 to 1.17 dB with the tones started at the
window (tests of the model bench).

All figures in this section come from the model fitted to the schematic. The bench runs are
`signoff sim signoff/pacholt.toml model --corner C -j 1` on commit 809ed92 (the bench code of
commit 6a0027b), one corner at a time with the three reference frequencies one after another, on
a machine shared with other runs. Dev runs are the bandwidth or relock deck alone with the fits of
those runs, two side by side; their scripts were not committed.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - slow
     - fast
   * - tone window spread (dB)
     - 2.07
     - 0.66
     - 0.88
   * - bandwidth of window 1, window 2 and their mean (MHz), not printed as a figure
     - 3.10, 2.37, 2.46
     - 4.64, 4.31, 4.53
     - 2.98, 3.03, 3.01
   * - peaking of the mean (dB), not printed as a figure
     - 0.11
     - 0
     - 0.80
   * - lock time at 156.25, 152.34 and 160.16 MHz (us)
     - 40.53, 40.95, 37.31
     - 40.09, 43.29, 39.43
     - 38.94, 39.83, 38.69
   * - worst relock at 156.25 MHz (us) and its return phase
     - 1.67 at 0.875
     - 1.58 at 0.875
     - 2.5, two returns without held lock
   * - worst relock at 152.34 MHz (us) and its return phase
     - 1.79 at 0.875
     - 2.5, two returns without held lock
     - 1.75 at 0.9375
   * - worst relock at 160.16 MHz (us) and its return phase
     - 1.72 at 0.8125
     - 1.69 at 0.8125
     - 1.65 at 0.6875
   * - CPU and wall time of the three runs (s)
     - 989, 614
     - 1059, 658
     - 1441, 890

Over the 16 phases relock grows with the phase, from 1.0 to 1.3 us near 0 to 1.6 to 1.8 us at 0.8
to 0.94 of a period, against 1.31 to 1.58 us in CI run 70c652d, where every return after the
first came back at the same phase. The bandwidth run took 42 CPU s at tt and slow and 62 at fast,
the relock run 67 to 123 CPU s.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the bandwidth and peaking rows went unmeasured at tt, slow and fast, because the two tone
       windows differed by 2.07, 0.66 and 0.88 dB at one tone against the 0.3 dB bound
     - the model's own phase wander. In dev runs at tt with six one-period windows the window
       bandwidths went 3.10, 2.37, 2.62, 2.50, 2.56 and 2.03 MHz at jitter seed 6 and 2.54,
       2.46, 2.00, 2.69, 2.24 and 2.05 MHz at seed 3, with no trend over 20 us, and the delay left
       after the tone fit wandered by up to 0.37 ps in 0.5 us means against tones of 1 ps. Pairs of
       two-period windows differed by 1.91 and 0.87 dB, and pairs of three-period windows by 1.16
       and 1.03 dB, so longer windows bring little
     - open (bandwidth-scatter). Tried, not taken: the six-window run (89 CPU s against 42), and
       tones of 3 ps (dev runs at tt, seeds 6 and 3), which gave spreads of 1.07 and 0.76 dB and
       readings of 2.51 and 2.09 MHz. The bound stays, because the linear loop read with its tones
       started at the window is off by up to 0.55 dB a tone
   * - the relock rows passed without their worst return phase (T-3)
     - every return was placed against absolute time, so at 156.25 MHz all returns after the first
       came back 0.3125 of a period from the grid they lost
     - each return is set against the last reference edge before its loss (commit 809ed92); the
       worst relock moved from 1.40 to 1.67 us at tt, at a phase of 0.875
   * - at fast and 156.25 MHz, and at slow and 152.34 MHz, two of 16 returns each had no held
       lock, so relock printed its 2.5 us window as a lower bound (relock_time at fast and
       relock_time_ref_range at slow missed)
     - lock rose and fell to track again before the next loss. At fast the returns at 0.25 and
       0.8125 of a period locked at 1.35 and 1.63 us and dropped at 2.27 and 2.48 us, and at slow
       those at 0.5 and 0.75 locked at 1.53 and 1.60 us and dropped at 2.28 and 2.40 us. The first
       rise, which the bench read before, would have given 1.75 us at both. Why the lock rule lets
       go 0.75 to 0.93 us after it rose was not traced
     - open; the loop's circuits and gains were not changed here. Tried, not taken: the relock run
       with the 0.5 ps step near div's edges (commit dc6bf42, taken back in commit 6a0027b). Dev
       runs with the same fits held lock at all 16 returns at fast and 156.25 MHz (worst 1.80 us
       at 0.9375) and at slow and 152.34 MHz (1.61 us at 0.5625), but the bench on dc6bf42 at fast
       then lost held lock at 160.16 MHz at the return at 0.6875 (rise at 1.59 us, drop at
       2.35 us), where the 5 ps step had held. At slow on dc6bf42 all 48 returns held, the worst
       1.82 us at 0.875 (156.25 MHz). The fine step roughly doubled the relock run, to 176 to
       232 CPU s, and the corner's three runs to 1598 CPU s at slow and 1717 at fast

loop bench on the damped amplitude loop
---------------------------------------

The figures below come from the schematic at fast, on the oscillator of commit 8c0ce2d (the damped
amplitude loop) with the loop bench's fits of band 12, code 631 and Kvp 99.0 MHz/V. The dev runs are
the loop bench's own decks run through `signoff sim` of a configuration that was not committed: the
oscillator fit, the 10 ns timing run, the ten-cycle run placed from it as in CI run ab5284f, and the
timing run's deck held for 90 ns with the amplitude loop's nodes recorded. In that held run the
oscillator's frequency, in windows of 32 cycles against its mean at 79 to 86 ns (5.05330 GHz), and
the nodes at each window's middle were these.

.. list-table::
   :header-rows: 1

   * - window (ns)
     - frequency (ppm)
     - tail_ref (V)
     - amplitude_control (V)
     - vp - vn (mV)
   * - 3.3 to 9.6
     - -1137
     - 0.4696
     - 0.9023
     - -15.4
   * - 9.6 to 16.0
     - -827
     - 0.4895
     - 0.8130
     - -7.1
   * - 16.0 to 22.3
     - -213
     - 0.4909
     - 0.8098
     - -3.9
   * - 22.3 to 28.6
     - -51
     - 0.4917
     - 0.8088
     - -2.3
   * - 28.6 to 35.0
     - -6
     - 0.4919
     - 0.8083
     - -1.5
   * - 35.0 to 85.6
     - 1 to 13
     - 0.4920
     - 0.8081 to 0.8082
     - -1.1 to -0.7

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - with the damped amplitude loop the ten-cycle run's reference drifted by about 8.5 ps a cycle
       at fast (CI run ab5284f); the dev run repeated it to 0.1 ps (-54.8, 41.0, -69.7, 21.4, -88.8,
       3.6, -104.6, -10.4, -115.1 and -18.4 ps)
     - the timing run read the oscillator from 4 to 10 ns, 5.04536 GHz, 1,570 ppm below the
       5.05330 GHz it reaches from about 35 ns. Its period fell from 202 ps to 197.4 ps at 3.5 ns,
       rose to 198.36 ps at 8 ns and then fell to 197.89 ps. Over the same time tail_ref rose by
       22 mV, about 750 ppm at 32 to 35 ppm a mV (estimate from the settling notes at slow), and
       vp - vn came back from -15.4 to -0.7 mV, about 290 ppm at the fitted Kvp. The judged cycles
       ran from 8.9 to 73 ns, where the oscillator had mostly settled, so the reference set at the
       early frequency fell behind by about 1,300 ppm at first and less later, as the pump's lag
       corrections pulled vp - vn down to -30 mV. The supply power rose too, from 16.98 mW in the
       first divided cycle to 17.27 mW from 28 ns on, so the judged cycles also read power before
       it had settled. The oscillator of CI run 70c652d was not run in this deck, so why its early
       frequency happened to serve is not known
     - the timing run lasts 30 ns and reads the frequency over its last 16 cycles, after checking
       that they lie within 100 ppm of the 16 before them (33.8 ppm at 30 ns at fast, where the same
       check gives -1,909 ppm at 10 ns and 110 ppm at 20 ns in the held run). The reference keeps to the timing run's own
       divided edges and continues at that period after them. The judged cycles begin at the first
       predicted edge after 18 ns, their supply current over the first two cycles must lie within
       0.5 % of that over the last two (0.9 % from 8.9 ns in the dev run), and the mean lead of
       their last pair within 25 ps of that of their first. The run stops 0.5 ns after the edge
       that closes the last cycle instead of 1.3 ns
   * - the fix costs CPU time: the timing run of 30 ns and the ten-cycle run to 85.4 to 86.6 ns took
       1,168 to 1,195 CPU s a corner (below), against 748 s for the 10 ns timing run and the ten-cycle
       run to 73.7 ns of the dev runs at fast on the same machine
     - the judged cycles wait for the supply current to settle, and the timing run for the
       frequency; both runs spend their first 20 ns starting the same oscillator, and the timing run
       settles slowest at slow (-165, -107 and -72 ppm between its last two windows at 20, 25 and
       30 ns) and fast (110, 86 and 34 ppm), while tt settled within 30 ppm by 20 ns
     - open: a shorter timing run needs a looser bound or a start that does not repeat the
       oscillator's settling; judged from 8.9 ns as before with the reference on the timing run's
       edges would save about 12 ns of the ten-cycle run but reads power 0.9 % early
   * - `signoff sim` of the loop bench at fast, tt and slow, one at a time (commit 0919c19, whose
       bench differs from the committed one only in a comment), on a machine that other sessions
       shared: every ten-cycle check passed
     - fast: band 12, code 631, Kvp 99.00 MHz/V, timing departure 33.8 ppm, judged from 21.62 ns,
       count and sign errors 0 and 0, power 17.260 mW, lead drift -3.38 ps, current moved -0.12 %,
       locked with -4.19 ps, phase and frequency step agreements 48.59 and 64.66 %, varactor A
       127.06 %; tt: band 18, code 406, Kvp 94.18 MHz/V, -11.4 ppm, 21.87 ns, 0 and 0, 15.927 mW,
       -3.22 ps, -0.17 %, locked with -0.41 ps, 14.79 and 60.36 %, 124.62 %; slow: band 23, code 412,
       Kvp 92.12 MHz/V, -72.0 ppm, 22.64 ns, 0 and 0, 14.832 mW, -1.65 ps, 0.27 %, locked with
       4.37 ps, 9.33 and 44.62 %, 124.03 %
     - the bench took 65.5, 67.0 and 67.3 CPU minutes and 25.5, 26.2 and 26.1 minutes of wall time
       (fast, tt, slow): timing runs 297, 274 and 342 s, ten-cycle runs 871, 896 and 854 s, settling
       runs 1,363, 1,438 and 1,407 s, steps runs 1,201, 1,217 and 1,190 s. The settling and steps
       runs took 1.3 times their CPU time of commit 305182d at tt alone, so the machine was slower
       than then. The bench's time-out is 140 minutes
   * - with the damped amplitude loop the holdover bench at fast (125 °C) read a static correction
       of -94.76 ppm against its bound of -94 to 94 (-79.9 ppm in CI run 70c652d), and a holdover of
       106.3 ppm against 90.4 (`signoff sim` of the holdover bench at fast on commit 0919c19, 395.5
       CPU s); its own fit gave band 14, 5.0472 GHz and Kvp 129.7 MHz/V, with the lock's mean lead
       -13.46 ps and a decision balance of -1
     - not traced; the correction is the mean control voltage times the bench's fitted Kvp, and the
       fits read the oscillator before its amplitude loop settles (fit-loading)
     - open (holdover_static_correction at fast)
   * - the spur bench at fast on the same commit (`signoff sim --samples 0`, 84.4 CPU s) read a
       reference spur of -60.14 dBc against -64.2 in CI run 70c652d, with a ripple of 2.779 mV and
       its own Kvp of 110.6 MHz/V at 5.1529 GHz
     - not traced; the sink excess (-3.10 %), the pump's gains (4.98, 4.24, 2.39 and 1.69), the
       reset pulse (75.4 ps), the offset (1.64 ps) and the sink excess in lock (2.51 to 4.09 %) read
       as in CI run 70c652d
     - none; the row still meets -42 dBc

tuning bench cost and settled check
-----------------------------------

The figures below come from the schematic at tt. Dev runs went through `signoff sim` with
configurations that were not committed: a profile of a 30 ns cut of chain 2 at code 0, the settling
deck (benches/settle.py) and a hold deck that keeps one band for 80 to 180 ns after the start. The
oscillator of each run is named by its commit or by the change on top of it. Runs shared the
machine with other benches, so their CPU times carry some contention.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the bench costs 134 to 147 CPU minutes a corner in CI run 70c652d against 45 (tuning-cpu)
     - profile of the 30 ns cut on commit 550e656 (attempt 3 of the oscillator, 7,800 time points
       of about 3.9 ps, 3.3 iterations a point, device evaluation 86 % of the time and the matrix
       solution 1.5 %), in three sets of runs side by side: 108.1 CPU s as the bench stood, 91.5 s
       with the 15 kit buffers on the band and code lines replaced by sources through a resistance
       and 97.5 s with KLU; then 78.5 s with both and 37.3 s for a throwaway copy without the DAC
       (vdac from a source through 5k); then 94.1 s with both and 54.4 s for a copy whose DAC kept
       its ladder, followers and leg switches but lost its 56 kit cells (their outputs held by
       sources at code 0), each from ngspice's own accounting. The DAC is about two thirds of every
       step and its kit-cell decoder alone about 40 %, although both stay static through each chain
     - the bench's band and code lines are driven through 1 kohm, about a flop's output stage, and
       the chains run with KLU (commit b824988); the DAC stays transistors, so its decoder is the
       next lever and belongs to the DAC
   * - the first reading of every chain, 25 ns after the start (38 ns in CI run 70c652d), lay 70 to
       90 ppm from the settled frequency, although every look-back passed
     - hold deck at tt with attempt 4 of the oscillator: band 20 at code 1023 lay 107, 88, 50, 24
       and 4 ppm from its value at 160 ns at 10, 25, 40, 60 and 100 ns after the start, band 28
       at code 0 73, 46 and 20 ppm at 25, 40 and 60 ns, a time constant of about 25 ns. The node
       fixed, the source and drain bias of varactor a's vn sub-pair (60k and 30k with 1 pF, about
       20 ns), stood 2.5 mV above its end at 10 ns and 1.1 mV at 30 ns: the start moves the
       sub-pair's channel charge onto it. A tail this slow moves by 2 to 3 ppm a ns, which a
       look-back of 8.4 ns and 5e-5 cannot see
     - fixed's divider 20k and 10k (commit 2e81449), about 7 ns with the 1 pF and 40 uA more from
       vdd: band 20 at code 1023 then lay 9, 6 and 2 ppm from its value at 80 ns at 25, 40 and 50 ns,
       and band 28 at code 0 -9, -3 and -2 ppm at 25, 35 and 50 ns. What remains at code 1023 is
       vdac_low taking back the high-code segment's charge (1.7 mV at 10 ns, about 25 ns)
   * - the look-back alone passed a reading 83 to 98 ppm off after band 16 to 20 at tt
       (tuning-settle-check)
     - a fast part over the look-back cancels a slow tail, or a tail slower than the look-back
       moves too little over it
     - each reading also bounds what a tail may still move, the least-squares slope over the
       reading and the five windows before it times 30 ns, the longest time constant left
       (vdac_low); a reading fails when that or any of its six look-back windows is beyond 5e-5.
       Tests: a 10 ns tail 90 ppm short read early fails and settled passes, in both signs; a fast
       overshoot that hides a slow tail 79 ppm short from the look-back fails the bound; ringing
       with a 13 ns period fails at every phase; a short or garbled chain table fails
   * - attempt 4 of the oscillator (XCa2 370 fF, XCa1 186 fF) had been run at slow only
     - settling deck, plan bit2 at tt on commit 550e656 with attempt 4: set bit 2 came within 5 ppm
       of its end from 11 ns (22 ppm at 12 ns with attempt 3) and passed the look-back and error
       bound (six windows, 35 ns) from 16.0 ns against 24.4; clear bit 2 from 22.0 against 22.6
     - taken (commit 2e81449)
   * - the staircase up in one band and down in another mixed the tank's lag with a difference
       between bands, and one mean shape served every covering band (design review T-5)
     - the lag check compared unlike bands, and a band with its own slope peak read the mean
     - the chains of the two staircase bands' groups end in them at both codes, so each staircase
       band runs up from code 0 and down from code 1023, each leg from a settled code; the legs'
       shapes must agree within 10 %, a band's slope is their mean, and each covering band takes
       the shape interpolated in frequency between the staircase bands that share its varactor b
       network (one network today), times its own dac range. Tests: a lower staircase band with a
       9.5 % slope peak reads its own largest step within 0.2 %, where the mean of the two bands
       reads it 3.8 % low; a down leg 50 mV late fails the lag check; bands of a network with fewer
       than two staircase bands read no step
   * - KLU stopped the chains of the bench at tt (signoff sim on commit 2e81449): chains 1 and 2 at
       code 0 ended with a time step too small at 49.4 ns, their second band change
     - not found; a dev run of chain 2 at code 0 to 56 ns stopped there with KLU (182.8 CPU s) and
       ran through with the default solver (252.2 CPU s)
     - the chains run with the default solver again (commit d6d3b7d); the dac transfer keeps KLU,
       which it has always used
   * - the bench at tt on commit d6d3b7d (signoff sim, three runs side by side, other benches on the
       machine) withheld every figure read from the bands: 62 of 64 readings passed, but band 20 at
       code 0 after band 21 and band 4 at code 1023 after band 5 had 50.3 and 57 ppm left at 16.5 ns
       (moved 9.3 and 12 ppm). The figures it printed unjudged: cover 4.65625 to 5.40559 GHz,
       overlap 42.91 % (bands 11 and 12), dac step 22.98 to 50.97 kHz (staircase bands 12 and 20,
       legs 9.97 and 6.39 % apart in shape), amplitude 0.2084 to 0.2173 V, settled device voltage
       1.3971 V, band step 21.597 MHz, varactor b spread 32.96 %; judged: start-up gain 2.810 and
       device voltage 1.6181 V over the whole run. It took 6,858.6 CPU s (114 minutes) and 2,577 s
       of wall time, 1,452 ns of transient at 3.1 to 5.6 CPU s a ns
     - a cleared bit 0 leaves a small residue of the amplitude loop that the error bound, 30 ns
       times the slope, reads as up to 57 ppm at 16.5 ns; the settling deck had shown 14.4 ns at
       most for it
     - a cleared bit 0 waits 20 ns (commit be79ab6); dev runs of 21 to 20 at code 0 and 13 to 12
       at code 1023 then read left -5.6 and -12.4 ppm and moved 5.9 and -2.4 ppm, within 0.6 and
       3.2 ppm of the bench's readings at 16.5 ns. The whole bench was not run again, nor at slow
       or fast. Its cost stays far above 45 CPU minutes (tuning-cpu): the readings now wait for the
       error bound, four staircase legs take 160 ns, and the static DAC takes two thirds of every
       step

relock that falls back to track after a return
----------------------------------------------

On commit 809ed92 the model bench at fast and 156.25 MHz, and at slow and 152.34 MHz, had two
returns each whose lock rose and fell to track again 0.75 to 0.93 us later, so relock_time at
fast and relock_time_ref_range at slow printed the 2.5 us window as a lower bound. This section
traces the fall at fast and 156.25 MHz and records the logic changes tried against it.

All figures are from the model fitted to the schematic. The fits and the relock deck are those
of `signoff sim signoff/pacholt.toml model --corner fast -j 1` on commit 5c981c6, stopped once
its relock deck was written. Dev runs are that deck run by hand with the code, band, vp - vn and
phase saved and the decision pairs, clk_logic and ref_missing dumped from the event nodes, one or
two side by side (about 110 CPU s each). Their scripts were not committed. On the RTL of 5c981c6
the deck gave the bench's figures of 809ed92 again: the returns at 0.25 and 0.8125 of a period
rose at 1.347 and 1.632 us and fell at 2.273 and 2.478 us, and the other 14 held from 1.16 to
1.75 us.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - return at 0.25
     - return at 0.8125
   * - code held over the loss
     - 554
     - 554
   * - push to code 298 and back (us after the return)
     - 0.15 to 0.45
     - 0.15 to 0.78
   * - code path in catch-up before lock
     - 554, 555 from 1.1 us
     - 554, 555, 554
   * - lock rise (us) and code at the rise
     - 1.347, 555
     - 1.632, 554
   * - net up pairs in the 64 before the rise (half windows)
     - +19 (+12 and +7)
     - +14 (+12 and +2)
   * - net up pairs in the 64 after the rise
     - -39
     - -46
   * - net pairs at the tracking Ki before the code moved
     - -54, code 554 at 2.37 us
     - -49, no move before the next loss
   * - fall to track (us), at a window sum of 16 of 128
     - 2.273
     - 2.478

The band stayed at 13 through every return, the logic went only through HOLD, TRACK and
LOCKED, and each push put the held code back exactly, so neither a band step nor the push
moved the loop. At the return at 0.25 the mean of vp - vn over 0.1 us windows stayed between
23.3 and 26.4 mV before the loss and from the end of the pull-in on (the filter's RC is 4.8 ns),
so the pfd's pull-in had ended well before the lock rose. The fall is the lock detector's own loss rule: each half window was within
12 of its middle, so lock rose with the whole window 14 to 19 pairs one-sided, while the catch-up
Ki (1/8 code a pair) had left the accumulator about 0.5 to 0.6 code inside a code that turned
out too high. At the tracking Ki of 0.011 code a pair the decisions then stayed one-sided for
longer than the 64-pair window allows (48 off the middle), 0.93 and 0.85 us after the rise. Six
of the other 14 returns came within 9 to 18 pairs of that bound (-30 to -39 after lock).

The bench on commit 5c981c6 at slow (`signoff sim signoff/pacholt.toml model --corner slow -j 1`,
1130 CPU s and 697 s of wall time for the three runs, model) gave the figures of 809ed92 again:
lock 40.09, 43.29 and 39.43 us and worst relock 1.58, 2.5 and 1.69 us at 156.25, 152.34 and
160.16 MHz, with the returns at 0.5 and 0.75 at 152.34 MHz rising at 1.533 and 1.598 us and
falling at 2.282 and 2.397 us. A dev run of that run's relock deck shows the same cause. The
catch-up carried the code from its held 304 and 303 up to 305, the rise came with 12 and 18 net
up pairs in the window, and the tracking Ki brought the code back to 304 within 0.19 us. At 304
the decisions then stayed down (53 net down pairs in the 64 after each rise), so the window
reached its one-sided bound while the code needed one more step.

Every variant below shows the same swing. Over the catch-up the decisions lean up (+9 to +23
net pairs of 64 before lock at most returns), and after it they lean down for 0.6 to 0.8 us, even
with the code at its held value 554, while the phase moves by 1 to 2 ps with the code standing.
That swing, and not the catch-up Ki alone, is what the lock rule sees. Its source, a slow tail of
the pull-in in the model's pump at small leads or the bang-bang integral's own slow cycle, was
not traced.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - at fast and 156.25 MHz the returns at 0.25 and 0.8125 rose to lock at 1.347 and 1.632 us
       and fell at 2.273 and 2.478 us (relock_time and relock_time_ref_range missed, model,
       bench on 809ed92 and dev run on 5c981c6)
     - lock rose while each half of the 64-pair window was within 12 of its middle but the
       catch-up had left the code up to 0.6 code past its target, and the tracking Ki walked it
       back too slowly for the one-sided bound of 48 pairs
     - open. Six dev attempts on the relock deck at fast and 156.25 MHz, none taken because none
       held lock after all 16 returns. A catch-up Ki halved every 16 pairs (256, 128, 64) with
       lock withheld until it ended held 12 of 16. RESUME_KI at 64, the last acquisition Ki,
       held 15 (worst 1.82 us at 0.875), but the return at 0.8125 never locked as the code
       cycled over 553 to 555. RESUME_KI at 128 held 14 (0.25 fell at 2.27 us, and 0.8125 rose at 2.04 us, too
       late for 0.5 us of held lock). Catch-up steps
       that change the code landing on the edge of the code they enter held 15 (worst 1.83 us
       at 0.75), but the return at 0.1875 rose at 1.25 us and fell at 2.10 us; with RESUME_KI
       at 64 it held 15 (0.875 never locked) and at 128 it held 14. The logic bench gave 0
       failures of 57 cases with the halved Ki and with the edge landing


whole CI run 1b562cd
--------------------

The figures below come from the whole .ci/run of commit 1b562cd in a fresh clone with an empty
HOME. It ended in SIGNOFF OPEN with every failing item on the pending list. Development simulations
of the pump repair ran beside it, one or two at full priority for about its first 30 minutes and
at the lowest priority after that.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the whole run took 5266 s of wall time and 566 CPU minutes, against 60 minutes and 200
     - the tuning bench took 90 to 105 CPU minutes and 70 to 79 minutes of wall time a corner,
       the loop bench 51 to 54 and 35 to 40, with about 20 processes on 8 cores for most of the
       spec check (4733 s)
     - open (ci-cpu, tuning-cpu); the tuning bench cost 134 to 147 CPU minutes a corner in CI run
       70c652d, before its readings were retried in place of a longer wait
   * - the tuning bench at fast read no DAC steps
     - the staircases up and down in band 16 differ in shape by 11.3 % against 10 % (10.0 % in
       band 6); the steps would be 21.53 to 61.99 kHz
     - open (dac_step_min, dac_step_max); varactor B's flat slope is later work
   * - one tuning reading at slow (band 15, code 0) and three at fast (band 17 and 14 at code 0,
       band 21 at 1023) missed their settled check 16.5 to 20.5 ns after a band change
     - tails after a cleared bank bit, as in the tuning bench's section above
     - each was read again from a start in its own band after 60 ns and passed (168 to 211 s of
       wall time a retry), so the pending row tuning-settle-check was removed
   * - the holdover bench's static correction at slow read -121.1 ppm against its stretch bound of
       94 (-91.1 ppm in CI run 70c652d), with the lock's mean lead -26.1 ps and the bench's own Kvp
       162.7 MHz/V (-83.1 at tt, -93.9 at fast)
     - the damped amplitude loop raised the holdover fit's Kvp, and the fit still reads the
       oscillator before its amplitude loop settles (fit-loading); the lead is the pump's offset
       from the sampler's zero at today's overlap
     - open (holdover-static-correction); the pump's repair and the loop's re-centring come next
   * - the model bench's bandwidth windows differed by 2.42 (tt), 1.71 (slow) and 0.53 dB (fast)
       against their 0.3 dB bound, so no bandwidth or peaking was read
     - the model's own phase wander (bandwidth-scatter)
     - open (bandwidth_low, bandwidth_high, peaking)
   * - relock at fast and 156.25 MHz printed the 2.5 us window as a lower bound, one return having
       locked and fallen back to track
     - the lock detector's half-window rule (relock section above)
     - open (relock_time); at both reference ends every corner relocked within 1.59 to 1.84 us


spur bench: held and alternating leads, the overlap window
-----------------------------------------------------------

The spur bench's lock run holds each lead of 5, 10, 30 and 50 ps for five reference cycles, then
alternates it in sign for four, and holds -5 and -10 ps for five, 52 cycles with the sampler's
zero at the start. A reading is the mean of the last two cycles. The detector's outputs alternate
from one cycle to the next, because the sampler's toggle flop on ref and the fifth tspc on div
load alternate cycles differently: at tt the rise of up less that of dn at the sampler's zero is
0.4 and -3.5 ps on alternate cycles, and the lead measured at the pfd's internal edges 1.7 ps apart.
With today's pump two successive cycles of one held lead therefore differ by 3 to 4 fC, three to
four times Icp times 5 ps, whether the pump has settled or not. Each read cycle is checked against
the cycle two before it instead, within 5 % of Icp times the lead (the smallest lead for the zero),
and the first cycle of a held lead is left to the pump's memory of the lead before. An alternating
lead is set against the held lead's cycle on the same side of the detector's alternation, each
against the zero of that side. A figure that rests on a reading over the bound is withheld, so
its row fails. The bench's tests run an ideal detector and pump with a 2 ps alternation of up, a
pump that forgets a new lead's excess by 0.02 and by 0.2 a cycle, one that keeps 5 % of the last
cycle's lead, and lock runs cut to two, three and four held cycles, which fail.

The figures below come from `signoff sim signoff/pacholt.toml spur --corner C --samples 0` on
commit 04d75ed, schematic, one run at a time, tt and slow while a CI run used the machine and
fast after it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - slow
     - fast
   * - charge a cycle against Icp times the lead at 5, 10, 30 and 50 ps, worse sign, withheld
       where not settled
     - 4.39, 4.00, 2.37, 1.74, none settled
     - 4.33, 3.83, 2.49, 1.94, none settled
     - 3.90, 3.89, 2.22 not settled, 1.62 settled
   * - change from the cycle two before, zero and held leads (share of Icp times the lead)
     - 0.76; 0.15 to 0.61
     - 0.84; 0.23 to 1.13
     - 0.03; 0.05 to 1.48
   * - the same, alternating leads
     - 0.21 to 0.44
     - 0.26 to 0.32
     - 0.02 to 0.25
   * - alternating against held gain, worst (%), withheld
     - 14.2 at -10 ps
     - 13.2 at -10 ps
     - 15.8 at +50 ps
   * - overlap of up and dn within 10 ps of the sampler's zero (ps)
     - 95.0 to 102.9
     - 132.0 to 138.7
     - 68.6 to 75.4
   * - pump offset against the sampler's zero (ps), withheld
     - 0.73
     - 0.61
     - 1.31
   * - difference of the two paths' sink excess with vp = vn (%)
     - 0.033
     - 0.040
     - 0.009
   * - reference spur (dBc)
     - -61.3
     - -62.9
     - -60.4
   * - CPU of the bench, of which the lock run (s)
     - 137.5, 103.1
     - 145.4, 109.7
     - 159.1, 118.5

The bench first read each lead on its first two cycles (CI run of 1b562cd, 68.5 to 81.4 CPU s
a run), where today's pump gave 6.65, 4.69, 1.48 and 1.16 at tt in one sample. Its held readings
above agree with the review's six held cycles (4.72, 4.13, 2.40, 1.75 at tt). The sink figures of
the ten samples at tt below come from the sink runs of the CI run of 1b562cd, whose sink deck is
that of 04d75ed, read through the bench's excess_difference by hand; the bench has not run its
samples since.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - pump_gain_5ps to pump_gain_30ps, pump_memory and pump_offset withheld at every corner,
       pump_gain_50ps 1.62 at fast (spur bench on 04d75ed)
     - the pump's charge a cycle still moves by up to 1.48 of Icp times the lead between cycles
       two apart after four cycles held; the second review (S-1) traced the pump's memory to
       steering lines that do not reach their rails inside the overlap and to the diodes' source
       nodes, which refill for more than 3 ns
     - none in the bench, which must not pass a reading the pump has not settled; the pump's and
       pfd's repair (S-1) comes first
   * - overlap_window_low: 95.0 (tt), 132.0 (slow) and 68.6 ps (fast) against 240
     - the pfd cuts both outputs a fixed number of gates after both flops are set, sized for the
       150 ps reset pulse that a wrong offset budget asked for (second review, S-4)
     - the pfd's repair, as above
   * - sink_excess_match over 10 samples at tt: 0.48, 0.65 and 0.67 % in samples 4 to 6 against
       0.4 (0.009 to 0.040 % without mismatch)
     - the loops hold the two paths' excess on their dummies within 0.03 % of each other in every
       sample, but the step from dummy to filter, which no loop holds (sink_excess_lock_high), is
       0.17 to 1.38 % and differs between the paths under mismatch
     - none yet; the pump's repair with one excess target for both sinks (S-4)



loop bench verdict on the locked state
--------------------------------------

The settling run's verdict now requires the logic's locked state (LOCKED, not TRACK) at every
reference edge of both 64-cycle windows, the code within 2 codes over them and the static
correction within 94 ppm, and the run stops two windows and 4 cycles after the logic first locks.
Each cycle of the ten-cycle run must move v(vp) - v(vn) with its phase error by at least half of
2·Icp·lead/C, Icp and C being the block fit's at the corner. The figures below come from `signoff
sim` of the loop bench at tt (model oscillator and dividers, other blocks schematic, for the
settling and steps runs; schematic for the ten-cycle run), from the tt folder of the CI run of
commit 1b562cd, and from dev runs of those decks, as named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - the settling run of the CI run of 1b562cd at tt passed under the verdict before (tracking
       from 1.318 us, stopped at 2.170 us), but the logic entered its locked state only at about
       1.55 us, inside the first window
     - the lock detector needs the code still for 64 logic cycles after its last move of more than
       2 codes (0.73 us there) and the running sums balanced, while track begins when the last Ki
       stage ends
     - the run stops after the locked state; on 2744c98 it locked at 1.830 us (track from
       1.318 us), stopped at 2.682 us and was judged locked: -0.19 ps, -0.012 ppm, wander 0.01 ps,
       static correction -59.6 ppm, code span 0, start error 241.2 ps from preset 436 (fitted
       code 412, locked at 419). The ten-cycle run gave count and sign errors 0 and 0 with its
       weakest cycle at 238 % of 2·Icp·lead/C (0.277 mV/ps from the block fit); the phase and
       frequency step agreements read 15.68 and 55.83 %
   * - the bench's cost against 45 CPU minutes a corner
     - the wait for the locked state adds about 0.5 us to the settling run; the bench took
       50.8 CPU minutes and 23.8 minutes of wall time at tt on 2744c98 with the machine otherwise
       nearly idle: fits 169 s, settling run 1,314 s (49,473 accepted and 15,150 rejected time
       points), steps run 766 s, ten-cycle run 561 s, timing run 229 s, the model's steps 8 s
     - open (loop-cpu); attempts below
   * - first recorded attempt, failed: register requests three logic cycles high and two low from
       12.8 ns lost the first write in the settling and steps runs (`signoff sim` on 28328f6, code
       512 at the release)
     - a dev run of that steps deck with reg_ack brought out: clk_logic rose at 0.06, 12.88,
       25.68, 38.47, 51.27 and 64.06 ns, within 80 ps of each request edge; the reset synchroniser
       let the request synchroniser first sample at 38.47 ns, so the first write landed at
       64.06 ns, when the bus already held the CONTROL write's data
     - second recorded attempt, taken (2744c98): the requests start at 19.2 ns, half a logic cycle
       off clk_logic's edges, so the first write lands 3.5 cycles after its request rose while its
       data holds for four, and the settling run checks its preset at the release; the release
       came at 0.128 us against 0.166 us before
   * - the steps run's pull-in of 0.15 us before its 16 cycles of wander
     - in the CI run of 1b562cd the release's phase error of -40 to -51 ps settled within 0.13 us
       at every corner, with a 16-cycle wander of 0.43, 0.53 and 0.33 ps (tt, slow, fast) 0.15 us
       after the release against the 2 ps bound
     - third recorded attempt, taken: a pull-in of 0.10 us, whose wander window starts 0.15 us
       after the release; the wander check still fails a loop that has not settled
   * - fourth recorded attempt, not taken: the model oscillator's step bounded only around div's
       rising edge, which the pfd samples (dev runs of a 0.8 us cut of the settling deck of the
       CI run of 1b562cd at tt, with a copy of model/vco_phase.va built under /tmp)
     - 17,007 against 18,415 time points and 70,726 against 73,662 iterations (-4 %), 397 against
       406 s of analysis time in runs not side by side; the phase error agreed within 0.8 ps and
       the code within 4 codes at 0.79 us
     - model/vco_phase.va belongs to the model's own work; described there, not changed here
   * - fifth recorded attempt, not taken: KLU for the timing and ten-cycle runs
     - the timing deck at tt took 203.8 against 223.7 s side by side with the same 7,720 time
       points, its divided edges within 0.012 ps and its frequency within 1.1 ppm, but at fast KLU
       found no operating point ("timestep too small") in a 2 ns cut of that corner's deck
     - the transistor runs keep the sparse solver

pump repair, loop verdict and settled fit in progress
-----------------------------------------------------

The loop bench's verdict on the locked state (previous section) was run at every corner on commit
8103cfc (`signoff sim` of the loop bench). The loop was locked at tt, slow and fast, at 46.4 to 49.5
CPU minutes a corner against 45 (loop-cpu).

Two repairs were started on branches of their own and have not landed, so no figure of the
product's rows comes from them.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - attempt
     - what it gave
     - state
   * - pump: dummies held at the source's node, cascoded sources with their own gate and cascode
       lines, slower damped sink loops; the pfd's overlap set by an rppd charging a pmos gate
       (branch pump, commit 1f3ced1)
     - in a plain deck at tt (dev run, schematic) the charge a cycle read after held leads was
       0.85 of Icp times the lead at -10 ps and 0.87 to 0.88 with alternating leads at 5 ps;
       the spur bench, slow and fast were not run on it
     - open (pump_gain_5ps to pump_gain_50ps, overlap_window_low, sink_excess and the rows that
       rest on the pump)
   * - oscillator fit read once its amplitude loop has settled (branch model, commit 7417168)
     - Kvp 219.4 against 94.2 MHz/V at tt, so the model's crossover rose to 5.61 MHz on today's
       pump gain of about 3; the fit cost 218 against 121 CPU s
     - open (fit-loading); it lands with the linear pump and the loop's re-centring. Its five
       attempts: five readings in one ngspice process (the operating point after a transient fell
       into source stepping, stopped after 10 CPU minutes); an 8 ps step ceiling (no CPU saved,
       1,235 ppm low); looser tolerances (about 8 % less CPU, not taken); the varactor networks'
       nodes held at their means (neighbours dragged, 496 ppm off); the fit as taken, whose f0
       still lies about 75 ppm from readings after 26 ns because the varactor networks' start
       tails of 5 to 25 ns are left

CI run of eee8cd4
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the project's CI on eee8cd4 ended in SIGNOFF FAIL after 6124 s, with frequency_step_agreement
       failing at every corner (51.8 to 65.7 %) and not on the pending list
     - the row was dropped by mistake while the pending reasons were rewritten from CI run 1b562cd
     - the row is back with the figures of both runs
   * - the whole CI run of ed1db7a in a fresh clone with an empty HOME took 6314 s and 742 CPU
       minutes (spec check 5746 s, faults 509 s) and ended in SIGNOFF OPEN; its tuning bench at fast
       took 86 minutes of wall time
     - the tuning bench's cost (tuning-cpu), with the pump's development runs beside it at the
       lowest priority
     - open (ci-cpu, tuning-cpu, loop-cpu); every figure of the benches equals that of CI run
       1b562cd except the spur bench's held readings and the loop bench's verdict on the locked
       state, which landed between them
   * - the spur bench stopped with a TypeError where a trial pump gave a held gain below zero on
       one cycle of the detector (trial on branch pump at slow, schematic)
     - the pump memory's error message formatted its key, a lead and a detector cycle, as a number
     - the key is printed as it is, so the bench fails that corner with its own message; a test
       gives a negative held gain under such a key

pump, pfd and oscillator readings on branches
---------------------------------------------

Four branches worked on review items S-1 to S-4 and on the oscillator's settled readings. None is
in the product, because none meets its rows yet and the settled fit costs more than CI can take.
Each branch is kept in main's history by a merge that takes none of its files, so a trial's netlist
can be read back with `git show COMMIT:circuits/chargepump.spice`. The earlier branches named in the
sections above (pump at 1f3ced1, model at 7417168) were lost with their worktrees before they were
recorded this way, so those hashes do not resolve.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - branch
     - what it holds
     - why it is not in the product
   * - pump (7d787b9)
     - the pfd's cut delayed by a 4.2 kohm rppd charging a pmos gate, the flops reset from the cut
       latch (overlap 274 to 422 ps over the corners), and a pump without its diodes
     - the specification keeps a diode-connected device in each path; the pump's gain, memory,
       offset, sink excess and excess offset rows are not met
   * - pump2 (655f5a5)
     - the pfd of branch pump, the diodes back with a 10 uA keep-alive on each diode's source node
     - gains near 0.5, memory 31 %, sink excess -20 to +26 % at 0.28 V apart, tt only
   * - pump3 (332349e)
     - pump2 with the nmos steering switches as the sinks' cascodes (797a9b9, reverted)
     - sink excess -4.4 to +3.7 % at 0.28 V apart but gains 0.47 to 0.81, memory 217 %, offset
       -31.8 ps, tt dev runs only
   * - model (b232b66)
     - the fit, spur and holdover benches' oscillator readings taken once settled, with tests
     - the fit costs 626 against 117 CPU s at tt, about 8.5 CPU minutes more in each of CI's 15
       loop and model runs, and its Kvp (219.8 against 94.2 MHz/V) puts the crossover near
       5.6 MHz on today's pump; it lands with the linear pump and the loop's re-centring

branch pump: the pfd's overlap and a pump without diodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~


The work on review items S-1, S-2 and S-4 (second review) changed the pfd's overlap and the
pump's steering. The overlap window is now met at every corner. The pump's gain, offset and
memory rows are not. Figures name their run. "Spur bench" means `signoff sim
signoff/pacholt.toml spur --corner C --samples 0 --out DIR`, schematic, without mismatch samples.
"Plain deck" means benches/pfd_tb.sp or benches/chargepump_tb.sp run with `ngspice -b`, one
thread, with a header of the corner's kit sections. The 10 mismatch samples were not run.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - overlap of up and dn at the pump 95.0 ps (tt), 132.0 (slow), 68.6 (fast) against 240 to
       450 (spur bench on 04d75ed)
     - the cut came a fixed number of gates after both flops were set
     - the set edge of the cut latch passes an inv_2, a 4.2 kohm rppd charging a 2/1 um pmos gate
       and an inv_2, an nmos empties the delay node once the flops clear, and the flops are reset
       from the cut latch through gate_n, so the cut alone ends both outputs. Overlap 341.4 to
       345.8 ps (tt), 420.7 to 421.7 (slow), 274.2 to 277.1 (fast), spur bench on e92c5ea
   * - the first delay (5 kohm and a 4/1 um pmos gate, inv_1 stages) gave 588 ps (tt), 730 (slow)
       and 475 (fast) of up width at zero phase, and 3.7 kohm with a 2/1 um gate 387, 497 and 303
       (plain pfd deck on d8351fc); the spur bench at slow read 495.8 to 503.0 ps
     - two inv_1 stages on a slow ramp and the reset's inverter on the cut node made about 260 ps
       of the window out of gates, which spread 1.64 times from fast to slow
     - inv_2 into the resistor and after it, the reset pins driven from gate_n by a buf_2; the
       spread fell to 1.55 times (plain pfd deck, fast and slow, dev copy of the pfd)
   * - the diode's source node mid1 swung by about 0.5 V at every pulse and refilled from the
       filter for ns (S-1)
     - the blocking diodes of the reference design sat between each filter node and its steering
       switch
     - diodes left out. Each nmos steering switch is saturated when on, so it holds the sink's
       drain at about 0.47 V (tt) whichever node the sink draws from. With the 120 ps pulses of
       the plain pump deck at tt (e92c5ea) the charge of the sixth cycle against Icp times the
       lead is 1.10 at +50 ps, 1.24 at -50 ps and 1.36 at +10 ps, with 0.05 fC at zero lead,
       against 4.72 to 1.75 held before (S-1)
   * - with vp and vn 0.28 V apart a sink was 2.84 % (tt) below its source
     - the source's drain stepped between the dummy (held at the sink's node) and the filter
       node it drives (S-3)
     - each loop now holds its dummy at the node its source drives (loop 1 at vp, loop 2 at vn),
       so the source sees one drain voltage in both states. sink_excess -0.356 % (tt), -0.628 %
       (slow), -0.623 % (fast), spur bench on e92c5ea; still below 0, open
   * - open: the sink still reads 0.36 to 0.63 % below its source at 0.28 V apart
     - the sink's drain now steps by the split through the saturated switch, whose 0.13 um
       channel passes part of it (the sink's output conductance is about 100 uS at tt)
     - not tried: longer steering switches or a cascode under them
   * - both sources shared one 5 pF gate line (S-2)
     - a kick from one source's drain reached the other source
     - each source and its bleed have their own line from the master's gate through 10 kohm with
       2 pF to vdd
   * - open: the sink excess on the filter is 1.84 % (tt), 1.26 % (slow), 2.48 % (fast) against
       0.86 to 0.87 % on the dummy with vp = vn, so excess_offset reads 6.38 ps (tt) and 6.88 ps
       (fast) against 5 (spur bench on e92c5ea)
     - not found; the step from dummy to filter was there before the change (0.8 to 1.6 %)
     - bleed cut to 1/120 of the source so that the dummy's excess is 0.86 %; the two paths'
       excesses agree within 0.034 % at every corner
   * - open: charge a cycle in the spur bench 0.42 to 0.86 (tt), 0.63 to 0.71 (fast) and -0.27 to
       1.68 (slow) of Icp times the lead, pump offset 17.8 ps (tt), 17.3 (slow), 19.1 (fast), no
       reading settled within 0.05 (spur bench on e92c5ea)
     - not settled. In a dev run of the spur bench's lock deck at tt (commit 883015d, which adds
       an RC to the loops' inputs to e92c5ea's pump and has the pfd of d8351fc) up and dn rise and
       fall together at the sampler's zero, yet source 2 gives 87.2 fC a cycle against source 1's
       82.6 fC. With up leading by 50 ps, up lasts 440 ps and dn 380 ps against 400 ps each, but
       source 1's charge rises by only 5.9 fC and source 2's by 4.1 fC. So the sources still
       exchange charge with the filter at each switching edge. The likely path is each source's
       1152 um drain (about 0.2 pF of junction and the switches' gates), which the steering
       switch connects to a filter node that has moved away from its dummy. The plain pump deck,
       whose filter node vn carries no oscillator load, shows no such offset
     - next: a cascode under each source with its own cascode line, so that the node the switch
       sees is small; then the pfd's cut, which comes 20 ps sooner after the later edge when the
       edges are 50 ps apart (nand2 with one input already high)
   * - the spur bench at slow on e92c5ea stopped with "TypeError: unsupported format string passed
       to tuple.__format__"
     - a held gain at or below zero (-0.487 at +5 ps on one cycle of the detector) reached the
       error message of pump_memory in benches/spur.py, which formats its tuple key with :g
     - the bench was not changed on the branch; main fixed it in ed1db7a (the row of the CI run
       of eee8cd4 above). The slow figures above were read from that run's tables with the
       bench's own functions, its pump_memory wrapped so that it does not stop

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - attempt
     - what it gave
     - state
   * - pfd delay 5 kohm, 4/1 um pmos gate (d8351fc before its resistor change)
     - up width at zero phase 588 ps (tt), 730 (slow), 475 (fast), plain pfd deck
     - too long
   * - pfd delay 3.7 kohm, 2/1 um gate, inv_1 stages, flops reset by an inv_2 on the cut
       (d8351fc)
     - 387, 497 and 303 ps in the plain pfd deck; spur bench at slow 495.8 to 503.0 ps, with the
       former pump's gains 0.42 to 1.68 and offset over 6 ps
     - replaced
   * - pump with dummies held at the source's node and the diodes' gates on the filter nodes
       (not run alone)
     - the diodes' source nodes would still swing, so this gave way to leaving the diodes out
     - replaced the same hour
   * - a nmos cascode under each steering pair, biased from a 0.5/4 um diode fed by one source
       finger (dev op at tt)
     - the cascode's gate sat at 0.49 V, the sink went into triode (0.11 V across it, 437 uS)
     - taken out; the saturated switch does the same with 0.47 V to spare
   * - pump of 4089187 (no diodes, own gate lines, dummies at the sources' nodes, bleed 1/120)
       with the pfd of d8351fc
     - spur bench: held gains 0.54 to 0.81 at tt and 0.64 to 0.72 at fast, none settled at tt;
       overlap 383.9 to 389.5 ps (tt) and 300.7 to 305.4 (fast); sink_excess -0.356 % (tt)
     - kept
   * - each loop's filter input through 100 kohm and 1 pF (883015d)
     - spur bench at tt: gains 0.47 to 0.75, offset 16.6 ps, memory 45 %
     - reverted (e93b6c9); the loop's input was not the cause
   * - a pmos cascode under each source (384/0.13 um, 48 fingers) on its own 1 pF cascode line,
       biased by a 2/1 um pmos diode on a 10 uA mirror of i_cp (about 0.24 V across the source and
       0.12 V across the cascode at tt), on e92c5ea in a copy of the tree, not committed
     - spur bench at tt: held gains 0.59 to 0.79 at positive leads, offset 13.9 ps, the -5 and -10
       ps readings off (1.44 and 0.30); at fast the small leads went wild (-20.0 and 10.1) with
       offset 4.1 ps; both runs stopped in pump_memory's error message (bench bug below) and were
       read with the bench's own functions
     - not taken; the cascode leaves 0.03 V at slow with vp at 0.94 V, and its loop effects were
       not understood in the time
   * - pump of e92c5ea with the pfd of 457c0da
     - the figures in the table below
     - branch state

Spur bench on e92c5ea (schematic, --samples 0; tt alone, then slow and fast side by side while
another run used the machine). Each run cost 157.8 CPU s (tt), 164.3 (fast); the slow run stopped
in the bench before its CPU was printed.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - slow
     - fast
   * - overlap of up and dn near the sampler's zero (ps)
     - 341.4 to 345.8
     - 420.7 to 421.7
     - 274.2 to 277.1
   * - charge a cycle against Icp times the lead at 5, 10, 30 and 50 ps, worse sign, not settled
     - 0.423, 0.505, 0.646, 0.679
     - -0.274, -0.008, 0.419, 0.536
     - 0.628, 0.626, 0.654, 0.654
   * - the same at -5 and -10 ps
     - 0.734, 0.861
     - 1.681, 1.348
     - 0.690, 0.706
   * - change from the cycle two before (share of Icp times the lead), zero; held and alternating
     - 0.197; 0.068 to 0.419
     - 0.500; 0.039 to 0.432
     - 0.186; 0.015 to 0.807
   * - pump memory (%), withheld
     - 88.2 at -5 ps
     - not read
     - 57.4 at -5 ps
   * - pump offset (ps), withheld
     - 17.83
     - 17.33
     - 19.08
   * - reference spur (dBc)
     - -66.69
     - -59.06
     - -63.34
   * - sink_excess, worst over ±0.28 V (%)
     - -0.356
     - -0.628
     - -0.623
   * - sink excess with vp = vn, dummy to filter (%)
     - 0.856 to 1.844
     - 0.872 to 1.259
     - 0.862 to 2.481
   * - difference of the two paths' excess (%)
     - 0.0017
     - 0.033
     - 0.00001
   * - excess_offset (ps)
     - 6.38
     - 5.31
     - 6.88
   * - Icp (uA)
     - 216.5
     - 186.7
     - 254.6

The plain pump deck at tt on e92c5ea gives 563.9 uA from the pump's supply at idle; the same
operating point deck gives 7.4 uA less than the former pump, the bleeds' share. In the plain pfd
deck on e92c5ea the up width at zero phase is 343.0 ps (tt), 428.3 (slow) and 276.5 (fast), and
the pfd draws 129.8 uA (tt), 120.4 (slow) and 140.9 (fast) at zero phase, 8.7 uA more than the
former pfd's 121.1 uA at tt (slow and fast of the former pfd were not run).

branches pump2 and pump3: the diodes back, a keep-alive and cascode steering
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Branch pump3 starts from pump2's head and adds the cascode steering trial (797a9b9, reverted in
43d2d02) and the trace of where the half gain goes (332349e).

The diode-connected device on the sink side of each path is back, with its dummy twin between the
dummy node and the dummy steering switch, on top of the pump of branch pump (each source on its own
gate line of about 10 kohm with 2 pF, bleed 1/120, each loop holding its dummy at the node its
source drives) and the pfd with the 4.2 kohm delay (overlap 341 to 346 ps at tt). Each diode's
source node also carries a 10 uA keep-alive to ground. None of the spur bench's gain, memory,
offset or sink excess rows is met yet. Figures named `signoff sim` come from `signoff sim
signoff/pacholt.toml spur --corner tt --samples 0` (schematic). Figures named dev come from the
spur bench's own sink and lock decks of that run, with the chargepump subcircuit replaced by the
trial's and the lock deck's extra node voltages written out, run by hand with ngspice -b, one
thread, at tt (schematic). Slow and fast were not run on any trial below. The `signoff sim` of
2896f31 at tt, run at nice 19 while the project's CI used the machine, stopped at the bench's
20-minute time-out with no figure, so the keep-alive's figures are from the dev run alone.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - diodes back, dummies held at the source's node (`signoff sim` on 5954762, 166.7 CPU s):
       pump_gain_5ps to 50ps 0.48, 0.50, 0.57 and 0.57, pump_memory 32.1 %, pump_offset 6.17 ps,
       all withheld as not settled; sink_excess -19.64 % (filter side at 0.28 V apart, up to
       +26.52 % at the other sign); excess_offset 6.00 ps against 5; sink_excess_lock 0.86 to
       1.73 %, sink_excess_match 0.0003 %, overlap 341.4 to 345.8 ps, spur -75.2 dBc
     - between pulses the diode's source node floats and creeps up through the diode in weak
       inversion (0.46 V 1 ns after a pulse, 0.527 V before the next, still rising about
       6 mV/ns), and each pulse pulls it to about 0.29 V, so the node's refill never settles and
       the zero's cycles drifted by 0.24 of Icp times 5 ps. The sink's drain follows the node its
       sink draws from (vn on the filter, the dummy at vp otherwise), and the sink (320 um by 2 um)
       moves by about 1.3 % for 25 mV of drain at 216 uA (DC sweep, dev), so 0.28 V between vp
       and vn moves it by 20 %
     - the keep-alive below for the node; the sink's drain is still open
   * - without the diodes (branch pump's last state, e92c5ea, dev lock run): gains 0.42, 0.51,
       0.65 and 0.68, memory 88 %, offset 17.8 ps, none settled, spur -66.7 dBc
     - not traced; recorded because the diodes' return made no row worse than this
     - none
   * - each loop holding its dummy at the node its sink draws from, as the plan has it (dev sink
       run, diodes back): sink excess on the filter -8.85 to +14.36 % over vp minus vn of
       ±0.28 V, source 1 +11.70 % and -11.13 % between its states at -0.28 and +0.28 V
     - the source's drain then steps by vp minus vn between its states, and the step couples
       through the source's drain-gate capacitance (about 0.35 pF) into its gate line, whose
       time constant is hundreds of ns; its headroom at 0.94 V leaves it little output
       resistance as well. Held at the source's node, the source moved by under 0.06 % between
       states and by under 0.62 % with the other path's pulse (dev sink runs)
     - the loops stay on the source's node, which S-3 needs; the sink's drain needs its own hold
       (below)
   * - keep-alive of 10 uA on each diode's source node (2896f31, dev lock run): gains 0.51, 0.52,
       0.56 and 0.57, memory 31.2 % at -5 ps, offset 7.81 ps, spur -72.9 dBc; every reading
       settled but held -5 ps (0.159 of Icp times the lead against 0.05), which follows the
       alternating 50 ps segment
     - the node now swings 0.40 to 0.24 V and is back within 1 ns. The gain stays near half
       because, with 20 ps more lead, the charge a cycle rose by 0.75 of Icp times that lead
       on vp and by 0.47 on vn (held 30 against held 50 ps). Part of it is the sink's
       charge during its steering transition, which the diode's node shares with the sink's
       drain, and part of it is on the source's side and was not traced. The slow memory after
       large leads points at a node with a time constant of tens of ns (the source gate lines,
       the loops or the filter's common mode), not yet told apart
     - kept, because it settled the readings. Its current is a common-mode load on the filter;
       a mismatch of the two keep-alives between paths is a differential current over the whole
       period, about 3 ps of offset for 1 % of 10 uA, which no sample run has yet measured
   * - a diode of 30 um in place of 60 um with the keep-alive (dev sink run): sink excess -21.3 to
       +32.2 %
     - its larger drop leaves the sink even less drain voltage at the low filter node
     - not taken; its lock run was stopped unfinished when the machine filled
   * - sink_excess at 0.28 V apart, whichever node each loop holds
     - one node for the dummy cannot serve both the source's drain and the sink's drain, since
       the diode carries the filter's split to the sink's drain
     - tried on commit 797a9b9 (next table), which the sink runs took and the lock runs did not

The trial of commit 797a9b9 drives the nmos steering switches from lines of their own. Each line is
an inverter from the full-swing line of the other state, pulled up to a level of its path. The level
is a replica of the switch (4 um of the 24 um switch at 36 uA) on about 4.2 kohm, fed by a copy of
the source master, and buffered by an amplifier with a pmos output stage and a 5 pF decoupling
capacitor. The diodes and their twins are 120 um by 0.3 um, and the dummy capacitors 4 pF. The
commit was reverted (43d2d02), so the branch's circuit is that of f43f684. Figures come from dev
runs as above at tt (schematic) on the netlist named in each row. No `signoff sim` was run on it,
nor slow or fast.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the diode's drop at 216 uA is 0.485 V for 60 um by 0.13 um (DC operating point, dev, source
       at 0.3 V), too much for a cascode at the 0.66 V filter node
     - the kit's short nmos sits higher in threshold than a longer one: 0.431 V at 0.2 um, 0.403 V
       at 0.3 um and 0.393 V at 0.5 um for 60 um, 0.367 V for 120 um by 0.3 um and 0.319 V for
       240 um by 0.5 um
     - 120 um by 0.3 um (0.367 V, 36 square um of gate) leaves the switch about 0.14 V of drain at
       0.66 V
   * - line pull-ups in nor and nand gates from the level (first netlist, not committed): sink
       excess on the filter -39.7 to -33.0 %, gains 0.27, 0.23, 0.36 and 0.40, offset -167 ps, spur
       -48.9 dBc
     - the filter line rose to 0.63 V only 0.7 ns after the edge, because two pmos in series with
       their wells at vdd had 0.7 V of drive less the body effect, while the dummy line fell within
       0.1 ns and left the sink's drain at 0.03 V
     - inverters from upe and upeb (dne and dneb) with a 16 um pull-up whose well sits at the level.
       Both lines then switch within about 0.3 ns
   * - bare replica level (no buffer, dummy capacitors 1.2 and then 4 pF): sink excess on the filter
       -4.53 to +2.86 % and -4.04 to +3.45 %, at vp equal to vn -1.10 and -0.54 %. The lock runs
       stopped in the bench's memory step (a held gain at or below zero), and with 4 pF the charge a
       cycle at zero lead read about 45 ps of Icp
     - the lines draw about 14 uA on average, and the replica's resistor plus its 1/gm (about
       5 kohm) let the level sag from 0.700 to 0.624 V within 300 ns, so the sink's drain fell from
       0.134 to 0.072 V
     - a buffer from the replica to each level
   * - buffer with 20 uA output bias and a 1 pF miller capacitor: gains 0.32, 0.62, 0.76 and 0.63,
       none settled, memory 121.5 %, offset -28.9 ps, spur -55.4 dBc
     - the buffer's output pole (5 pF against about 0.5 mS, by estimate) sat near its bandwidth, and
       the level rang from 0.678 to 0.706 V over 100 ns
     - 60 uA output bias and a 2 pF miller capacitor (797a9b9)
   * - 797a9b9 (sink run): sink excess on the filter -4.40 % (filter side at 0.28 V apart) to
       +3.74 %, at vp equal to vn -0.63 % against the dummy state's +0.86 %, sink_excess_match
       0.011 %, each source moved under 0.08 % between its states and under 0.12 % with the other
       path's pulse
     - against 5954762's -19.6 to +26.5 %, the cascode holds the sink's drain within about 20 mV
       over ±0.28 V. What is left has two causes. The 0.13 um switch lets its source follow its
       drain by 0.05 to 0.09 V/V (the sink's drain 0.123 V to 0.135 V at -0.28 V apart, 0.144 V to
       0.122 V at +0.28 V, dummy state to filter state, dev sink run of the 20 uA buffer). While the
       path is on the filter, the twin diode refills its source node from the dummy node, which
       drops 5 mV, and the sink loop answers with 0.6 to 1.7 mV on the sink's gate, worth about 1.5
       to 5 % in weak inversion. The 4 pF dummy capacitors halved the deficit at vp equal to vn
       (-1.10 to -0.54 %). Each line's first edge also dips the level by 7 mV
     - open. The dummy node needs a hold that the twin diode's refill cannot move, and the switches
       a lower drain coefficient
   * - 797a9b9 (lock run): gains 0.47, 0.59, 0.81 and 0.64, none settled, memory 216.9 % at -10 ps,
       offset -31.8 ps, spur -55.4 dBc, overlap 341.4 to 345.8 ps
     - the level still dropped from 0.694 to 0.681 V when the pulses began and came back over about
       100 ns, so the sink's drain wandered for the whole run. The held gains differ between the
       detector's two cycles (0.27 and 0.68 at 5 ps), which points at a disturbance with a period of
       two cycles, not traced
     - reverted (43d2d02), because 2896f31 settled every reading. A level that needs no buffer, or
       one that settles within a cycle, is the next step
   * - switches and replica 0.3 um long on top of 797a9b9's netlist: sink excess on the filter -4.16
       to +1.59 %, at vp equal to vn -1.42 %, gains 13.8, 5.9, 1.18 and 2.76, offset -0.54 ps, none
       settled
     - the sink loops oscillated, with dummy 1 swinging from 0.68 to 1.04 V. Not traced further,
       though the longer switches add capacitance at the sink's drain inside each loop
     - not taken

The gain of about one half was traced on the lock run of f43f684 (2896f31's circuit with comments)
(dev, tt, schematic) by the charge a cycle of each steering device and diode, held 30 ps against
held 50 ps, in units of Icp times the 20 ps. The detector's up pulse grew by 21.3 ps and its dn
pulse by -0.5 ps, so the detector gives the full lead.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - device
     - charge a cycle
     - reading
   * - source 1 into vp (XMU1)
     - +0.95
     - nearly the whole lead
   * - sink 1 from vn (diode XMD1, switch XMK1)
     - +0.72
     - the sink on the filter gives 0.23 less than its source
   * - source 2 into vn (XMU3)
     - +0.26
     - path 2's pulse is unchanged, yet it delivers more
   * - sink 2 from vp (diode XMD3)
     - +0.18
     - likewise
   * - net on vp and on vn
     - +0.77, -0.46
     - 0.95 less 0.18, and 0.26 less 0.72

Between the two segments vp minus vn moved from 3.3 to 6.8 mV at the start of each cycle, and source
2's current over the whole cycle rose by 0.195 of the same unit. By estimate, the sinks' drift with
the filter's split (about 0.08 % a mV in 5954762's sink run) accounts for about 0.05 of each path's
share. The rest of path 2's answer to a lead on path 1 was not traced. The loss thus lies in two
places, path 2's charge following path 1's lead and the sink on the filter falling short of its
source, and not in the detector's pulses.

branch model: settled oscillator readings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~


The oscillator fit of the loop and model benches, the spur bench's own Kvp deck and the holdover
bench's own gain deck now read a frequency only once it has settled. A reading is the mean frequency
of a run's last 8 cycles. It stands only when it agrees with the 8 cycles before it, and those with
the 8 before them, within 5e-5 (1e-3 for the band probes of the fit and the holdover bench's band
run). A reading outside its bound fails the bench. Every gain run is a 28 ns transient at a 4 ps
step from its own operating point, and the probes and the band run last 10 ns. All figures are
schematic figures. The fit was run alone through its own function (dev runs with the header and
netlist of the spur bench's runs at each corner), the spur and holdover benches by `signoff sim`
at tt on 20 ns gain runs. The loop and model benches, the fast corner, and the spur and holdover
benches on 28 ns runs were not run.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure or attempt
     - cause or result
     - fix or state
   * - the fit read cycles 4 to 10 of 2.2 ns runs at a 2 ps step: Kvp 94.22 MHz/V, band 18,
       code 412, f0 5.003419 GHz, 117.1 CPU s (dev run at tt on ba2abb0)
     - the kick of 0.18 V puts 115 mA into each coil, so the tank starts at about 2.4 V, and the
       amplitude loop rings for about 12 ns at tt; vp and vn (through the filter's 10 ns pole) and
       fixed follow for 15 to 25 ns
     - settled readings: at tt Kvp 219.80 MHz/V, band 16, code 395, f0 5.004687 GHz, 626.3 CPU s
       (probes 53.2 and 45.1 s, the five-run set 528.0 s); at slow Kvp 193.45 MHz/V, band 21,
       code 752, f0 4.990130 GHz, 590.0 CPU s (probes at bands 16 and 22 45.7 and 42.9 s, set 501.4 s); dev
       runs on fc4ad52, one set at each corner
   * - the first settled fit ran its gain runs for 20 ns (commit 17d0764)
     - at tt Kvp 220.24 MHz/V, band 16, code 396 at 441.1 CPU s; at slow the set at band 21 failed,
       its runs still moving by 58 and 30 ppm a window at 20 ns, and so did the spur deck at slow
       (65 and 54 ppm), since the amplitude loop rings for about 20 ns there
     - gain runs of 28 ns (commit fc4ad52)
   * - a kick of the settled swing (0.02 V, the coil current equal to the tank's), the amplitude
       loop's nodes started from a settled reading
     - the swing is right within the first ns, but fixed, vp and vn leave a tail of 10 to 30 ppm a
       window up to 23 ns, still 62 ppm off at 23 ns against 25 ppm at 18 ns with the kick of 0.18 V
       (dev runs at tt, band 18, code 512)
     - not taken
   * - every slow node (vdac, vp, vn, fixed, bias70, bias100, vdac_low, the amplitude loop's nodes)
       started at its settled window mean
     - fixed still rises 4 mV within the first ns, as the start moves the vn sub-pair's channel
       charge onto it, and the run settles no sooner
     - not taken
   * - vp and vn from sources through 260 ohm in place of the filter and its test currents
     - within 1.5 ppm of the end at 18 ns, no sooner than with the filter (dev run at tt)
     - not taken, the fit keeps the filter as the loop loads it
   * - the step: 2 ps against 4 ps
     - at 18 ns the tank read 5.055638 GHz at 2 ps against 5.051023 GHz at 4 ps (913 ppm, the
       trapezoidal rule's warp), at 6.6 against 2.9 CPU s a ns (dev runs at tt, band 18, code 512)
     - the fit takes 4 ps, the step of the loop bench's transistor deck and of the tuning bench, so
       the fitted frequency matches the runs it stands for
   * - the spur bench's own Kvp stepped vp - vn by 0.4 V within one 6.1 ns run, read 2.8 ns after
       the start: 94.43 MHz/V, spur -61.32 dBc, oscillator run 25.0 CPU s, bench 132.3 s
       (`signoff sim` of the spur bench at tt, `--samples 0`, on ba2abb0)
     - in a 48 ns run with the same steps (dev run at tt) the vn sub-pair's gate network and fixed
       still moved the frequency by 270 ppm a window 10 ns after a step
     - two runs at +split and -split, each from its own operating point. With 20 ns runs
       (`signoff sim` of the spur bench, `--samples 0`, on 3825847) tt gave Kvp 206.89 MHz/V at
       5.00252 GHz, spur -54.51 dBc against -42, oscillator run 136.6 CPU s and bench 263.6 s, and
       slow failed as above. The 28 ns runs on fc4ad52 were stopped unfinished at slow and not
       started at tt, since a full sign-off run then held the machine at a load of 25
   * - the holdover bench read its gains over cycles 10 to 30 of 7 ns runs: Kvp 155.93 MHz/V,
       band 17, 57.4 CPU s (dev run of the former decks at the lock levels of the run below, tt
       and 125 C)
     - read before the amplitude loop settles, as the fit
     - settled readings with 20 ns gain runs (`signoff sim` of the holdover bench at tt on
       5f32877): Kvp 184.23 MHz/V, kcm -17.9, kdac 42.5 MHz/V, band 17, 128.4 CPU s for the band
       and gain runs (15.5 and 112.9 s) and 428.4 s for the bench; the static correction becomes
       -98.24 ppm against its stretch row's 94 (-83.1 in CI run 1b562cd), the frequency error
       118.7 ppm against 300. The 28 ns runs on fc4ad52 were stopped unfinished, as the spur
       bench's

The model bench's crossover is Icp times the pump's gain at 10 ps times 2R times Kvp over 2 pi,
over 32. The settled fit at 219.80 MHz/V would put it near 5.62 MHz on today's pump (the 5.61 MHz
of the earlier lost branch scaled by the two fits' Kvp, computed, not run). A crossover of 2.1 MHz at a pump
gain of 1.0 needs Icp times R of 2 pi times 32 times 2.1 MHz over 2 times 219.80 MHz/V, 0.960 V
(Icp times 2R over 2 pi of 0.306 V/rad). Holding the filter pole 1/(2 pi R C) above 4 fc (8.4 MHz)
asks R C under 18.9 ns, so R under 10.5 kohm with today's 1.8 pF a side. At Icp 210 uA that is
R = 4.57 kohm (pole 19.3 MHz), or at today's 5.6 kohm a side Icp = 171 uA (pole 15.8 MHz). The same
Icp times R gives 1.85 MHz at slow on its settled Kvp of 193.45 MHz/V.
