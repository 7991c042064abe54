Corner crossings
================

The three corners of CI move the transistors, the supply, the temperature and the passives together, with the slow process at the low supply, 125 °C and high passives and the fast process at the high supply, −40 °C and low passives. The ranges of the specification allow the other combinations too. Each block's shortest bench, the model bench and the settling bench are therefore also run at four crossings of those ranges, once and outside CI, by ``make crossings``.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - name
     - process
     - vdd (V)
     - temperature (°C)
     - resistors and capacitors
     - why
   * - ss_cold
     - ss
     - 1.71
     - −40
     - high
     - slow and cold. At the low supply the slow transistors are slowest when cold, where their thresholds are highest, and the latches and the oscillator find their operating points least easily.
   * - ff_hot_low
     - ff
     - 1.71
     - 125
     - low
     - fast and hot at the low supply. Leakage is largest, and the fast devices carry their largest currents in the least headroom.
   * - ss_passives_low
     - ss
     - 1.71
     - 125
     - low
     - the passives against the transistors. The filter, the ladder and the bias resistors sit at their low corner while the transistors are slow.
   * - ff_passives_high
     - ff
     - 1.89
     - −40
     - high
     - the opposite case, high passives with fast transistors.

Running the crossings
---------------------

``make crossings`` writes ``build/crossings/pll.toml`` and ``build/crossings/div23_tspc.toml``, which include the project's two configurations and add the four crossings as corners. It then runs each bench at each crossing as its own ``signoff sim`` call, three at a time, so that a bench that fails leaves the others running. The benches are model, settle, div, tspc, vco, filter, pump_dc, pfd and bias, longest first. Each call's output is kept in ``build/crossings/logs/`` and its run folder in ``build/crossings/runs/CROSSING/BENCH/``. At the end ``muntin/crossings.py`` reads the figures that each run printed and the rows of the two locked limits files, and the target prints every row whose figure the benches print against its limit, the CPU minutes of each run, and a line for each miss or failed run, which it also writes to ``build/crossings/table.md``. The target exits non-zero on a failed run or on a missed row that is not a stretch goal. ``CROSSINGS`` and ``BENCHES`` narrow it, for example ``make crossings CROSSINGS=ss_cold BENCHES=vco``, and ``scripts/crossings.py --table`` judges the runs already in ``build/crossings/`` again.

Results
-------

Every crossing figure comes from ``make crossings`` on commit cfc6efd, run whole, except the jitter, which comes from the model bench after the fix of the phase noise estimate (see Misses). A second whole run on commit 43d5653, whose benches are the same, printed every figure the same. Every block is simulated from its schematic except the first 2/3 cell of the divider, which is its capacitance-extracted layout in the model, settle, div, vco and tspc benches. The rows marked model come from the phase-domain model fed by that crossing's transistor runs. The tt, ss and ff figures come from the clean-clone CI run of commit fb2790e. A figure in bold misses its limit.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
     - bench
   * - lowest frequency covered (GHz)
     - at most 2.31
     - 2.116
     - 2.033
     - 2.194
     - 2.071
     - 2.177
     - 2.206
     - 2.027
     - vco
   * - highest frequency covered (GHz)
     - at least 2.42
     - 2.567
     - 2.471
     - 2.651
     - 2.544
     - 2.599
     - 2.653
     - 2.482
     - vco
   * - least band overlap (% of a step)
     - at least 20
     - 243.9
     - 180.8
     - 303.7
     - 219.8
     - 222.2
     - 241.9
     - 214.5
     - vco
   * - CML output swing (mV p-p differential)
     - at least 400
     - 2040
     - 1889
     - 1901
     - 1825
     - 1862
     - 1803
     - 1751
     - vco
   * - largest thin-oxide varactor gate voltage (V)
     - at most 1.95
     - 1.766
     - 1.621
     - 1.897
     - 1.637
     - 1.687
     - 1.667
     - 1.848
     - vco
   * - settling run locked (1 = yes)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - settle
   * - lock time from enable, worst channel (µs)
     - at most 150
     - 94.7
     - 95.8
     - 93.7
     - 95.6
     - 93.8
     - 93.9
     - 95.7
     - model
   * - loop bandwidth, farthest from 1 MHz (MHz)
     - 0.8 to 1.2
     - 0.954
     - 0.935
     - 0.970
     - 0.958
     - 0.960
     - 0.956
     - 0.819
     - model
   * - phase margin, smallest (°)
     - at least 55
     - 60.3
     - 57.4
     - 61.4
     - 58.5
     - 60.8
     - 61.0
     - 56.9
     - model
   * - integrated jitter, worst channel (ps rms, estimate)
     - at most 2.0 (1.5 stretch)
     - 1.16
     - 0.99
     - 1.45
     - 1.09
     - 1.37
     - 1.31
     - 1.18
     - model
   * - fractional spur at 24 + 2⁻¹⁰ (dBc, stretch)
     - −50
     - −45.9
     - −45.3
     - −42.5
     - −45.5
     - −44.6
     - −46.3
     - −41.7
     - model
   * - divider, every modulus 16 to 31 (GHz)
     - at least 2.75
     - 3.95
     - 3.10
     - 4.85
     - 2.85
     - 4.20
     - 3.10
     - 4.85
     - div
   * - first 2/3 cell alone (GHz)
     - at least 2.75
     - 4.00
     - 3.15
     - 4.85
     - 2.80
     - 4.25
     - 3.15
     - 4.85
     - tspc
   * - bias start, 5 % of final (µs)
     - at most 2
     - 0.140
     - 0.274
     - 0.144
     - 0.200
     - 0.226
     - 0.289
     - 0.169
     - bias

