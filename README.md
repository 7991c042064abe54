# muntin-loop

muntin-loop is a fractional-N charge-pump PLL for SKY130, delivered as hard IP for a system on chip. An LC oscillator makes 2.31 to 2.42 GHz from a 100 MHz reference, at 1.8 V ±5 % and from −40 to 125 °C. A MASH 1-1-1 modulator dithers a multi-modulus divider between 20 and 28 for channels N = 23.1 to 24.2. Before the loop closes, the calibration picks one of 16 oscillator bands by a binary search of divider counts, measures the oscillator gain through a resistor ladder that forces five control voltages, and sets the pump current so that Kvco·Icp/N, and with it the 1 MHz loop bandwidth, stays constant.

```
 ref_clk ──►┌─────┐ up/dn ┌──────┐ icp ┌────────┐ vctrl ┌──────────┐     ┌─────────┐ clk_out_p/n
            │ pfd ├──────►│ pump ├────►│ filter ├──────►│ vco_core ├──┬─►│ cml_buf ├──────────►
       ┌───►└─────┘       └──▲───┘     └───▲────┘       │ vco_bank │  │  └─────────┘
       │      pump_dac ──────┘ opamp      ladder        │  coil    │  │  ┌─────────┐
       │      (16+code)·Iu                (5 taps)      └──────────┘  └─►│ div_buf │
       │ fdiv ┌─────────────────────────────────────────────┐            └────┬────┘
       └──────┤ mmd: div23_tspc ► div23_late ×2 ► div23_cmos│◄────────────────┘
              └───────────────▲─────────────────────────────┘
                          p[3:0]│  fdiv
              ┌───────────────┴──────────────────────────────────────────────┐
              │ pll_ctrl (SystemVerilog): mash111, freq_counter, cal_fsm,    │
              │ sequencer, lock_detect, regs                                 │
              └──────────────────────────────────────────────────────────────┘
   bias (beta multiplier with start-up) feeds vco_core, cml_buf, opamp and pump_ref
```

The datasheet (`doc/datasheet.rst`) gives the pins, registers, modes, sequences, operating conditions, results at every corner and crossing, and the notes that an integrator needs.

## Results

Every figure below is simulated by ngspice on the kit's models, except the rows marked model, which come from the phase-domain model fed by the model bench's transistor runs at that corner. The first 2/3 cell of the divider (`div23_tspc`) is drawn, and every bench that holds it (loop, model, settle, cycles, div, vco and tspc) simulates its capacitance-extracted layout. Every other block is simulated from its schematic. Each row names the bench that made it, and each table names its run. The corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low). Figures in bold miss their limit or budget and stand in `signoff/pending`.

The run named CI of da537fd is the clean-clone `.ci/run` of commit da537fd with an empty HOME, held to six of this machine's eight cores (`taskset -c 0-5`) beside another run held to the other two. It exited 0, and its spec checks took 2444 s. `signoff run` ended SIGNOFF PASS on `signoff/div23_tspc.toml` and SIGNOFF OPEN on `signoff/pll.toml`, where only the six rows that are not built yet failed. The CPU section below also cites the run named CI of 4ed1587, the clean-clone `.ci/run` of commit 4ed1587 with an empty HOME on this machine's 8 cores, which exited 0 after 69.2 minutes of wall time and 237.4 CPU minutes of benches and ended `signoff run` the same way (the release record, `doc/release.rst`).

### Specification rows

