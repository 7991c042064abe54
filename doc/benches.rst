Benches
=======

Every figure of the loop comes from a bench that ``signoff run`` starts at tt, ss and ff, or once where no corner bears on it. A command bench reads ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, prints each figure as ``name = number``, and shares no result with another bench. The results and the runs that made them are tabled in the README.

Loop bench
----------

The ``loop`` bench runs the whole loop in transistors at each corner. Every block of ``spice/`` is in the deck, and the only other elements are the coil model, the bench's supplies, the reference source with its kit-transistor buffer, and the modulator, which is the RTL of ``rtl/mash111.sv`` compiled by Verilator and co-simulated inside ngspice (d_cosim), clocked by fdiv. It is the second mode of ``benches/pll.py``, whose first mode is the model bench.

1. The oscillator is measured in short transients with the ladder forcing the control voltage and the pump off, on the top without the divider, whose output stage carries 200 fF instead. Each run reads the frequency from 8 to 16 ns after start, and a settling correction is added, so that the counts read the oscillator with its bias settled, as the logic's 4 and 10 µs windows do. The band search's runs last 16 ns and take one correction from the first of them (band 8 at mid-level, 140 ns, its change from the count window to its last 30 ns). Each level of the chosen band has a run of its own, 100 ns long, and the mid-level's lasts 320 ns, whose change after 100 ns is added to the other four levels. Each frequency gives the count that the logic's counter would see.
2. The calibration of ``muntin/calibration.py``, a bit-exact copy of the RTL's arithmetic, runs on those counts. It makes a binary search over the bank at mid-level with a neighbour check, takes the least-squares slope of the five levels, and sets the pump code round(G·N/s) − 16 with G = 8.5. The bench prints the margin of every decision (``muntin/calmargin.py``): each search step's count before the counter's floor against the target, the neighbour check and the zone test in counts, and G·N/s against its rounding bound in slope-sum counts and code units. A margin under one count plus the settling's uncertainty (the spread of the five level corrections, in counts of the window) is flagged (``cal_*_flag``, ``cal_margin_flags``). One code step is about 2.7 slope-sum counts, so the code's margin is flagged at most corners.
3. The model's loop is taken from the same runs: the local gain at the lock voltage from the five levels, Icp at the chosen code from one dc point, R1, C1, C2, R3 and C3 from the filter bench's .ac deck with its loads, and the running tank's load on vctrl at the band and lock voltage, as the model bench measures it.
4. A 30 ns run of the closed-loop deck with the reference held low finds the divider's first edges. The modulator starts from its state at the busiest window of the channel's sequence (cycle 4700 at 23.6), where the charge decks also take their pattern, so the run uses eight moduli. The reference is placed 1.1 ns ahead of the loop's lock point over that pattern, with one extra reference edge ahead of each start-up edge of the divider so that the phase detector pairs every later cycle correctly.
5. The closed loop runs for 1.9 µs at channel 23.6 from the chosen codes, with the filter preset to the control voltage that the five levels give for 2.36 GHz. The phase detector starts idle, with its feedback flip-flop disarmed. At 0.35 µs, once the oscillator's own start-up has died away, the reference steps 0.5 ns back, against the preset's lead, so that the filter zero's slow tails of the two steps cancel in part.
6. The model starts from the transistor state at that step (the residual, c1top, icp and vctrl, each less its final mean) and takes nothing else from the run.

