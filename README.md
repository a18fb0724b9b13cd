# Pacholt

Pacholt is a 5.0 GHz hybrid phase-locked loop IP on IHP SG13G2 at 1.2 V. It clocks the half-rate
transmitter of a 10 Gb/s serial link by multiplying a 156.25 MHz reference by 32, so a 152.34 to
160.16 MHz reference gives 4.875 to 5.125 GHz. The proportional path is analog: a reset-flip-flop
PFD drives a differential charge pump whose sources and sinks stay on while only their current
paths are steered, with a diode-connected device in each path that keeps the filter from
discharging into the sinks in hold, and two sink-control loops that hold each sink slightly above
its source. The integral path is digital: a bang-bang sampler feeds an accumulator in the logic,
whose 10-bit code drives an R-2R DAC and a second varactor pair. A 5-bit bank sets the band of a
cross-coupled LC oscillator.

```
ref_in ─► pfd ──up/dn──────────► chargepump ─► propfilter ──vp,vn──► varactors A ┐
           │  └─ref_missing──────────▲──┐  ▲ hold                                 │
           ▼                             ▼  │                                      ▼
        sampler ──bb pair, ref_tick──► logic ──band[4:0]───────────────────► oscillator ─► outbuf ─► clk_out
           ▲                           (78.125 MHz) ──dac[9:0]──► dac ──vdac──► varactors B ┘    ▲ out_en
           └──── div 156.25 MHz ◄── tspc ×4 ◄── cml2cmos ◄── cml_div2 ◄──────────────────┘
                 clk_logic 78.125 MHz ◄── tspc (fifth)
bias: constant-gm currents, references and bias_ok to every analog block
```

This is a first cut: every analog block exists as transistors and the loop locks at the typical
corner, while most rows of the specification still wait for their benches. Every row that is not
met, and every part not yet built, stands in [signoff/pending](signoff/pending).

## Results

Figures of the loop bench come from the CI run of `signoff run signoff/pacholt.toml` in a fresh
clone on 2026-12-20, which repeated the hand runs of benches/loop.py at each corner. "Schematic" means the hand-written netlists with
estimated wire loads; nothing is extracted yet. The settling runs are noiseless, so their phase
wander is deterministic and is not random jitter. No jitter estimate exists yet.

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

![Settling run at tt](doc/lock_transient_tt.png)

The plot shows t_div - t_ref of each reference cycle, v(vp)-v(vn) and vdac in the settling run at tt
(model oscillator and dividers, every other block schematic). tools/plots.py makes it and
doc/tuning_tt.png (the oscillator testbench's bands at the DAC's two ends, schematic, tt) from the
runs' tables.

## Blocks

| cell | file | function |
|---|---|---|
| bias | circuits/bias.spice | constant-gm core with start-up, five 50 uA outputs, bias_ok, vcm, vref_lo and vref_hi |
| pfd | circuits/pfd.spice | reference receiver, two kit flip-flops with a delayed reset, ref_missing counter |
| chargepump | circuits/chargepump.spice | differential steering pump with diodes and sink-control loops, Icp 210 uA |
| propfilter | circuits/propfilter.spice | 5.6 kohm and 1.8 pF a side, common-mode feedback to vcm |
| oscillator | circuits/oscillator.spice | NMOS cross-coupled LC oscillator, 5-bit bank, varactor pairs A and B |
| dac | circuits/dac.spice | 10-bit R-2R of rppd with buffered references and an RC filter |
| cml_div2 | circuits/cml_div2.spice | CML master-slave divide-by-2 from the tank |
| cml2cmos | circuits/cml2cmos.spice | CML to rail-to-rail converter |
| tspc | circuits/tspc.spice | TSPC divide-by-2, five in a row (div and clk_logic) |
| sampler | circuits/sampler.spice | bang-bang arbiter, pairing flops, reference divide-by-16 |
| outbuf | circuits/outbuf.spice | CML buffer with an enable retimed by two CML latches, 80 fF a side |

Both varactor pairs are sg13_lv_nmos devices with source and drain tied and rfmode=1, because the
kit's accumulation-mode varicap (sg13_hv_svaricap) stops a transient above 50 °C.