Run: CI of da537fd.

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lowest frequency covered (GHz) | at most 2.31 | 2.116 | 2.033 | 2.194 | vco |
| highest frequency covered (GHz) | at least 2.42 | 2.567 | 2.471 | 2.651 | vco |
| least band overlap (% of a step) | at least 20 | 243.9 | 180.8 | 303.7 | vco |
| CML output swing (mV p-p differential), in the highest band, read in the first 10 ns after the oscillator starts; the settled swing is lower, and lower still in the lower bands | at least 400 | 2040 | 1889 | 1901 | vco |
| largest thin-oxide varactor gate voltage, every band at both ends of the control range (V) | at most 1.95 | 1.766 | 1.621 | 1.897 | vco |
| whole transistor loop locked at channel 23.6 (1 = yes) | 1 | 1 | 1 | 1 | loop |
| settling of the residual to ±50 ps (µs) | | 0.723 | 0.670 | 0.702 | loop |
| static offset over the pattern (ps), for lock within ±100 | | −9.2 | +10.0 | −10.4 | loop |
| residual's jump at the 0.5 ns reference step (ps), for lock at least 400 in size | | −491.3 | −491.4 | −492.4 | loop |
| distinct divider moduli in the loop run | at least 5 | 8 | 8 | 8 | loop |
| current through R3 in lock (µA) | within ±0.5 | 0.048 | 0.023 | 0.032 | loop |
| reference spur of the locked loop's vctrl (dBc) | at most −40 | −92.8 | −97.3 | −92.1 | loop |
| reference spur with mismatch, worst and best of ten samples (dBc) | at most −40 | | −89.2, −91.1 | | pump |
| model against the transistor loop on the 0.5 ns reference step (%) | at most 20 | 2.25 | 4.05 | 2.93 | loop |
| supply power in the closed loop (mW) | at most 50 at tt | 18.37 | 16.36 | 20.58 | loop |
| settling run locked, oscillator and divider as a phase-domain model (1 = yes) | 1 | 1 | 1 | 1 | settle |
| settling run, residual to ±50 ps (µs) | | 0.730 | 0.700 | 0.700 | settle |
| settling run, static offset and jump at the step (ps) | | −0.2, −492.8 | −25.2, −491.2 | −5.8, −493.0 | settle |
| ten cycles started in lock: count errors | 0 | 0 | 0 | 0 | cycles |
| ten cycles: correction of the right sign (1 = yes) | 1 | 1 | 1 | 1 | cycles |
| ten cycles: control voltage against the on-time run, fdiv 100 ps early and late (mV) | | −11.3, +11.1 | −10.9, +11.1 | −10.6, +11.0 | cycles |
| lock time from enable, worst channel (µs) | at most 150 | 94.7 | 95.8 | 93.7 | model |
| loop bandwidth (open-loop unity-gain frequency) after calibration, farthest from 1 MHz over the channels (MHz) | 0.8 to 1.2 | 0.954 | 0.935 | 0.970 | model |
| loop bandwidth (open-loop unity-gain frequency) after calibration, lowest and highest over the channels (MHz) | | 0.954, 1.027 | 0.935, 0.971 | 0.970, 1.027 | model |
| phase margin, smallest over the channels (°) | at least 55 | 60.3 | 57.4 | 61.4 | model |
| integrated jitter, 10 kHz to 40 MHz, worst channel (ps rms, estimate) | at most 2.0 (1.5 stretch) | 1.16 | 0.99 | 1.45 | model |
| fractional spur at channel 24 + 2⁻¹⁰ (dBc, stretch) | −50 | −45.9 | −45.3 | −42.5 | model |
| divider, every modulus 16 to 31, first cell extracted (GHz, bisected on a 50 MHz grid) | at least 2.75 | 3.95 | 3.10 | 4.80 | div |
| first 2/3 cell alone, dividing by 2 and by 3, extracted (GHz) | at least 2.75 | 4.00 | 3.15 | 4.85 | tspc |
| bias start, 5 % of final (µs) | at most 2 | 0.140 | 0.274 | 0.144 | bias |
| logic bench, failed cases of 27 (cocotb on Icarus) | 0 | 0 (no corner) | | | logic |
| outputs unknown after reset (Icarus) | 0 | 0 (no corner) | | | logic |
| control logic, worst setup slack at the slow and fast corners, 5 % derate (ns) | at least 0 | +0.461 (no corner) | | | flow |
| control logic, worst hold slack (ns) | at least 0 | +0.113 (no corner) | | | flow |
| control logic, violations after detailed routing, antenna included | 0 | 0 (no corner) | | | flow |
| period at which fdiv is timed (ns) | at most 7.4 | 7.400 (no corner) | | | flow |
| sequences bench, failed cases of 27 | 0 | 0 (tt, ss and ff loop models) | | | sequences |
| cold start, release of reset to `lock` at 23.6, worst corner (µs, model) | at most 150 | 91.77 | | | sequences |
| stopped reference, last edge to the fall of `lock`, worst corner (µs, model) | at most 1 | 0.192 | | | sequences |
| stopped reference, output against the channel 1 µs after the last edge, worst corner (%, model) | at most 0.25 | 0.233 (ff) | | | sequences |

### Planted faults

Run: CI of da537fd. Each fault is a patch applied to a copy of the tree.