Lock is judged on the residual phase error r(k) = (t_fdiv(k) − t_ref(k)) − T_osc·Σ_{j<k}(N_j − N̄), which removes the modulator's quantisation phase. N_j is the fdiv interval divided by the mean oscillator period and rounded, and N̄ is the channel. ``settled`` is 1 when no cycle slips over the run, the residual stays within ±50 ps of its final mean over the last 0.5 µs, and the mean control voltage of the last 0.4 µs is within 1 mV of the 0.4 µs before it (``vctrl_change_mv``). A loop whose pump does nothing can settle by this test, so ``locked`` also asks that the bench's errors were removed and seen: the static offset over the pattern (``phase_offset_ps``) within ±100 ps, and a jump of the residual at the first reference edge that the step moved (``step_jump_ps``, against a line through the six edges before it) of at least 0.8 of the step. The settling bench judges its run in the same way. ``settle_us`` is the time from which the residual stays within that band, printed for a locked run, and ``residual_rms_ps`` its rms about the final mean over the last 0.5 µs. ``phase_offset_ps`` is the mean of t_fdiv − t_ref over whole periods of the quantisation pattern, that is the final mean plus T_osc times the long-run mean of the accumulated phase, which the Python copy of the modulator gives from the run's first edge. ``step_err_pct`` is the rms difference of the two residuals after the step, each less its own final mean, over the rms of the transistor residual. ``loop_sink_ua`` is the mean of v(icp) − v(vctrl) over R3 in the last 0.4 µs, ``spur_dbc`` the 100 MHz tone of vctrl over the same window through the calibrated gain, ``vdum_mv`` the peak of v(vdum) − v(icp) and ``power_mw`` the mean power of the analog and divider supplies, both over the last 0.8 µs, and ``moduli`` the number of distinct moduli that the divider used. The final window still sits on the filter zero's slow tail, so the pump's mean net current over the last 0.5 µs (``pump_net_ua``, the current into C1 and through R3) still needs a phase error (``offset_tail_ps``). Less that share, ``settled_offset_ps`` is the offset that the loop settles to, which the model bench's ``model_offset_ps`` predicts. ``scripts/offsets.py`` prints both from the run logs.

The decks use KLU, trapezoidal integration with an 8 ps time-step limit (50 steps a period at 2.4 GHz) and a 1 GΩ shunt from every node to ground, which gives the divider's dynamic nodes a dc path at −40 °C. No deck uses device bypass, which loses the MOS varactors' charge in the kit's BSIM4 models. A deck whose gmin stepping fails is stopped at once and run again with the initial iteration skipped, then with the calibration state's node voltages as a nodeset. If every hint fails, the deck's operating point is solved at 0 °C and used as its nodeset, and last ngspice finds it by a transient from zero (``optran``). A transient that has started is never run again.

The oscillator's own start-up from the loop's preset, with the pump off and icp held by an ideal source, is recorded outside CI by ``make startup CORNER=tt`` after a ``make sim-loop`` at that corner. It gives the sink through R3 and the drift of the tank's frequency at a given vctrl, cycle by cycle, and the largest voltage of the thin-oxide varactor gates against vctrl and against ground in the first 100 ns. ``make calibration CORNER=ss`` runs the loop bench's calibration alone, and ``make cal-check CORNER=ss`` compares each of its counts with a 300 ns run of the same band and level.

.. list-table::
   :header-rows: 1

   * - count, less the 300 ns run's (MHz, in counts of its window)
     - ss, band 2
     - ff, band 9
     - tt, band 6
   * - search at band 8
     - +0.082 (+0.011)
     - +0.033 (+0.004)
     - −0.108 (−0.014)
   * - search, second step (bands 4, 12, 4)
     - +0.563 (+0.073)
     - −0.703 (−0.091)
     - +0.926 (+0.120)
   * - search, third step (bands 2, 10, 5)
     - +1.167 (+0.151)
     - −0.274 (−0.035)
     - +0.696 (+0.090)
   * - search, fourth step (bands 3, 9, 6)
     - +0.889 (+0.115)
     - −0.055 (−0.007)
     - +0.436 (+0.056)
   * - level 0
     - −0.118 (−0.038)
     - +0.262 (+0.084)
     - −0.009 (−0.003)
   * - level 1
     - −0.161 (−0.052)
     - +0.144 (+0.046)
     - +0.142 (+0.046)
   * - level 2
     - −0.040 (−0.013)
     - −0.000 (−0.000)
     - +0.000 (+0.000)
   * - level 3
     - +0.170 (+0.055)
     - +0.169 (+0.055)
     - −0.012 (−0.004)
   * - level 4
     - +0.452 (+0.146)
     - +0.605 (+0.195)
     - +0.392 (+0.126)
   * - band or code changed by the 300 ns counts
     - no
     - no
     - no
   * - CPU minutes, calibration and check
     - 2.99 + 7.79
     - 3.33 + 8.57
     - 3.15 + 7.59

