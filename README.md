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

RESULTS_TABLE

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