| fault | slip | row that must fail | caught |
|---|---|---|---|
| search_dir | the bank search steps the wrong way when the count is above the zone | logic_bench | yes |
| filter_c2 | C2 entered ten times too large | phase_margin | yes |
| pump_sign | UP and DN swapped between the PFD and the pump | lock_settle | yes |
| tspc_wire | one li strip of the drawn cell taken to the wrong diffusion | LVS of the drawn cell | yes |

### Jitter by source

Run: CI of da537fd, model bench at the channel with the largest sum. Every term is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient.

| term (ps rms) | tt | ss | ff |
|---|---|---|---|
| modulator, both sidebands | 0.98 | 0.68 | 1.26 |
| modulator folded by the pump's nonlinearity | 0.26 | 0.45 | 0.39 |
| oscillator | 0.08 | 0.12 | 0.30 |
| pump current | 0.54 | 0.51 | 0.53 |
| R1 and R3 | 0.09, 0.09 | 0.09, 0.10 | 0.07, 0.07 |
| divider buffer edges | 0.09 | 0.14 | 0.01 |
| sum | 1.16 | 0.99 | 1.45 |
| channel | 23.7 | 23.6 | 23.7 |

### Block figures

Run: CI of da537fd.

| figure | budget | tt | ss | ff | bench |
|---|---|---|---|---|---|
| oscillator gain at mid-level (MHz/V) | | 101.6 | 102.8 | 100.3 | vco |
| count span of the five ladder levels | | 29.2 | 28.3 | 29.5 | vco |
| local gain within 0.2 V of mid-level against the five-level slope (%) | ±5 | −0.8, +2.0 | +0.2, −0.1 | −1.7, **+5.4** | vco |
| varactor load on vctrl, tank at rest and running at the channel's lock (pF) | | 2.09, 2.11 | 2.35, 2.47 | 2.08, 2.25 | model |
| oscillator phase noise at 1 MHz (dBc/Hz, estimate) | | −124.7 | −123.1 | −119.6 | model |
| filter R1, C1, C2, R3, C3 from the filter deck (kΩ, pF) | | 6.00, 184, 4.38, 5.28, 0.40 | 7.18, 205, 4.87, 6.33, 0.45 | 5.02, 163, 3.91, 4.41, 0.36 | model |
| filter zero fz (kHz), and poles fp2, fp3 with the running load (MHz) | fc/7, 6·fc, 12·fc | 144.4, 3.49, 21.6 | 108.1, 2.57, 15.9 | 194.3, 4.31, 27.1 | model |
| early and late charge slopes at the channel's code (µA) | within 2 % | 266.4, 264.8 (+0.61 %) | 220.9, 222.6 (−0.77 %) | 332.0, 332.6 (−0.18 %) | model |
| mean slope against Icp (%) | within 3 | −1.34 | −0.74 | −1.34 | model |
| charge at zero phase error (fC a cycle) | | −1.31 | +1.86 | +1.54 | model |
| charge error in the modulator's pattern (fC rms) | | 0.64 | 0.48 | 0.89 | model |
| peak of v(vdum) − v(icp) in the pattern (mV) | within 30 | −10.6 | +13.8 | +7.9 | model |
| loop's static offset that centres the pump's noise (ps) | | +3.9 | −9.8 | −6.1 | model |
| gain register value that centres the bandwidth | | 8.72 | 9.01 | 8.55 | model |
| fdiv delay after the clock edge ahead of it, first cell extracted (ps) | | 198.8 | 262.9 | 156.3 | div |
| fdiv edge movement with the modulus, first cell extracted (ps p-p) | | 2.82 | 3.82 | 2.20 | div |

### Whole transistor loop

Run: CI of da537fd, loop bench at channel 23.6.