The table comes from ``make cal-check`` at each corner on the tree of commit 0a066bc (schematic but for the extracted first divider cell). No band or code moves, but the 300 ns runs have not settled either at ss, where the coupled varactor slices' bias tap (vtap in ``vco_core``) settles for about 0.5 µs. Against 2 µs runs there the five levels read 0.20 to 1.51 MHz high from their 16 ns readings and level 4 of the corrected counts 1.95 MHz (0.63 of a level count) high, so the ss code lies on its rounding bound (G·N/s 29.43 against 29.5 from the real counts, 30.07 from 2 µs runs, code 14 either way). Both stand in ``signoff/pending`` (tuning_settling, calibration_margins).

Findings of the loop runs
~~~~~~~~~~~~~~~~~~~~~~~~~

The loop's static offset over the pattern still holds the filter zero's slow tail, because the pump keeps charging C1 through the final window (in a development run of the loop bench at ss with code 13, 1.24 µA into C1 needed 59.5 ps, and +0.61 µA needs 27.2 ps in the clean-clone ``.ci/run`` of commit 4ed1587). Less the share that the pump's mean net current needs, the loop settles within 6.4, 3.3 and 15.5 ps of the model bench's offset, at which the model centres its noise terms. The rest at ff comes from the model bench's charge sweep at its own code and lock voltage (code 13 at 0.905 V against the loop's code 8 at 0.794 V, whose zero-charge phases differ by 9.5 ps in charge bench runs at ff).

The oscillator's own start-up from the loop's preset (``make startup``, schematic, 0.6 µs at each corner on the tree before the calibration left out the divider, 9.0, 8.1 and 9.1 CPU minutes) drifts by −2.56, −0.76 and −3.02 MHz in the first reference cycle at tt, ss and ff and draws −2.2, −0.9 and −3.9 µA through R3. Both stay within 0.1 MHz and 0.5 µA from 72, 322 and 82 ns, and at ss the drift then creeps by about 0.5 MHz a microsecond. The loop bench therefore judges the agreement on the reference step at 0.35 µs and not on the preset.

make loop
~~~~~~~~~

``make loop`` draws the first divider cell, then runs the loop bench at the corner with a line of progress at each stage (calibration, the model's loop, the divider's first edges, the closed-loop run, the judgement), prints its figures and writes the lock transient to ``build/plots/lock_transient_tt.png``. On a fresh clone of commit 442d990 with an empty HOME it locked at tt with the figures of the CI run (settling 0.737 µs, static offset −9.8 ps, model agreement 3.35 %) in 23.3 CPU minutes on one core, on a machine that other runs shared. It exits non-zero when the loop does not lock.

.. image:: plots/lock_transient.png
   :alt: lock transient at tt

Model bench
-----------

The ``model`` bench measures the blocks at its corner in transistors and runs the phase-domain model (``muntin/loopmodel.py``, ``channels.py``, ``noise.py``, ``spur.py``) on them.

.. list-table::
   :header-rows: 1

   * - run
     - gives
   * - oscillator with its loads, 16 ns at each band and ladder level that the calibration visits at some channel
     - the tuning points (``tuning.csv``) and the varactor load at rest
   * - pump, DAC, reference and op-amp at dc, codes 0 to 31
     - Icp per code
   * - the filter bench's .ac deck, with the pump, op-amp, released ladder and varactors on it
     - R1, C1, C2, R3 and C3 by a fit
   * - the oscillator running at the channel's band and lock voltage, with a small 100 MHz tone through R3
     - the running tank's load on vctrl (``varactor_load_running_pf``), which the model adds to C3
   * - PFD, pump and filter at the channel's code and lock voltage, fdiv swept over ±2 ns
     - early and late charge slopes, charge at zero phase error, the loop's static offset over the pattern (``model_offset_ps``)
   * - the same with fdiv displaced by the modulator's own phase at channel 23.6, 200 cycles of its busiest window, centred at that offset
     - the charge error of each cycle, the folded-noise source, and ``pattern_vdum_mv``
   * - ``.noise`` of the pump with both switches on
     - the pump's noise current
   * - a transient without kicks for the tank's own period, 32 charge kicks spaced on it in one transient, and ``.noise`` at the cycle's bias points
     - the oscillator's impulse sensitivity and phase noise

