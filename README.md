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

RESULTS_TABLE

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

LOOP_SECTION
