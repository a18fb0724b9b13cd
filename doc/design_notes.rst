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
     - the wrapper carries the straps and leaves the register port idle; Ki is a build parameter
       there
   * - vlnggen wrote a library named .so
     - it names the output after the first .v file, and the sources are .sv
     - the make rule renames it
   * - a failed vlnggen build exited 0
     - ngspice returns 0 from the script
     - the make rule tests that the library exists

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