The Python calibration then runs at every channel from 23.1 to 24.2 in steps of 0.1, and the bench prints the bandwidth farthest from 1 MHz and the smallest phase margin, with the PFD's sampling delay and 1 ns of divider delay, the jitter by source at the worst channel, the lock time (the sequencer's state lengths read from ``rtl/pll_pkg.sv`` plus the model's settling from CLOSE with the ladder released from mid-level, without the 14 or 15 cycles, 0.15 µs, that the reset synchronisers, the band search's decision cycles and the serial arithmetic add in the logic bench), the fractional spur at 24 + 2⁻¹⁰ from a cycle-by-cycle run with the pump's measured charge, and the gain register value that centres the bandwidth. The pump-noise duty and the folded noise are taken at the loop's own offset. In the clean-clone ``.ci/run`` of commit 4ed1587 the fractional spur misses its stretch goal, which gates nothing. ``make tuning-tables`` runs every band and level and copies the tables into ``tests/cases/tuning/`` for the logic bench.

Corner benches
--------------

The ``settle`` bench runs the pump, PFD, DAC, reference, op-amp, filter, ladder and bias in transistors, with the oscillator and divider as one phase-domain model fitted to this bench's own calibration runs (no 2.4 GHz waveform), from the same preset and reference step as the loop bench, for 1.9 µs, and judges lock by the same definition. Its time-step limit is 50 ps, the scale of the reference's 40 ps edge and of the model fdiv's ramp, since it holds no tank, while its count runs keep the loop's 8 ps. Against 8 ps the residual moved by at most 1.24 ps in any cycle at tt (failure notes, cost of the settling, pump and model benches). The model's load on vctrl comes from a run of the oscillator with icp held, which steps icp by 20 mV once the start-up has died away. The ``cycles`` bench runs ten reference cycles of the whole transistor loop started in lock, with fdiv 100 ps early, on time and 100 ps late, and prints the count errors and the sign of the correction against the on-time run. The ``pump`` bench runs the PFD, pump and filter for each of ten mismatch samples at ss with vctrl loaded by a MIM plate sized to the running tank's load, finds each sample's own lock from its charge over the modulator's busiest window, drives fdiv in that pattern about the lock, and takes the spur from the 100 MHz ripple on vctrl and the calibrated gain. It draws no dc current from vctrl. The locked loop draws 0.004 to 0.034 µA through R3 (loop bench with the first divider cell extracted, clean-clone CI run of commit 2cde816), which would move the lock by under 2 ps. These three benches calibrate on count runs without the divider, as the loop bench does.

The ``div`` bench (``benches/div.py``, with its counting in ``muntin/divbench.py``) clocks the whole divider through ``div_buf`` from a tank-like source. A run at 2.4 GHz through every modulus from 16 to 31 gives the fdiv delay from the clock edge ahead of it, its movement with the modulus and the p margin. The highest frequency is then bisected on a 50 MHz grid from 2.4 to 5.6 GHz with short runs of the counter's wrap (31, 16 and 17), and the frequency found is run through every modulus once more, with a bisection below it should that fail. ``fmax_ghz`` is the highest frequency at which every interval is the right whole number of input periods.

In the clean-clone ``.ci/run`` of commit 4ed1587 the reference spur stands at −87.8, −96.1 and −93.1 dBc in the locked loop at tt, ss and ff, and between −89.2 and −91.1 dBc over the pump bench's ten mismatch samples at ss, which run the pump side alone at each sample's own lock. Both read the 100 MHz tone on vctrl through the calibrated gain.

Control logic
-------------

In the clean-clone ``.ci/run`` of commit 4ed1587 the logic bench (cocotb on Icarus, no corner) ran 27 cases with 0 failures, and the reset test in Icarus left 0 outputs unknown. The planted faults ``search_dir``, ``filter_c2`` and ``pump_sign`` are run by ``signoff run signoff/pll.toml`` against the logic bench, the phase margin and the ten-cycle sign, and ``tspc_wire`` by ``signoff run signoff/div23_tspc.toml`` against LVS of the drawn cell. The routed control logic has no route or antenna violation and meets setup and hold at both corners. With fdiv timed at 7.4 ns, its least setup slack is 0.369 ns on fdiv at the slow corner, into the modulator's second accumulator, and 1.305 ns on ref_clk, and its least hold slack 0.102 ns at the fast corner, on the reset's release into the watchdog's reference count (the worst paths of the flow bench's own run are listed in the control logic reference).


