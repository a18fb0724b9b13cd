# Pacholt

Pacholt is a 5.0 GHz hybrid phase-locked loop IP on IHP SG13G2 at 1.2 V. It clocks the half-rate
transmitter of a 10 Gb/s serial link by multiplying a 156.25 MHz reference by 32, so a 152.34 to
160.16 MHz reference gives 4.875 to 5.125 GHz. The proportional path is analog: a reset-flip-flop
PFD drives a differential charge pump whose sources and sinks stay on while only their current
paths are steered, with a diode-connected device in each path that keeps the filter from
discharging into the sinks in hold, and two sink-control loops that hold each sink slightly above
its source. The integral path is digital: a bang-bang sampler feeds an accumulator in the logic,
whose 10-bit code drives a segmented R-2R DAC and a second varactor pair. A 5-bit bank sets the
band of a cross-coupled LC oscillator, chosen by a binary search after reset.

```
ref_in ─► pfd ──up/dn──────────► chargepump ─► propfilter ──vp,vn──► varactors A ┐
           │  └─pump_hold────────────▲  ▲ hold                                    │
           │  └─ref_missing (div falling)─┐                                       ▼
        sampler ──bb pair, ref_tick──► logic ──band[4:0]───────────────────► oscillator ─► outbuf ─► clk_out
           ▲                           (78.125 MHz) ──dac[9:0]──► dac ──vdac──► varactors B ┘    ▲ out_en
           └──── div 156.25 MHz ◄── tspc ×4 ◄── cml2cmos ◄── cml_div2 ◄──────────────────┘
                 clk_logic 78.125 MHz ◄── tspc (fifth)
bias: constant-gm currents, references and bias_ok to every analog block
```

Every analog block is a hand-written transistor netlist, and the logic calibrates the loop itself.
Rows of the specification that are not met yet, and parts that are not built yet, stand in
[signoff/pending](signoff/pending) with their reasons; the sign-off therefore ends in
`SIGNOFF OPEN`.

## Results

"Schematic" means the hand-written netlists with junction areas and estimated wire loads; nothing
is extracted yet. "Model" means the behavioural loop fitted to the schematic at that corner. "CI
run ed1db7a" is the whole .ci/run of commit ed1db7a in a fresh clone with an empty HOME on
2026-12-23, which ended in `SIGNOFF OPEN` with every failing item on the pending list. Later
commits change cml_div2, cml2cmos and the oscillator's bank and fixed capacitor, and add the chain
and crossing benches, and none of the rows from that run was read again on them (pending row
chain-reruns). Development simulations of the pump ran
beside it at the lowest priority, one to four processes at a time, so its wall and CPU times are
somewhat longer than the same run alone would take. No jitter estimate exists yet, and no figure
here is random jitter.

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
| div and clk_logic ratio error at slow, 1.14 V, -40 C, 4.3 to 5.9 GHz | at most 1e-3 (own) | | 0 | | chain bench, `signoff sim` at slow with temp -40 on this commit (not CI run ed1db7a) | schematic |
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

## Plots