The block budgets of the architecture are read from the same runs. The pump_dc and pfd figures at tt, ss and ff come from ``make review-runs`` on commit 159bb76, and the others from the clean-clone CI run of commit fb2790e. A figure in bold misses its budget.

.. list-table::
   :header-rows: 1

   * - figure
     - budget
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
     - bench
   * - local gain within 0.2 V of mid-level against the five-level slope (%)
     - ±5
     - −0.8, +2.0
     - +0.2, −0.1
     - −1.7, **+5.4**
     - +3.3, +1.7
     - +0.6, −1.6
     - +2.8, +1.5
     - −4.3, **−8.5**
     - vco
   * - UP/DN mismatch at 0.45 V, vdd/2, vdd − 0.45 V (%)
     - within 2
     - +0.78, +0.36, −1.57
     - +1.45, +0.88, −1.37
     - +0.80, +0.37, −1.44
     - −1.10, −1.41, **−2.33**
     - **+4.62**, **+3.66**, +0.42
     - +1.52, +0.68, **−2.30**
     - +0.92, +0.55, −1.00
     - pump_dc
   * - PFD reset pulse (ps)
     - under 300
     - 209
     - 267
     - 161
     - 268
     - 204
     - 267
     - 161
     - pfd
   * - early against late charge slope at the channel's code (%)
     - within 2
     - +0.61
     - −0.77
     - −0.18
     - +1.11
     - −0.93
     - −0.47
     - −0.98
     - model
   * - mean slope against Icp (%)
     - within 3
     - −1.34
     - −0.74
     - −1.34
     - −0.75
     - −2.10
     - −1.43
     - −0.57
     - model
   * - peak of v(vdum) − v(icp) in the pattern (mV)
     - within 30
     - −10.6
     - +13.8
     - +7.9
     - +11.9
     - +16.6
     - +15.2
     - +16.6
     - model

The settling runs settle to ±50 ps in 0.79, 0.81, 0.79 and 0.69 µs at ss_cold, ff_hot_low, ss_passives_low and ff_passives_high, with static offsets of −16.4, −33.4, −11.1 and −8.1 ps. The filter bench reads a conductance of 0.01, 61.6, 1.79 and 0.01 nS from icp to ground at the four crossings.

CPU
---

The run on commit cfc6efd took 19.0 minutes of wall time and 56.7 CPU minutes, while other work shared the machine's 8 cores, and the run on commit 43d5653 took 19.2 and 57.5. Each figure below is the CPU of one ``signoff sim`` call of the first run and the ngspice runs that it waited for.

.. list-table::
   :header-rows: 1

   * - bench
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - model
     - 5.24
     - 4.81
     - 4.81
     - 5.13
   * - settle
     - 5.09
     - 4.92
     - 4.88
     - 5.07
   * - div
     - 2.66
     - 1.72
     - 1.86
     - 1.97
   * - tspc
     - 1.04
     - 0.98
     - 1.01
     - 1.08
   * - vco
     - 0.69
     - 0.73
     - 0.73
     - 0.78
   * - pump_dc, pfd, filter, bias
     - 0.37
     - 0.37
     - 0.38
     - 0.37
   * - sum
     - 15.09
     - 13.53
     - 13.67
     - 14.40

Misses
------

The first whole runs gave 3.22 ps of integrated jitter at ff_hot_low, with an oscillator term of 2.92 ps and a flicker corner of 27.9 MHz. The figure came from the phase noise estimate and not from the oscillator. Its 32 charge kicks were spaced on the channel's period, and at ff_hot_low the tank ran 0.09 % slower, so the kicks left 0.24 of the cycle unsampled, where the sensitivity was bridged by a straight line (Design failures, section Oscillator jitter at ff_hot_low). The estimate now spaces the kicks on the tank's own period from a run without kicks, and refuses a sensitivity that leaves more than 1/16 of the cycle unsampled. The jitter row at the crossings above comes from the model bench with that fix (``make crossings BENCHES=model`` on commit aa4a3c3), where ff_hot_low gives 1.37 ps with an oscillator term of 0.18 ps and −121.0 dBc/Hz at 1 MHz. Every other figure of that bench at the crossings is unchanged by the fix.

The fractional spur misses its stretch goal at every crossing, as at the three corners, which gates nothing. The bandwidth at ff_passives_high is 0.819 MHz at channel 23.3, within 2.4 % of its floor. The oscillator's local gain there lies 4.3 and 8.5 % below the five-level slope that the calibration takes, and a local gain below the calibrated slope lowers the bandwidth by about the same share. The first 2/3 cell runs at 2.80 GHz at ss_cold, one grid step above its 2.75 GHz limit.

Two budgets are missed. The pump's UP and DN currents differ by 4.62 and 3.66 % at 0.45 V and vdd/2 at ff_hot_low, and by 2.33 and 2.30 % at vdd − 0.45 V at ss_cold and ss_passives_low. At the channel's own code and lock voltage the charge slopes still agree within 1.11 % at every crossing. The oscillator's local gain misses its ±5 % at ff_passives_high, as it does at ff. Neither block was changed.

Three benches failed to run at first, each through a deck or a measurement and not through the design. At ss_cold the model bench's tuning decks found no warm operating point at −20 °C or 0 °C, and the div bench's latches came up in a different state, so its first moduli read 6 and 30. At ff_hot_low the filter fit left a log error of 0.087, because the 10 MΩ that held icp let the pump's leakage lift vctrl to 1.43 V. The block decks now take the warm point at 27 °C when the colder ones fail, a div foot that fails is run again from the latches' state at 27 °C, and the filter deck holds icp through an ideal inductor with the fit taking the leak on icp as a sixth element. The model bench at tt, ss and ff gives the same rows as the CI run after these changes, and the filter bench the same five elements. The causes are set out in Design failures, section Corner crossings.