``rtl/pll_ctrl.sv`` holds the sequencer, the calibration, the Gray-coded fdiv counter, the lock detector on the running phase count, the reference watchdog, the register block and the modulator. Its pins, registers, modes and sequence are described in the control logic reference. The logic bench (``benches/logic.py``) runs 26 cocotb cases on Icarus, closed around the oscillator and divider as the tuning tables of tt, ss and ff give them, the holdover testbench (``tests/rtl/pll_ctrl_holdover_tb.sv``) as a case of its own, and a reset test in Icarus that fails on any unknown output. Yosys synthesises ``pll_ctrl`` with no latch (``make synth-ctrl``).

The logic meets its clocks by structure. The modulator adds one 24-bit word a fdiv cycle, sums the cancellation terms that are known a cycle ahead beside the third addition and adds only the newest carry in the last stage, so its sequence is the single-cycle one three cycles later (an Icarus test compares the two over 152,575 cycles). The calibration's arithmetic is serial, with one narrow step a reference cycle. A channel commit reaches the modulator through a toggle and two fdiv flip-flops, so the word changes on one fdiv edge, and register reads take one cycle. ``make sta-estimate`` maps the logic with the flow's synthesis recipe on the slow and fast libraries and times it with ideal clocks in about half a minute. On commit 8001c5e it gives +2.18 ns on ref_clk and +0.42 ns on fdiv at the slow library.

The ``flow`` bench (``benches/flow.py``, ``make flow``) takes ``pll_ctrl`` through the OpenROAD flow scripts' sky130hd platform as installed, with ``flow/config.mk`` and ``flow/pll_ctrl.sdc``: ref_clk at 10 ns, fdiv at 7.4 ns (2.70 GHz over modulus 20, above every frequency that the oscillator reaches at any band, corner and control voltage), a 5 % derate, repair at the slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty corners, one core and a fixed seed. The two clocks are asynchronous, and every path between them is a declared crossing (the Gray-coded fdiv count, the loop's enables, the channel commit's toggle and word, the watchdog's reference count, loss toggle and pin gates, and the reset) with its own bound. After the flow, ``flow/corner_timing.tcl`` times the routed block at each corner in its own session (maximum RC at the slow corner, minimum at the fast) and the bench prints ``setup_slack_ns``, ``hold_slack_ns``, ``route_violations`` (detailed-route and antenna violations) and ``fdiv_period_ns``, the period that both corner sessions timed, read from their own clocks. ``make flow-png`` draws the routed block.

.. image:: plots/pll_ctrl_layout.png
   :alt: routed pll_ctrl

Sequences
---------

The sequences bench (``benches/sequences.py``, ``make sequences``, cases in ``tests/sequences/``) runs ``pll_ctrl`` under cocotb on Icarus with its pins closed around a model of the analog loop (``muntin/seqloop.py``) at the tuning, pump currents, filter and tank load that the model bench measured at tt, ss and ff (``tests/cases/loop/``, copied by ``make loop-tables``). The loop model has a tri-state phase detector, an ideal pump clipped to the rails and the filter propagated exactly between edges. It runs nine sequences at each corner: the cold start at 23.6, fractional to integer and back, manual mode, self-test with its read-back, a channel change from 23.1 to 24.2 while locked, a refused channel while locked, a reference that stops for 25 µs while locked and returns, the same stop in KVCO, and a reset in the middle of KVCO. Each case passes only when the ``lock`` pin rises and the model's residual phase error stays within ±100 ps of its mean over the last 2 µs. The bench prints ``failures``, ``cases``, the cold start's lock time, the fall of ``lock`` after the last edge of a stopped reference and the output's distance from the channel 1 µs after it, each the worst of tt, ss and ff, and the rows sequences_bench, cold_start_lock, ref_loss and holdover read them, so ``signoff run`` runs it. A case that cannot run stops the bench with no figure printed. ``tests/test_sequences_bench.py`` shows that a reversed and a dead pump are counted as failures and that a crashing case module is an error. In the clean-clone CI run of commit 4ed1587 all 27 cases passed in 6.3 CPU minutes. ``lock`` rose 91.77 µs after the release of reset at every corner, and a restart at BANK locks 88.8 µs later. With the reference stopped while locked, the pump was switched off 40 to 51 ns and ``lock`` fell 0.182 to 0.192 µs after the last reference edge, the output stood 0.212, 0.163 and 0.233 % under the channel at tt, ss and ff, and the loop restarted at CLOSE with its held codes and locked again 11.15 µs after the return. The cases, their events at each corner and what the loop model leaves out are in the control logic reference, and ``make cold-start-plot`` draws ``doc/plots/cold_start.png`` from the cold start at tt.

