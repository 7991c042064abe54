# muntin-loop

muntin-loop is a fractional-N charge-pump PLL for SKY130, delivered as hard IP for a system on chip. An LC oscillator makes 2.31 to 2.42 GHz from a 100 MHz reference, at 1.8 V ±5 % and from −40 to 125 °C. A MASH 1-1-1 modulator dithers a multi-modulus divider between 20 and 28 for channels N = 23.1 to 24.2. Before the loop closes, the calibration picks one of 16 oscillator bands by a binary search of divider counts, measures the oscillator gain through a resistor ladder that forces five control voltages, and sets the pump current so that Kvco·Icp/N, and with it the 1 MHz loop bandwidth, stays constant.

```
 ref_clk ──►┌─────┐ up/dn ┌──────┐ icp ┌────────┐ vctrl ┌──────────┐     ┌─────────┐ clk_out_p/n
            │ pfd ├──────►│ pump ├────►│ filter ├──────►│ vco_core ├──┬─►│ cml_buf ├──────────►
       ┌───►└─────┘       └──▲───┘     └───▲────┘       │ vco_bank │  │  └─────────┘
       │      pump_dac ──────┘ opamp      ladder        │  coil    │  │  ┌─────────┐
       │      (16+code)·Iu                (5 taps)      └──────────┘  └─►│ div_buf │
       │ fdiv ┌─────────────────────────────────────────────┐            └────┬────┘
       └──────┤ mmd: div23_tspc ► div23_cmos ×3             │◄────────────────┘
              └───────────────▲─────────────────────────────┘
                          p[3:0]│  fdiv
              ┌───────────────┴──────────────────┐
              │ mash111 (SystemVerilog)           │
              └──────────────────────────────────┘
   bias (beta multiplier with start-up) feeds vco_core, cml_buf, opamp and pump_ref
```

## Results

Every figure below comes from the schematic (no block is drawn yet), simulated by ngspice on the kit's models. Each names the bench and the command that made it. The corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low).

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest frequency covered (GHz) | at most 2.31 | 2.156 | 2.087 | 2.219 | vco |
| highest frequency covered (GHz) | at least 2.42 | 2.636 | 2.556 | 2.700 | vco |
| least band overlap (% of a step) | at least 20 | 214.6 | 128.1 | 306.8 | vco |
| CML output swing (mV p-p differential) | at least 400 | 2009 | 1857 | 1877 | vco |
| oscillator gain at mid-level (MHz/V) | | 101.3 | 91.6 | 103.5 | vco |
| count span of the five ladder levels | | 28.0 | 23.2 | 30.2 | vco |
| divider, every modulus 16 to 31 (GHz) | at least 2.75 | 3.0 | **2.375** | 4.0 | div |
| bias start, 5 % of final (µs) | at most 2 | 0.140 | 0.274 | 0.144 | bias |
| filter zero, fz (kHz) | fc/7 | 143.5 | 107.5 | 193.2 | filter |
| filter poles, fp2 and fp3 (MHz) | 6·fc and 12·fc | 2.96, 12.7 | 2.66, 10.4 | 3.02, 15.4 | filter |
| pump current at codes 0, 11, 31 (µA) | | 151, 252, 431 | 122, 203, 345 | 188, 315, 540 | pump_dc |
| UP/DN mismatch, 0.45 V to vdd − 0.45 V (%) | 2 | 1.0, 0.6, −1.0 | 1.7, 1.1, −0.7 | 1.0, 0.6, −0.9 | pump_dc |
| PFD reset pulse (ps) | under 300 | 215 | 283 | 165 | pfd |
LOOP_ROWS
The vco, div, bias, filter, pump_dc and pfd figures were printed by `signoff sim signoff/pll.toml BENCH` at the three corners. The divider misses its speed at ss only, and that row stands in `signoff/pending` with its figure. The varactors load the control node with 1.44 pF at tt, so fp2 sits at about half of 6·fc; `signoff/pending` lists this too.

## Loop bench

The `loop` bench runs the whole loop in transistors at the typical corner. Every block of `spice/` is in the deck; the only other elements are the coil model, the bench's supplies, the reference source with its kit-transistor buffer, and the modulator, which is the RTL of `rtl/mash111.sv` running in Icarus inside ngspice (d_cosim) and clocked by fdiv.

1. The oscillator is measured in short transistor transients with the ladder forcing the control voltage, the pump off and the divider held at 31. Each frequency gives the count that the logic's counter would see (4 µs windows for the bank search, 10 µs for the five levels).
2. The calibration of `muntin/calibration.py` runs on those counts: a binary search over the bank at mid-level with a neighbour check, the least-squares slope of the five levels, and the pump code round(G·N/s) − 16 with G = 8.1.
3. The closed loop runs for 2.3 µs at channel 23.6 from the chosen codes, with the filter preset to the control voltage that the five levels give for 2.36 GHz and the reference leading fdiv by 1 ns.

`locked` is 1 when, over the last 0.8 µs, every fdiv edge lies within ±2 ns of its reference edge after the mean offset is removed, no cycle slips, and the mean control voltage of the last 0.4 µs is within 1 mV of the 0.4 µs before it. `settle_us` is the first window end from which that test holds to the end of the run. `power_mw` is the mean supply power of the IP's analog and divider supplies over the last 0.8 µs. `moduli` counts the distinct divider moduli, measured as oscillator cycles between fdiv edges.

CPU_TEXT

## Set-up

The project runs on a machine with the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog 13, Yosys with `read_slang` built in, and the sign-off command `signoff`. `signoff` is a tool that this project needs and does not contain. Its verdict is the last line of `signoff run`, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Two commands set up a fresh machine, the first for the main job and the second for the tests:

```
apt-get install -y make && python3 -m pip install -r requirements.txt
python3 -m pip install -r requirements-test.txt
```

The test command is `make check`. It runs the unit tests of the measurement and calibration code, the Icarus test and a Yosys synthesis of the modulator, and then `signoff run signoff/pll.toml`. `.ci/run` installs what it uses, runs this command and prints `signoff/pending`.

While designing, one bench runs at one corner with `make sim-BENCH CORNER=ss` (for example `make sim-vco`).

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the parents `mmd` and `pll_analog` |
| `rtl/` | the MASH 1-1-1 modulator |
| `benches/` | ngspice decks and the loop bench, with the modulator's co-simulation wrapper |
| `muntin/` | waveform reading, lock and settling measurement, and the calibration algorithm |
| `scripts/` | the sizing-table generator and the modulator build for co-simulation |
| `doc/` | sizing tables, the design review table and the design failures |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `tests/` | unit tests, the modulator's Icarus test, and test inputs in `tests/cases/` |