| figure | tt | ss | ff |
|---|---|---|---|
| band and pump code chosen by the calibration | 6, 11 | 2, 14 | 9, 8 |
| calibration decisions flagged within one count plus the settling's uncertainty | 3 | 2 | 2 |
| pump code's margin, G·N/s against its rounding bound (code units) | +0.347 | −0.418 | +0.477 |
| oscillator gain from the five levels (MHz/V), preset control voltage (V) | 102.9, 0.884 | 100.0, 0.709 | 109.8, 0.782 |
| running tank's load on vctrl at the lock voltage, and at rest (pF) | 2.223, 2.131 | 2.477, 2.363 | 2.410, 2.138 |
| model crossover and margin from the calibration runs (MHz, °) | 0.987, 60.7 | 0.980, 57.1 | 1.013, 61.1 |
| residual rms over the last 0.5 µs (ps) | 2.07 | 2.28 | 2.25 |
| static phase offset over the pattern (ps) | −9.2 | +10.0 | −10.4 |
| pump's mean net current over the last 0.5 µs (µA) and the offset it still needs (ps) | −0.124, −4.9 | +0.525, +23.5 | +0.304, +10.9 |
| settled offset, loop (ps) | −4.2 | −13.5 | −21.3 |
| the model bench's offset (ps), and the loop's settled offset less it | +3.9, −8.1 | −9.8, −3.7 | −6.1, −15.2 |
| control voltage's 0.4 µs windows apart (mV, test at most 1) | −0.104 | +0.112 | −0.282 |
| peak of v(vdum) − v(icp) over the last 0.8 µs (mV) | +8.5 | +13.9 | +14.5 |
| 100 MHz ripple on vctrl (µV) | 44.3 | 27.3 | 45.1 |

### Figures of other runs

| figure | limit or budget | tt | ss | ff | run |
|---|---|---|---|---|---|
| first 2/3 cell alone, dividing by 2 and by 3, schematic (GHz) | at least 2.75 | 4.60 | 3.60 | 5.65 | tspc bench, `signoff sim --schematic` of commit 74f80f1, schematic |
| pump current at codes 0, 11, 31 (µA) | | 151, 251, 430 | 122, 202, 344 | 188, 315, 539 | pump_dc bench, `make review-runs` on commit 159bb76, schematic |
| UP/DN mismatch at 0.45 V, vdd/2, vdd − 0.45 V (%) | within 2 | +0.78, +0.36, −1.57 | +1.45, +0.88, −1.37 | +0.80, +0.37, −1.44 | pump_dc bench, `make review-runs` on commit 159bb76, schematic |
| op-amp offset at 0.45 V and vdd − 0.45 V (mV) | | +17.4, −15.6 | +17.7, −15.1 | +18.1, −15.2 | pump_dc bench, `make review-runs` on commit 159bb76, schematic |
| pump, op-amp, reference and bias supply (µA) | | 876 | 753 | 1044 | pump_dc bench, `make review-runs` on commit 159bb76, schematic |
| PFD reset pulse (ps) | under 300 | 209 | 267 | 161 | pfd bench, `make review-runs` on commit 159bb76, schematic |
| drawn cell's area in signoff's extraction (µm²) | | 194.9 | | | clean-clone `.ci/run` of commit 3f9c2ff, extracted layout |

### CPU of CI against its budget

The benches share a CPU budget over every corner, counted in a clean-clone `.ci/run` held to two cores (`taskset`). `.ci/run` prints each group against its budget with the run's core count and wall time, and a group over its budget is printed as over without failing CI. The budgets are those of the CPU table in the architecture, section Beyond the specification. The column of commit da537fd is its clean-clone `.ci/run` held to two cores (`taskset -c 6,7`, empty HOME), which exited 0, and that of commit 2399037 the run of the design review, DR-48. Where each bench's CPU goes, the cuts and the runs on more cores are in the CPU record (`doc/cpu.rst`).

| benches | budget, CPU minutes held to two cores | commit da537fd | commit 2399037 |
|---|---|---|---|
| loop | 55 | **57.0** (19.1, 16.5, 21.4 at tt, ss, ff) | **63.1** |
| cycles, settle, model | 35 | **43.1** (cycles 14.9, settle 12.2, model 16.0) | **47.5** (cycles 17.7, settle 15.3, model 14.5) |
| pump, div, vco, bias and the drawn blocks' own benches | 20 | **23.8** (pump 13.1, div 4.6, tspc 3.6, vco 2.3) | **22.6** (pump 11.7) |
| logic, sequences, flow | 12 | **26.0** (flow 19.6, sequences 5.7, logic 0.7) | **27.3** (flow 22.4) |
| planted faults | 18 | **29.6** (filter_c2's reruns of the model 16.8, pump_sign's of the settling run 12.0, search_dir 0.8) | **32.7** (pump_sign's reruns of cycles 17.6, filter_c2's reruns of the model 14.7) |
| whole of CI's benches | 140 | **179.4** | **193.2** |
| wall time (minutes) | 90 (the design review, DR-48) | **102.5** (spec checks 4830 s, planted faults 1032 s) | 115.2 |