.. image:: plots/cold_start.png
   :alt: cold start at tt

The runs show two faults that have no fix yet, both in the design review (DR-41, DR-42) and in ``signoff/pending``. ``lock`` asks only that the phase count moves by less than 2 in 512 cycles, so it rises on any frequency error under 0.39 %, as it did with a dead pump in manual mode (lock_flag_resolution). When CLOSE starts, the loop acquires phase from an arbitrary error and vctrl overshoots to 1.733, 1.541 and 1.776 V at tt, ss and ff (close_overshoot).

Integration model
-----------------

``rtl/model/muntin_pll_model.sv`` is a behavioural SystemVerilog model of the whole IP for system simulations, with the hard IP's pins and registers (the integration model's reference). It calibrates with the logic's arithmetic on the corner's tuning table, asserts ``lock`` at the phase-domain model's lock time for the channel and then gives ``clk_out_p`` and ``clk_out_n`` at exactly N times the reference. It clears ``lock`` 185 ns after the last edge of a stopped reference and restarts as the logic does when the reference returns. Its tables (``rtl/model/muntin_pll_model_tables.svh``) are generated by ``make model-tables`` from ``tests/cases/loop/``. ``make model-test`` runs it beside ``pll_ctrl`` in Icarus at each corner. In the clean-clone CI run of commit 4ed1587 every register read of each corner agreed with the logic (1120 a corner, counted in the bench's run of commit 34918e1), mode writes on a held commit's cycle among them, the lock time at 23.1, 23.6 and 24.2 lay within 0.04 % of the phase-domain model's, the clock was within 0.2 ppb of the channel, ``lock`` fell within one reference period of the logic's after a stopped reference, and the four planted faults in ``tests/faults/intmodel_*.patch`` (lock 10 % late, clock edges placed by rounded delays, no commit hold-off, ``lock`` kept through a lost reference) each failed the bench. It costs about 40 CPU seconds.

Crossings
---------

``make crossings`` runs each block's shortest bench (bias, vco, filter, pump_dc, pfd, div and the drawn cell's tspc) and the model and settle benches at four crossings of the operating ranges, outside CI: ss_cold (ss, 1.71 V, −40 °C, passives high), ff_hot_low (ff, 1.71 V, 125 °C, passives low), ss_passives_low (ss, 1.71 V, 125 °C, passives low) and ff_passives_high (ff, 1.89 V, −40 °C, passives high). It writes configurations in ``build/crossings/`` that include ``signoff/pll.toml`` and ``signoff/div23_tspc.toml`` and add the crossings as corners, and runs each bench at each crossing as its own ``signoff sim``, three at a time, with its log kept. ``muntin/crossings.py`` then prints every row of the locked limits whose figure the benches printed, with each miss marked, and the CPU of each run. ``CROSSINGS`` and ``BENCHES`` narrow it, for example ``make crossings CROSSINGS=ss_cold BENCHES=vco``. A whole run takes about 19 minutes and 57 CPU minutes on three cores. On commits cfc6efd and 43d5653 every row was met at every crossing but the jitter estimate at ff_hot_low, 3.22 ps, which came from the estimate and not from the oscillator: its charge kicks were spaced on the channel's period and left a quarter of the tank's cycle unsampled there. With the kicks spaced on the tank's own period (commit aa4a3c3) the crossings give 1.09, 1.37, 1.31 and 1.18 ps, and every row is met at every crossing. The pump's UP/DN matching misses its 2 % budget at three crossings and the oscillator's gain flatness its 5 % at ff_passives_high. The results and the bench fixes that the crossings needed are in the corner crossings record.

Drawn cell
----------