| file | generator | run | from |
|---|---|---|---|
| doc/lock_transient_tt.png | tools/plots.py lock | settling run at tt of CI run ed1db7a (phase error, vp - vn, vdac and the logic's state) | model oscillator and dividers, other blocks schematic |
| doc/tuning_tt.png, doc/tuning_slow.png, doc/tuning_fast.png | tools/tuning_plot.py | tuning bench of CI run ed1db7a, every band reading settled by its look-back | schematic |

## Blocks

| cell | file | function |
|---|---|---|
| bias | circuits/bias.spice | constant-gm core with start-up, five 50 uA outputs, bias_ok, vcm, vref_lo and vref_hi |
| pfd | circuits/pfd.spice | reference receiver, two kit flip-flops with a delayed reset, missing-reference counter with a raw flag for the pump and a copy retimed on the falling edge of div for the logic |
| chargepump | circuits/chargepump.spice | differential steering pump with diodes, sink-control loops that hold each dummy at its sink's filter node, Icp 216 uA at tt |
| propfilter | circuits/propfilter.spice | 5.76 kohm from vp and vn to a midpoint driven to vcm, 1.8 pF on vp (vn's capacitance is the oscillator's vn network) |
| oscillator | circuits/oscillator.spice | NMOS cross-coupled LC oscillator with amplitude control, 5-bit bank, varactor pairs A and B |
| dac | circuits/dac.spice | 10-bit segmented ladder (15 unary legs and a six-bit R-2R) of rppd with buffered, damped references, 2.5 kohm output and 3.9 pF |
| cml_div2 | circuits/cml_div2.spice | CML master-slave divide-by-2 from the tank |
| cml2cmos | circuits/cml2cmos.spice | CML to rail-to-rail converter |
| tspc | circuits/tspc.spice | TSPC divide-by-2, five in a row (div and clk_logic) |
| sampler | circuits/sampler.spice | bang-bang arbiter, pairing flops, reference divide-by-16 |
| outbuf | circuits/outbuf.spice | CML buffer with an enable retimed by two CML latches, 80 fF a side |

Both varactor pairs are sg13_lv_nmos devices with source and drain tied and rfmode=1, because the
kit's accumulation-mode varicap (sg13_hv_svaricap) stops a transient above 50 °C.

The logic is SystemVerilog under rtl/: sequencer, band_search, integrator, lock_detect, refloss,
regs and synchronisers, with pacholt_cosim as its cosimulation wrapper. Its registers and states
are in [doc/datasheet.rst](doc/datasheet.rst).

## Use

On a fresh machine of this kind (ngspice 45, OpenVAF, Verilator, Icarus Verilog and `signoff` on
the path, root or sudo for apt), each of these two commands installs the Debian packages and Python
packages it uses and then runs:

```
bash tools/setup.sh signoff    # the sign-off, every row at every corner
bash tools/setup.sh test       # the build and every test
```

`tools/setup.sh` installs make, rsync and patch from Debian's packages and requirements.txt from
PyPI, checks that the five tools above are on the path, and hands its arguments to make. `signoff`
is a tool this project needs but does not contain. Only a run whose last line reads
`SIGNOFF PASS` is signed off.

| command | what it does |
|---|---|
| `make test` | builds the Verilog-A models and the logic's cosimulation libraries, runs the Icarus reset test, the logic's cosimulation check and the Python tests |
| `make signoff` | runs `signoff run signoff/pacholt.toml`, every row at every corner |
| `make loop CORNER=tt` | runs the loop bench at one corner |
| `make full-period CORNER=tt` | runs the loop bench's steps run with the full-period step alone and compares it with the model's (sweeps/pacholt_sweeps.toml), outside CI |
| `make tuning CORNER=tt` | runs the tuning bench at one corner with a run of vp and vn steps added for Kvp and the common-mode slope (sweeps/pacholt_sweeps.toml), outside CI |
| `bash .ci/run` | what CI runs: installs, builds, tests, prints the pending list and runs `signoff run` on every configuration in signoff/ |

## Benches

| bench | what it runs | rows |
|---|---|---|
| tuning | oscillator with divider, enabled buffer and filter, driven by the DAC with the bias block, the band and code lines from sources through 1 kohm: ac at rest for the start-up gain of every band; both DAC ends of every band in eight chains of eight bands in Gray order, read 30 ns after the start and 16.5 to 20.5 ns after a band change, each reading judged against its six 1.2 ns look-back windows and against the error a tail may still leave (the slope over the last six windows times 30 ns), both within 5e-5, and a reading that fails read once more from a start in its own band after 60 ns; in each of two staircase bands the code rising from 0 and falling from 1023, whose shapes must agree within 10 %, each covering band's slope interpolated in frequency between them; the DAC's transfer with varactor B's network as load, every code held 1 us in a backward-Euler transient and checked over the last quarter of its hold within 0.02 LSB; make tuning adds the vp and vn steps | cover, overlap, DAC step, own rows of start-up gain, settled swing and device voltage over the whole run |
| loop | fit of the transistor oscillator loaded as in the loop, then side by side: the settling run at trtol 3 (model oscillator and dividers, every other block schematic, logic through d_cosim) preset through the registers at least 100 ppm and 200 ps off, stopped two 64-cycle windows and 4 cycles after the logic first tracks (3.0 us at most) and judged over those two windows; the steps run (same hybrid, integral path frozen through the registers) with a 100 ps phase step and a 200 ppm frequency step, compared with the model (the full-period step runs in make full-period); a 30 ns timing run of the transistor loop with the pump held, whose last two 16-cycle windows must agree within 100 ppm, then ten reference cycles on transistors from about 18 ns on, whose reference keeps to the timing run's own divided edges and alternates lead and lag, with the supply current and the mean lead checked settled over them | lock, count, sign, power, agreement, lock offset, varactor A sense |
| model | block fits (oscillator, pfd, sampler, pump, filter, DAC) and the behavioural loop: lock from reset with the band search, read at the rise after which lock holds to the end of the run; relock after 16 reference losses 2.5 us apart, each return placed against the last reference edge before its loss at 16 phases of the period, each read at the rise after which lock holds for at least 0.5 us; bandwidth and peaking from eight 1 ps tones that run 2 us before two windows of one base period, printed only when no tone's gain differs between the windows by more than 0.3 dB and lock holds through the tones; a run that never locks prints the run's length after reset release as its lock time, a lower bound, and a return without held lock counts as the 2.5 us window | lock and relock time, bandwidth, peaking |
| holdover | pfd, sampler, pump, filter and DAC with the bias block at 125 °C: a search for the sampler's zero, lock there, then the reference stops; the oscillator's gains from the loaded transistor oscillator | holdover, own rows of the lock it starts from |
| spur | pump with held outputs at five differential voltages, the loaded oscillator for Kvp, the pfd's timing, and 52 reference cycles of pfd, pump and filter in lock: the sampler's zero, each lead of 5, 10, 30 and 50 ps held five cycles and then alternated in sign for four, and -5 and -10 ps held five; a reading is the mean of two successive cycles, each of which must lie within 5 % of Icp times the lead of the cycle two before it (the detector loads alternate cycles differently), or the figures that rest on it are withheld | reference spur, sink excess (3 corners and 10 samples), own rows of the pump's gain, memory and offset, the overlap of up and dn, and the two paths' sink excess |
| dac | transistor DAC with the bias block and varactor B's network as load: static levels of the carries, the code toggled every 12.8 ns across 511/512, 395/396 and 383/384, a 448 to 576 step, and the logic's push after a return in track (256 codes from 700 and back, 7 and 40 logic cycles long) against the model's DAC R and C at the corner | own rows: excursion, carries, span, pole, push against the model |
| chain | bias block, cml_div2, cml2cmos, four tspc to div and the fifth to clk_logic, loaded by the pfd, sampler and enabled buffer, the tank driven through 100 ohm a side at 0.186 V a side at 4.3, 5.0 and 5.9 GHz, from the operating point; every whole period of div and clk_logic from 20 to 60 ns must hold 32 and 64 tank cycles; at slow and -40 C only | own rows: chain_div_ratio, chain_logic_ratio |
| crossing | the tuning bench's deck at one range end with the corner's transistors and the opposite passives (res, cap and hbt swapped between wcs and bcs): band 0 at code 0 with slow transistors, 1.14 V and -40 C; band 31 at code 1023 with fast transistors, 1.26 V and 125 C; read 30 ns after the start as the tuning bench reads a chain's first band, with its look-back and error bound within 5e-5 | own rows: crossing_cover_low, crossing_cover_high |
| logic | Icarus reset test and a self-checking bench closed around a nominal loop model (57 cases, among them a reference loss at each cycle from 8 before to 8 after the search's end, a search that never ends, the integral path frozen in lock with the reference moved, and BAND_STEP written 0 and 255) | logic |

`signoff run` plants each fault below in a copy of the project and requires the row it names to
fail there. Each patch's first lines say it is a deliberate test bug.

| fault | patch in tests/faults/ | row that must fail |
|---|---|---|
| logic_hold_returns_to_track | a return from a reference loss goes back to track whenever the loss did not come during acquisition, so an interrupted or unstarted search is skipped | logic_bench (logic bench) |
| circuit_pump_master_short | the pump's source master drawn with 16 fingers where the sources are sized against 24, raising Icp by about half | bandwidth_high (model bench at tt, slow and fast); a listed miss (signoff/pending): without the fault the bandwidth is not read at any corner, because the two tone windows differ by more than their bound, so the fault can catch nothing |
| circuit_filter_resistors_half | the proportional filter's two resistors drawn at half their length, halving the proportional gain | lock_time (model bench at tt, slow and fast); a listed miss (signoff/pending): under it CI run 70c652d gave lock at 40.8 us at tt and no lock within 56 us at slow, and at fast the bench stopped in the pump's compliance fit |

The model contains the phase-domain oscillator and dividers (model/vco_band.va, OpenVAF), whose
frequency is f = 1/sqrt(1/f0² + s·(band − band_fit)) + kdac·Δvdac + kdac2·Δvdac² + kvp·(vp − vn) +
kcm·Δvcm, with the excess phase integrated and divided by 32 and 64 for div and clk_logic; the pump
(model/pump.va) as switched currents with a logistic compliance and a small-lead gain fitted at the
corner; the pfd and sampler as XSPICE flops with delays from their fits; the filter and DAC as the
schematic's R and C; and the logic through d_cosim, built by Verilator as the product is. Lock,
relock and bandwidth runs carry 0.3 ps rms of seeded Gaussian jitter on every reference edge, an
estimate that stands for the sampler's input jitter until the jitter budget gives one.

## CPU time

CPU time of one run of each bench, one thread for each ngspice run, from CI run ed1db7a. Each
ngspice run's own CPU is read with wait4 on that child, so runs side by side in one bench are not
counted twice. In that run the spec check kept 12 to 24 processes busy on 8 cores for most of its
length, so every figure below is higher than the same bench alone gives (the loop bench at tt took
49.7 CPU minutes and 20.9 minutes of wall time alone, `signoff sim` on commit 305182d). The
sign-off does not start its benches in the order of signoff/pacholt.toml, so listing the longest
first does not make them start first.

| bench | runs in CI | CPU a run | wall a run | time-out | source |
|---|---|---|---|---|---|
| loop | 3 (tt, slow, fast) | 69.9 to 73.9 minutes: settling run 27.7 to 31.8, steps run 18.5 to 19.4, ten-cycle and timing runs 19.6 to 21.3, fits 3.1 to 4.6 | 42 to 53 minutes, the settling run the longest | 140 minutes | bench's printed CPU and wall figures |
| model | 9 (3 corners, 3 reference frequencies), and 3 more under each of the two circuit faults | 5.9 to 8.0 minutes | 3.2 to 6.5 minutes for the model's own runs | 60 minutes | bench's printed CPU and wall figures |
| spur | 13 (3 corners, 10 samples at tt) | 158 to 184 s | 3 to 5 minutes | 20 minutes | bench's printed CPU |
| holdover | 3 (at 125 °C) | 379 to 429 s | about 4 minutes, its runs side by side | 45 minutes | bench's printed CPU |
| dac | 3 | 68 to 71 s | about 1 minute | 12 minutes | bench's printed CPU |
| chain | 1 (slow at -40 C) | 704 s, three runs side by side | about 4 minutes | 30 minutes | bench's printed CPU, `signoff sim` on this commit's circuits, not yet in a CI run |
| crossing | 2 (slow at -40 C, fast at 125 C) | 157 (fast) and 385 s (slow), under a load of 20 to 29 on 8 cores | 8 and 21 minutes under that load | 30 minutes | bench's printed CPU, `signoff sim` on this commit's circuits, not yet in a CI run |
| logic | 1, and 1 more under the logic fault | about 5 s | 5 s | signoff's default | run folder |
| tuning | 3 | 114.9 (tt), 113.8 (slow) and 136.7 (fast) minutes | 78, 82 and 86 minutes, four ngspice runs side by side | 120 minutes | bench's printed CPU and wall figures |

CI run ed1db7a took 6314 s of wall time and 742 CPU minutes (user and system time of all child
processes), of which the spec check took 5746 s and the three faults 509 s. It is over CI's 60
minutes of wall time on 8 cores and over three times its aim of 200 CPU minutes (pending rows
ci-cpu, tuning-cpu and loop-cpu). The project's own CI took 6126 s on commit eee8cd4, whose
benches differ from ed1db7a only in one error message, and CI run 1b562cd took 5266 s and 566 CPU minutes.