## Commands

The project runs on a machine with the SKY130 PDK under `$PDK_ROOT` (`$PDK`, sky130A unless set), ngspice 45 with XSPICE and its Icarus and Verilator co-simulation support, Icarus Verilog 13, Verilator 5, Yosys with `read_slang` built in, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, GNU make, and the sign-off command `signoff`. `signoff` is a tool that this project needs and does not contain. Its verdict is the last line of `signoff run`, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Two commands do the work on a fresh clone. Each checks the corner, the kit and the tools first, and stops with the reason and a non-zero exit when one is wrong or missing, then installs the Python packages that it needs (`requirements.txt`, and `requirements-test.txt` for the tests).

```
make loop       # the whole transistor loop, calibrated and locked at tt (CORNER=ss or ff for the others)
make check      # every test and both sign-off configurations, as CI runs them
```

`make loop` draws the first divider cell, then runs the loop bench at the corner with a line of progress at each stage (calibration, the model's loop, the divider's first edges, the closed-loop run, the judgement), prints its figures and writes the lock transient to `build/plots/lock_transient_tt.png`. During the closed-loop run it also prints the simulated time against the run's length and the CPU minutes of the ngspice run so far, at most once a minute and once every 0.1 µs simulated (`make loop RUN_US=0.5` shortens the run to watch this, which is too short to judge lock). On a fresh clone of commit da537fd with an empty HOME it locked at tt in 18.0 minutes with the figures of the CI run (settling 0.723 µs, model agreement 2.25 %). It exits non-zero when the loop does not lock.

After the preflight check and the test packages, `make check` runs `make test` and then `make signoff`, and every test runs once in it.

| step | what it runs |
|---|---|
| `unit` | the unit tests in `tests/` of the measurement, calibration and model code, with their own short ngspice and Icarus runs |
| `rtl-test` | the Icarus tests of the modulator, and of its pipelined sequence against the single-cycle one |
| `model-test` | the integration model's bench beside `pll_ctrl` in Icarus at each corner, and its planted faults |
| `synth-mash`, `synth-ctrl` | the Yosys syntheses of the modulator and of `pll_ctrl`, with no latch in `pll_ctrl` |
| `layout` | the drawn first divider cell, written to `build/gds/div23_tspc.gds` |
| `signoff run signoff/div23_tspc.toml` | DRC, LVS and extraction of the drawn cell, its tspc bench at tt, ss and ff, and the planted fault `tspc_wire` |
| `signoff run signoff/pll.toml` | every bench with a row at its corners, the logic bench with the reset test of `pll_ctrl`, the sequences and flow benches once, and the planted faults |

The reset test and the sequences bench run only inside `signoff run`, whose rows read them (`make logic` and `make sequences` run them alone). `.ci/run` installs make and the test packages, runs `make check` and prints the benches' CPU against the budget and `signoff/pending`. The benches, the targets used while designing and the runs outside CI are described in the bench reference (`doc/benches.rst`).

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the parents `mmd` and `pll_analog` |
| `rtl/` | the control logic `pll_ctrl` and the MASH 1-1-1 modulator, and in `rtl/model/` the integration model with its generated tables |
| `benches/` | ngspice decks, the model and loop bench, the settling, ten-cycle, spur, logic and sequences benches, the integration model's bench and the co-simulation wrappers |
| `muntin/` | waveform reading, the lock measure on the residual phase error, the decks and measurements of every bench, the calibration, the phase-domain model with its noise sum and spur, the loop tables and the sequences' loop model |
| `scripts/` | `make loop`, the sizing-table, loop-table and model-table generators, the plots and the layout picture, the modulator build for co-simulation and the bench CPU print |
| `doc/` | the datasheet, the bench reference, the CPU and release records, sizing tables, the control logic's and the integration model's references, the corner crossings, the design review table, the design failures and the plots |
| `layout/` | the gdstk script of the drawn first 2/3 cell |
| `flow/` | the OpenROAD flow configuration, constraints and corner timing of the control logic |
| `signoff/` | the locked limits, the configurations of the loop and of the drawn cell, and the pending list |
| `tests/` | unit tests, the cocotb logic and sequences benches, the Icarus tests and the integration model's bench, the planted faults' patches, and test inputs in `tests/cases/` |