``div23_tspc``, the first 2/3 cell of the divider, is drawn by ``layout/div23_tspc.py`` with gdstk, and ``make layout`` writes it to ``build/gds/div23_tspc.gds`` before ``signoff run``. The GDS is never committed. The cell is 17.3 by 11.2 µm (194.9 µm² in signoff's extraction of the clean-clone ``.ci/run`` of commit 3f9c2ff). Its 34 devices stand in one pmos row over one nmos row, each at the schematic's width as a single finger, with series stacks on shared diffusion and no contact at their inner nodes. Where the same net drives a pmos and an nmos gate in one column, one poly line serves both, and where the two rows' outputs meet, one li strip joins them. The other connections run in a channel of seven first-metal tracks between the rows, each net reaching its track through li from its contacts or a poly pad on its gates. The power rails run along the top and bottom over the well and substrate taps, and every port is labelled on first metal. The rule values that the script uses are typed in beside their rule names.

The cell is judged alone in ``signoff/div23_tspc.toml`` (kind analog): zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS match by Magic and Netgen, and the ``tspc`` bench on the capacitance-extracted netlist at tt, ss and ff. The ``tspc`` bench clocks the cell through ``div_buf`` from the tank-like source of the div bench (two 120 Ω sides), loads its output with a ``div23_cmos`` cell and that cell's next stage, and takes the cell's ``mod_in`` from the second cell's ``mod_out``, whose own ``mod_in`` is held high so that a swallow is armed every other period. It raises the input frequency in each modulus by bisection on a 50 MHz grid from 2 GHz, judges each run by counting input periods in every output period of both cells, and prints ``fmax_ghz``, the lower of the two moduli's limits. ``signoff/pll.toml`` gives the cell its layout too, so the loop, model, settling, ten-cycle, div and vco benches simulate the extracted cell, while every other block stays schematic. The planted fault ``tspc_wire`` takes one li strip to the wrong diffusion and must fail LVS.

In the clean-clone ``.ci/run`` of commit 3f9c2ff the drawn cell has no DRC error in the kit's KLayout deck or in Magic's rules and matches its schematic, with 194.9 µm² and 34.0 fF of extracted wiring. The kit's KLayout deck holds no rule that an implant enclose a diffusion or a tap by 0.125 µm (nsd.5a, psd.5a), and Magic's rules in signoff do not report a miss of it, so ``tests/test_layout.py`` checks it on the drawn cell, and a copy of the cell with one rail's implant ending 0.095 µm past its tap must fail that test. Its wiring costs the cell 12.5 to 14 % of its speed against the schematic (tspc bench). With the extracted cell the whole divider reaches 3.10 GHz at ss, one grid step below the cell alone, 12.7 % over the 2.75 GHz budget.

.. image:: plots/div23_tspc_layout.png
   :alt: layout of div23_tspc

The picture is drawn by ``scripts/layout_png.py`` (``make layout-png``, with KLayout's Python module) from the GDS of the same commit, with implants and the nitride cut left out.

Plots
-----

.. image:: plots/tuning_curves.png
   :alt: tuning curves

.. image:: plots/phase_noise.png
   :alt: phase noise by source at tt

The plots in ``doc/plots/`` are generated by ``scripts/plots.py``. The tuning curves and the phase noise come from the vco runs at the three corners and the model run at tt of the clean-clone ``.ci/run`` of commit fb2790e (``scripts/plots.py --vco --noise``, as ``make plots`` runs it). The lock transient comes from ``make loop`` on a fresh clone of commit 442d990 and shows the transistor loop's phase error (every block schematic but the extracted first divider cell) about its static offset over the modulator's pattern, so that lock reads as zero, with the model's from the transistor state at the reference step. The cold start comes from the sequences bench (``make cold-start-plot``).

Targets outside CI
------------------

While designing, one bench runs at one corner with ``make sim-BENCH CORNER=ss`` (for example ``make sim-vco``). The filter, pump_dc and pfd benches carry no row, so ``signoff run`` leaves them out. ``make review-runs`` prints them at every corner, and their figures in the README come from that command on commit 159bb76. ``make charge CORNER=tt`` runs the pump's charge decks alone at the codes that the model bench uses at 23.6, and ``make startup CORNER=tt`` records the oscillator's start-up from the loop's preset. ``make loop-tables`` copies each corner's loop (the whole tuning table, the pump currents, the filter and the tank's load) from model bench runs into ``tests/cases/loop/``, for the sequences and the integration model. ``.ci/run`` ends by printing the CPU minutes of each bench and their sum, then each group of the CPU budget against it (``scripts/bench_cpu.py``).