The logic is SystemVerilog under rtl/. In this cut it holds the integrator, a sequencer that loads
a preset band and code, reference-loss handling, the output-enable synchroniser and a register
block. The band search and lock detection are not built yet.

## Use

The tools on the path are ngspice 45, OpenVAF, Verilator, Icarus Verilog and `signoff`, the
project's sign-off command. `signoff` is a tool this project needs but does not contain. Only a
run whose last line reads `SIGNOFF PASS` is signed off; this cut ends in `SIGNOFF OPEN`, because
the rows in signoff/pending are still open.

| command | what it does |
|---|---|
| `make test` | builds the Verilog-A model and the logic's cosimulation library, runs the Icarus reset test and the Python tests |
| `make loop` | runs the loop bench at the typical corner (`signoff sim signoff/pacholt.toml loop --corner tt`) |
| `make signoff` | runs `signoff run signoff/pacholt.toml`, every row at every corner |
| `bash .ci/run` | what CI runs: installs, builds, tests, prints the pending list and runs `signoff run` |

## The loop bench

The loop bench (benches/loop.py, bench loop of signoff/pacholt.toml) runs at each corner in four
steps, all in ngspice with one thread, and prints its figures as `loop.NAME`.

1. Fit. The transistor DAC with the bias block gives vdac at five codes and at twelve carries. The
   transistor oscillator, loaded by the transistor divider and output buffer, is measured at
   mid-code in up to five bands to find the band nearest 5.0 GHz, then at two more codes, with
   v(vp)-v(vn) at +-80 mV and with the common mode raised 50 mV. This gives the band and code for
   5.0 GHz and the gains of the behavioural oscillator (f0, kdac, kdac2, kvp, kcm).
2. Settling run. Bias, PFD, charge pump, filter, DAC and sampler are transistors, the oscillator
   and dividers are the phase-domain Verilog-A model (model/vco_phase.va) with the fitted gains,
   and the logic runs through d_cosim (Verilator). The reference starts 200 ps ahead of the divided
   clock. While the logic waits for bias with its code at 0, the divided clock falls further
   behind, so the phase error is about 0.7 ns at tt when the logic loads the fitted band and code
   and releases the pump's hold at about 0.1 us.
   The run lasts 0.9 us. The loop is taken as locked (`loop.locked` = 1) when, over the last 64
   reference cycles, no phase error lies more than 50 ps from their mean and the mean divided
   period lies within 50 ppm of the reference period.
3. Timed transistor run. Every analog block is transistors for 20 ns. Its CPU time gives
   `loop.transistor_cpu_min_per_us`, and its divided edges place the reference of the next run.
4. Ten cycles on transistors. The same deck starts again with the reference 150 ps ahead of the
   divided edges, and the bench releases the pump's hold 1 ns before a reference edge. The logic
   is not in this run, because its bias wait alone would take most of it, so the band and code
   are static levels behind kit buffers. Over the ten reference cycles after the release,
   `loop.count_errors` counts cycles whose oscillator count is not 32, `loop.sign_errors` counts
   cycles whose correction has the wrong sign (the correction is the mean of v(vp)-v(vn) over the
   cycle less its held value, and a reference that leads needs it positive), and
   `loop.power_mw` is the supply power of all analog blocks.

The logic in the settling run is built with a bias wait of 2 cycles instead of 64
(build/logic/pacholt_cosim_short_wait.so), which saves 0.8 us of simulated time and changes nothing
else. The band search is not in this cut. The reference is a pulse source with 50 ps edges behind
50 ohm, and every logic output that drives a block passes through a kit buffer.

CPU time in the CI run of 2026-12-20, one thread for each ngspice run, with the three corners of the
loop bench running side by side:

| step | tt | slow | fast |
|---|---|---|---|
| settling run, 0.9 us (s) | 802 | 772 | 772 |
| whole transistor loop, minutes a simulated microsecond (20 ns timed run) | 160 | 155 | 169 |

At about 160 minutes a simulated microsecond, settling the whole transistor loop (several
microseconds) would far exceed 30 minutes a corner, so the bench uses the two runs the
specification allows. The whole `.ci/run` took 2042 s (34 minutes) in a fresh clone with an empty
HOME on the same day.
