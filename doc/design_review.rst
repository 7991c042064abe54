Design review
=============

The plan was reviewed before design work by reading it against the requirements and working concrete cases through it. Each finding below was shown by a failing case, and the design carries its fix. A second reading of the plan added the cases R2-1 to R2-5.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - At the slow corner the filter RC products are 1.35 times typical while calibration holds fc. With fz = fc/5, fp2 = 5·fc and fp3 = 10·fc the margin falls to 50° to 54° at fc = 1.2 MHz, below the 55° limit.
     - critical
     - fz = fc/7, fp2 = 6·fc, fp3 = 12·fc, C3 = 0.2·C2 with the varactor's load counted in C3. The model includes the PFD's sampling delay.
     - ``filter`` bench (.ac at every corner, prints fz_khz, fp2_mhz, fp3_mhz). The ``model`` bench fits R1, C1, C2, R3 and C3 from an .ac of the filter with its loads and prints pm_deg, the smallest margin over the channels, with the PFD's sampling delay. The planted fault ``filter_c2`` must fail it.
   * - DR-2
     - Taps at 4/12 to 8/12 of vdd span 0.6 V, so at 80 MHz/V the five 10 µs counts span 15.5 and the slope error reaches 15.5 %.
     - major
     - Taps at 2/8 to 6/8 of vdd and about 100 MHz/V, a span of about 29 counts.
     - ``vco`` bench prints kvco_mhz_v and span_counts at every corner. The ``model`` bench prints bw_mhz over the channels from the five-level counts, and a known-answer test of ``muntin.channels`` uses a known tuning line.
   * - DR-3
     - The modulator term alone is 0.87 ps at typical and 1.53 ps at the fast corner, and folding by a 2 % pump mismatch adds 0.35 ps that the budget left out.
     - major
     - Each term is budgeted at each corner with fc at its bounds, and the noise sum includes folding from the measured pump mismatch.
     - The ``model`` bench prints jitter_ps with each source, the folded term taken from the pump's charge error in the modulator's own pattern.
   * - DR-4
     - About 350 transistors at 20 CPU minutes per simulated µs make a 3 µs loop run cost 60 to 80 minutes, so the loop row would time out.
     - major
     - Loop run of at most 2.5 µs with a 90 minute limit, lean 2/3 cells after the first, device bypass.
     - ``loop`` bench prints cpu_min_per_us, which the CPU record keeps over the runs. The ``settle`` bench (oscillator and divider as one phase-domain model, the other blocks in transistors) and the ten-cycle ``cycles`` bench run at every corner beside it.
   * - DR-5
     - A lock window that passes 127 to 129 edges never sees a steady offset under 1/128, so ``lock`` stays set while the loop slips a cycle every 2.3 µs.
     - major
     - A running phase count of reference minus fdiv edges, fdiv counted in Gray code in its own domain. A movement of 2 clears ``lock`` and restarts calibration.
     - Logic bench cases ``frequency_offset_after_lock`` and ``cycle_slip`` (cocotb on Icarus).
   * - DR-6
     - Channel 28.3 in manual mode gives p = 16, which wraps to 0 and divides by 16.
     - major
     - The register block refuses channels outside 23.1 to 24.2, p saturates at 0 and 15, and a manual-mode restart goes to CLOSE.
     - Saturation of p is in the modulator and its Icarus test. Logic bench cases ``channel_out_of_range``, ``manual_restart_to_close`` and ``manual_band_out_of_reach``.
   * - DR-7
     - With the design point at code 16 the gain can drop by only 16 % before a valid slow corner stops with ``err_pump``.
     - major
     - Design point at code 11, near the geometric middle of 16 and 47 units.
     - ``pump_dc`` prints the pump current at codes 0, 11 and 31, and the ``model`` bench prints the pump code at every channel.

Second reading of the plan
--------------------------

These cases were found by reading the plan against the requirements, without simulation. Each that held is kept here with what the design does about it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R2-1
     - The modulator's phase noise was integrated over one sideband only. Both sidebands give about 1.85 ps at the fast corner with fc = 1.2 MHz, and about 2.0 ps in all, against the 2 ps limit.
     - major
     - The model integrates both sidebands and is checked against a time-domain run of the modulator. Margin is regained by holding fc under about 1.1 MHz at the fast corner, or by trimming C2 and C3.
     - ``muntin.noise`` integrates the one-sided density of both sidebands, and a test checks it against a cycle-by-cycle run of the Python modulator. The ``model`` bench prints jitter_modulator_ps.
   * - R2-2
     - The agreement figure divides the rms difference over 1 µs by the step, so a transistor loop with half the modelled bandwidth reads about 16 % and passes the 20 % row.
     - major
     - The rms difference is divided by the rms of the transistor loop's own phase-error response over the same window, which reads about 40 % for that case.
     - ``muntin.lock.agreement`` with its tests. The ``loop`` bench prints step_err_pct.
   * - R2-3
     - The varactors load the control node with more than the whole of C3. The vco bench (schematic, signoff sim) measures 1.44 pF at the typical corner (1.08 pF slow, 2.08 pF fast) against 0.36 pF planned for all of C3.
     - major
     - The filter impedance was lowered 2.5 times (R1 = 6 kΩ, Icp = 253 µA at code 11, C1 = 185 pF, C2 = 4.4 pF). The MOS varactor that replaced the kit varactor (DR-19) loads vctrl with 2.16 pF at the typical corner. R3 was cut to 5.1 kΩ and C2 to 2.1 pF, which gives fp2 = 4.46 MHz and fp3 = 35.9 MHz at the typical corner and fp2 = 2.52 MHz at the slow corner (filter bench, schematic, make review-runs). Raising Icp and C2 together or lowering the tank swing is open.
     - ``filter`` bench, with the oscillator's varactors on vctrl, prints fz_khz, fp2_mhz and fp3_mhz at every corner.
   * - R2-4
     - In integer mode a fractional channel such as 23.9 is calibrated at 2.39 GHz while the divider uses 23, so the loop cannot lock and restarts for ever with no error flag.
     - major
     - Integer mode accepts only a channel whose fraction is zero and sets ``err_chan`` otherwise. The check is repeated on a change of mode, and calibration uses the divider's own N.
     - Logic bench case ``integer_mode_fraction``.
   * - R2-5
     - With separate integer and fraction registers, each checked on its own write, some legal channel changes (24.0 to 23.5) are refused in either write order, and others (23.9 to 24.1) lock 100 MHz away from the request.
     - major
     - The integer and fraction are staged and applied, checked as a whole, by one commit write.
     - Logic bench case ``channel_change_either_order``.

Review of the first loop
------------------------

The first transistor loop, its benches and its logs were read against the plan, and short runs of the closed-loop deck were timed. DR-14 to DR-18 come from a reading of the revised plan, and DR-19 from runs of the landed loop deck.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-8
     - The divider divides correctly only up to 2.375 GHz at the slow corner. The top channel needs 2.42 GHz, and the band search counts bands up to 2.56 GHz with the divider at 31.
     - critical
     - The first two 2/3 cells must meet 2.75 GHz at every corner before the first cell is drawn.
     - ``div`` bench, row divider_speed at every corner. The first static cell's latches now hold through small clocked feedback inverters and the TSPC guard node has a stronger pull-down, which gives 3.75, 3.25 and 3.75 GHz at tt, ss and ff (schematic). With the first cell drawn and extracted the divider passes 3.75, 2.75 and 3.75 GHz of that grid, and the cell alone divides by 2 and by 3 up to 4.0, 3.15 and 4.85 GHz (``div`` bench of ``signoff/pll.toml`` and ``tspc`` bench of ``signoff/div23_tspc.toml``, row cell_speed, extracted layout, clean-clone ``.ci/run`` of commit 37a8da5).
   * - DR-9
     - The ±2 ns edge test passed from the first cycle, because the modulator moves fdiv by up to ±0.85 ns and a 1 ns step puts only 1.4 mV on C1, so ``locked`` could fail only on a slip.
     - major
     - Lock is judged on the residual phase error with the modulator's quantisation phase removed: within ±50 ps of its final mean over the last 0.5 µs, no slip over the run, and the control-voltage test.
     - ``muntin.lock.judge`` with known-answer tests (a decaying error over a MASH sequence, a slip, a ringing error). The ``loop`` bench uses it.
   * - DR-10
     - The dummy branch cannot follow the pump in fractional mode, since each one-sided pulse of up to 0.85 ns moves vdum by about 120 mV.
     - major
     - The pump's charge is measured in the modulator's own pattern and vdum is held close to icp.
     - The ``loop`` bench prints vdum_mv, and the ``model`` bench prints pattern_vdum_mv and the charge error in the modulator's pattern. The op-amp's tails were raised to 200 µA with 2.9 pF on vdum. vdum still lags icp by about 90 to 140 mV, which is listed in ``signoff/pending``.
   * - DR-11
     - The charge of the PFD and pump against phase error is unmeasured over the modulator's span (95 fC of extra DN for fdiv 5 ps early in a bench).
     - major
     - The model's bench drives the PFD and pump with the modulator's phase sequence and a static sweep gives the early and late slopes.
     - ``muntin.charge`` and the ``model`` bench (static sweep of ±2 ns and 200 cycles of the modulator's pattern). The ``pfd`` bench now drives fdiv-wide pulses and did not reproduce the 95 fC case.
   * - DR-12
     - A separate agreement run at every corner would add 40 to 50 CPU minutes a corner, which CI cannot hold.
     - major
     - One loop bench at every corner serves lock_typical, lock_corners, power and model_agreement.
     - The ``loop`` bench runs at every corner and compares the model from the same preset. The model takes the oscillator's sink and drift after start from a run beside the loop on its own core (pump off, icp held at the preset), which adds CPU but not wall time.
   * - DR-13
     - The upper varactor slice saw about 2.2 V gate to well at the fast corner, and the PFD's reset pulse is 315 ps at the slow corner.
     - minor
     - Both are held to their budgets at every corner.
     - ``vco`` bench prints varactor_max_v, ``pfd`` bench prints the reset pulse.
   * - DR-14
     - At CI's load a 2.3 µs loop transient costs 67 minutes, so a retry of it or the model's full block benches cannot fit the bench's 90 minutes.
     - critical
     - The loop bench runs 2.0 to 2.3 µs, tries again only a failed operating point, never repeats a started transient, and is declared first.
     - ``muntin.loopdeck.solve`` with its tests. The ``loop`` bench prints cpu_min_per_us. In the clean-clone CI run of commit 497bfac the bench took 42, 39 and 58 minutes of wall time at tt, ss and ff.
   * - DR-15
     - Counting tank crossings between fdiv edges miscounts a correct loop where the fdiv delay, which moves with the modulus, straddles a crossing. Each miscount shifts the residual by 424 ps.
     - major
     - N_j = round(fdiv interval / T_osc).
     - A known-answer test of ``muntin.lock`` whose fdiv delay straddles a tank crossing.
   * - DR-16
     - Slopes of +8 % late and −8 % early met the old ±10 % budget but fold 2.8 to 3.2 ps of modulator noise into the band.
     - major
     - Early and late slopes within 2 % of each other and their mean within 3 % of Icp.
     - The ``model`` bench prints slope_mismatch_pct and slope_mean_err_pct at every corner.
   * - DR-17
     - A dummy held to vctrl leaves 34 to 44 mV against icp when a pulse ends, because vctrl sits behind R3 and C3.
     - major
     - vdum_mv is the peak of v(vdum) − v(icp).
     - ``muntin.lock.vdum_peak`` with tests of both signs. The ``loop`` bench prints vdum_mv.
   * - DR-18
     - A perfect model failed the agreement row, because the transistor residual settles at the static offset and the model's at zero.
     - major
     - Each residual has its own final mean subtracted before the comparison.
     - ``muntin.lock.agreement`` with a test in which a constant offset reads 0 %. The ``loop`` bench prints step_err_pct.
   * - DR-19
     - The kit varactor's charge expression log(cosh(V/0.125)) overflows once a Newton iterate on its internal node passes about 89 V, so the closed-loop deck stopped anywhere from 66 ns to 1.906 µs.
     - critical
     - The kit varactor was replaced by inversion-mode NMOS slices of ``nfet_01v8`` and native ``nfet_03v3_nvt``, whose BSIM4 models have no such expression. The filter's R3 and C2 were resized for the new 2.2 pF load on vctrl.
     - The ``loop`` bench runs to its end at every corner (schematic). The ``vco`` bench measures tuning, gain, swing, gate voltage and the control node's load at every corner.

Review of the corners
---------------------

A reading of the landed loop against its own runs found that its largest non-ideality came from the simulator and that several figures were taken away from the loop's real state. DR-29 to DR-32 came from an unrouted timing estimate of the control logic on the kit's slow library, in which every failing path was a carry chain of 16 to 30 bits in one cycle.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-20
     - Device bypass in the loop decks lost the MOS varactor slices' charge, which made a dc current that no device in them can conduct (the kit's models carry no gate current and no GIDL). The loop's 7.6 µA sink at tt, its 595 ps offset and much of the dummy node's −90 mV came from it.
     - critical
     - No deck sets device bypass. The sink, offset, dummy node, counts and start-up drift were measured again, and R3 and C2 derived again from the planned poles with the running tank's load counted (C2 4.1 pF drawn, R3 5.2 kΩ).
     - ``test_no_deck_sets_device_bypass`` in ``tests/test_loopdeck.py``. Row vctrl_leak (loop bench at every corner, 0.013, 0.026 and 0.027 µA, clean-clone CI run of commit 159bb76, schematic).
   * - DR-21
     - The printed static offset was the residual's final mean, which moves by about −340 to +250 ps with the point of the modulator's pattern where the sum of quantisation phase starts.
     - major
     - ``phase_offset_ps`` adds T_osc times the long-run mean of the accumulated phase, taken over 16,384 cycles of the Python sequence from the run's first edge.
     - ``test_static_offset_does_not_move_with_the_start_of_the_pattern`` and its neighbours in ``tests/test_lock.py``.
   * - DR-22
     - The reference-spur bench removed the oscillator, so vctrl carried C3 and 30 fF instead of the running tank's load, drove ref and fdiv in phase and left out the modulator.
     - major
     - The pump bench loads vctrl with the running tank's load, finds each mismatch sample's own lock (zero net charge a cycle over the busiest window) and drives fdiv in that window's pattern. The loop bench prints the 100 MHz tone of its own locked vctrl.
     - Rows ref_spur (pump bench, ss, ten samples, −89.2 to −91.1 dBc, clean-clone CI run of commit 159bb76, schematic) and ref_spur_loop (loop bench, −87.6, −90.0 and −93.3 dBc at tt, ss and ff, clean-clone CI run of commit 159bb76, schematic). ``tests/test_pumpbench.py`` and ``tests/test_lockpoint.py``.
   * - DR-23
     - The class-A op-amp could not carry the dummy branch's whole Icp in a one-sided pulse, so vdum − icp peaked at 112, 98 and 148 mV, and the UP and DN drains shared unequal, history-dependent charge.
     - major
     - Switched copies of the sources drive vdum, so the op-amp only trims it and its output carries 1.5 pF. The DN switches run in triode like the UP switch, so both drains follow icp alike. The PFD's outputs make before they break, and each flip-flop opens its own stacks while set, so reset meets the same load in every cycle.
     - Model bench pattern_vdum_mv, slope_mismatch_pct and slope_mean_err_pct at every corner (−10.7, 13.8 and 7.9 mV, slopes 0.60, −0.77 and −0.18 % apart, clean-clone CI run of commit 159bb76, schematic). The ``pump_dc`` bench's op-amp step. The pending row pump_dummy_node_range holds what is unmet near the ends of the control range.
   * - DR-24
     - From reset at 23.6 the co-simulated modulator met only the moduli 23 to 25 in a loop run.
     - major
     - The co-simulation wrappers load the modulator's registers with its state at the busiest window of the channel's sequence, as the charge decks pick it.
     - ``test_loaded_wrapper_follows_the_sequence_from_the_busiest_window`` in ``tests/test_mash.py``, which runs the wrapper in Icarus (``tests/rtl/mash_cosim_tb.sv``), and row loop_pattern (eight at every corner, clean-clone CI run of commit 159bb76, schematic moduli).
   * - DR-25
     - The agreement compared a mixed transient, because the model was fed the sink and drift of a second transistor run.
     - major
     - The start-up run left the bench (``make startup``). It shows the oscillator's own drift outside 0.1 MHz until 72, 322 and 82 ns at tt, ss and ff, so the agreement is judged on a 0.5 ns step of the reference at 0.35 µs, with the model started from the transistor state at the step.
     - ``test_half_the_pump_current_misses_the_agreement_on_a_half_nanosecond_step`` in ``tests/test_loopmodel.py``, and row model_agreement (4.31, 6.61 and 4.54 % at tt, ss and ff, clean-clone CI run of commit 159bb76, schematic).
   * - DR-26
     - The model loaded vctrl with the varactors at rest (2.16 pF at tt). The running tank's load was not measured.
     - major
     - The model bench measures it with the tank running at the channel's band and lock voltage (a small tone through R3, the current's quadrature part over whole tank periods), prints ``varactor_load_running_pf`` beside the rest value and feeds it to C3.
     - ``tests/test_varactorload.py``. Model bench at every corner (2.11, 2.47 and 2.25 pF at tt, ss and ff, clean-clone CI run of commit 159bb76, schematic).
   * - DR-27
     - The pump-noise duty and the folded-noise pattern were centred at the pump's zero-phase point, not at the loop's offset.
     - minor
     - Both are centred at the loop's own offset, where the pump's mean charge over the channel's quantisation pattern is zero (``muntin.lockpoint``).
     - The model bench prints ``model_offset_ps`` (4.0, −9.8 and −6.2 ps at tt, ss and ff, clean-clone CI run of commit 159bb76, schematic).
   * - DR-28
     - The phase margin used the model bench's filter fit, which disagreed with the filter bench at ss.
     - minor
     - One filter deck serves the filter and model benches.
     - Row phase_margin (model bench), the filter bench at every corner.
   * - DR-29
     - The modulator added its three 24-bit accumulators and formed the cancellation sum in one fdiv cycle, about 16.6 ns against the 8.26 ns period at N = 20 and 2.42 GHz. The routed block missed setup on fdiv by 7.03 ns at the slow corner.
     - critical
     - One 24-bit addition a cycle, and the cancellation sum, integer add and saturation in a fourth, with ``enable`` and ``n_int`` delayed beside the stages. p repeats the single-cycle sequence three cycles later. ``muntin.mash`` and the co-simulation wrappers hold the same registers and fill.
     - ``tests/rtl/mash111_equivalence_tb.sv`` in ``make rtl-test`` (152,575 cycles against the single-cycle modulator three cycles earlier, no mismatch) and ``tests/test_mash.py``. The loop bench at tt with the pipelined modulator (``signoff sim`` of commit 1c52239, schematic but for the extracted first divider cell) gave the same figures as the clean-clone CI run of commit 2cde816: locked, offset −9.8 ps, step jump −492.6 ps, settled offset −2.5 ps, agreement 3.35 %. Row flow_setup (fdiv +0.272 ns at slow, flow bench of commit 5fa2e2c).
   * - DR-30
     - The calibration's arithmetic held 16- to 30-bit carry chains in single reference cycles: the division step, the target N·400/31 with a one-cycle multiply by 400, the gain product and the window subtract.
     - critical
     - Serial steps, each registered: 400·N and 5·G·N by shift and add on one 30-bit adder, N·400/31 by one 6-bit subtraction a cycle, the pump code's division by one 20-bit subtraction a cycle with the remainder shifting, the window's end latched and subtracted in the next cycle, four slope terms summed during the last level's window. The code is ready 11 cycles after the last window, and ``muntin.calibration`` is unchanged.
     - ``tests/test_cal_fsm.py`` (400 random calibrations of ``cal_fsm`` in Icarus against ``muntin.calibration`` fed the RTL's counts). Rows logic_bench and flow_setup (ref_clk +0.744 ns at slow, flow bench of commit 5fa2e2c).
   * - DR-31
     - The lock detector subtracted its counts and the anchor and compared in one cycle. The band search's fifth step decoded, selected, added 17 bits and compared in one cycle.
     - major
     - The phase count is registered before the move and the anchor. The own and next counts are registered, then their sum and comparisons, before the decision.
     - Row logic_bench (lock 512 to 515 cycles into LOCK, the slip cases, the search's edge cases). Row flow_setup.
   * - DR-32
     - The channel word entered the running modulator unsynchronised. In manual mode a commit restarts from LOCK to CLOSE with the loop closed, so a change from 23.9 to 24.1 could load a mixed integer such as 11111 (31 for a cycle) or go metastable.
     - major
     - A commit flips a toggle that crosses to fdiv through two flip-flops, and an fdiv copy of the word is loaded on its change, so the whole word changes on one fdiv edge. A commit within 16 reference cycles of the last is held until they have passed.
     - Logic bench case ``manual_channel_change_locked``, which fails on the logic before the change. The word's crossing keeps 5.88 ns of its 8.26 ns bound (flow bench of commit 5fa2e2c).
   * - DR-33
     - A clean clone failed CI on 8 cores. The loop bench ran two simulations side by side, so the machine carried more simulations than cores, and the loop, model, ten-cycle and settling benches ran past their limits.
     - critical
     - Every bench runs one ngspice at a time, and the start-up run left CI. The loop, settling and ten-cycle benches calibrate on count runs without the divider, and the loop and settling runs are 1.9 µs, with the reference stepping 0.5 ns back against the preset's lead so that the control voltage's test is met sooner. A 12 ps time-step limit cost more than 8 ps and moved the loop's figures, so it was not kept. Every limit is at least 2.5 times its wall time in a clean-clone run.
     - ``.ci/run`` prints each bench's CPU and their sum (the clean-clone run of commit 159bb76 took 68.8 minutes and about 330 CPU minutes, so CI's time and the loop bench's CPU stand in the pending list).

Review of the loop's state
--------------------------

The loop with the first divider cell drawn was read against its runs once more, with synthetic records for the lock measure and hand calculations of the loop at each corner. DR-39 added the row varactor_gate. The figures below are schematic but for the extracted first divider cell.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-34
     - The lock measure passed a loop that did nothing. Records of an open loop with the bench's 1.1 ns lead, its 0.5 ns reference step and a free-running error up to 0.45 MHz read locked = 1, because no condition asked that the applied errors were removed.
     - critical
     - ``locked`` also asks that the static offset over the pattern lies within ±100 ps and that the residual jumps by at least 0.8 of the reference step at the first edge that the step moved, measured against the trend of the six edges before it. The loop and settling benches share the definition and print ``settled``, ``step_jump_ps`` and ``phase_offset_ps``.
     - ``tests/test_lock.py``: a dead pump and ±0.3 MHz open loops read settled = 1 and locked = 0, a run without its step or with a step of the wrong sign reads 0, the offset limit is tried at ±90 and ±110 ps, and the loop run recorded at tt (``tests/cases/lock/loop_tt.txt``) reads 1. Rows lock_typical, lock_corners and lock_settle.
   * - DR-35
     - The band and code that the benches use were not shown to be the logic's at ss and ff. One settling correction from band 8 at mid-level was added to every count, and no bench printed how near a count or the code's rounding lay to its bound.
     - major
     - The loop, settling and ten-cycle benches print the margin of every decision of the calibration (``muntin/calmargin.py``) and flag each under one count plus the settling's uncertainty. Each level of the chosen band has its own 100 ns run, with the tail of a 320 ns mid-level run added. ``make cal-check`` compares every count with a 300 ns run.
     - ``tests/test_calmargin.py``. ``make cal-check`` at ss and ff (no band or code changed, at most 0.20 count off a 300 ns run). The flagged decisions and the slow settling at ss stand in the pending list (calibration_margins, tuning_settling).
   * - DR-36
     - The loop bench's model loaded vctrl with the varactors at rest, where the model bench used the running tank.
     - minor
     - The loop bench's model takes the running tank's load at its own band and lock voltage (2.22, 2.48 and 2.41 pF at tt, ss and ff, clean-clone CI run of commit 2cde816).
     - Row model_agreement (3.35, 1.84 and 2.20 % at tt, ss and ff, clean-clone CI run of commit 2cde816).
   * - DR-37
     - The loop's static offset read +45.3 ps at ss against the model bench's −9.8 ps, and its residual still moved by about 30 ps/µs at the end of the run.
     - major
     - The final window still sits on the filter zero's slow tail. At ss the pump keeps charging C1 at 1.24 µA, which needs 59.5 ps of phase error. The loop bench takes the pump's mean net current over its last 0.5 µs, removes its share from the offset and prints ``settled_offset_ps``. The rest at ff comes from the model bench's charge sweep at its own code and lock voltage.
     - Loop bench ``settled_offset_ps`` against the model bench's ``model_offset_ps``: 6.4, 3.3 and 15.5 ps apart at tt, ss and ff (clean-clone CI run of commit 2cde816).
   * - DR-38
     - The div bench tried only 2.75, 3.25 and 3.75 GHz and could not show the divider's real margin.
     - minor
     - The div bench bisects its highest input frequency on a 50 MHz grid, with short runs of the counter's wrap for the search and a run through every modulus at the edge.
     - Row divider_speed, 3.95, 3.10 and 4.85 GHz at tt, ss and ff (clean-clone CI run of commit 2cde816), and ``tests/test_divbench.py``.
   * - DR-39
     - The thin-oxide varactor slices see 1.90 V at ff, and no row held it.
     - minor
     - Row varactor_gate. The start-up record reports the peak of the first 100 ns.
     - Row varactor_gate, 1.766, 1.621 and 1.897 V at tt, ss and ff (clean-clone CI run of commit 2cde816). ``make startup`` at tt (1.709 V against ground in the first 100 ns).
   * - DR-40
     - CI did not fit a 2-core machine. Its benches took 314 CPU minutes in the clean-clone run of commit 37a8da5, with the flow still to come.
     - major
     - The settling run takes a 50 ps time-step limit, and the div bench bisects with short runs. The loop bench keeps its run length, windows and time step.
     - ``.ci/run`` prints each bench's CPU and their sum. The clean-clone run of commit 2cde816 took 198.0 CPU minutes of benches, the flow and faults included, and 58.3 minutes of wall time (a second run, of commit 516cc69, 203.3 CPU minutes and 59.8 minutes), on a machine about 1.8 times as fast as that of commit 37a8da5, where the same benches would take about 360. Both aims stand in the pending list (ci_wall_time, loop_bench_cpu) with their attempts.

Findings of the sequences bench
-------------------------------

These cases came from runs of the sequences bench (the control logic in Icarus around the loop model of each corner), not from a reading of the plan. Neither has a fix yet, and both stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - DR-41
     - ``lock`` only asks that the phase count moves by less than 2 in 512 reference cycles, so any frequency error under 0.39 % passes. In manual mode with a dead pump at tt, ``lock`` rose while the loop model's residual stood 2134 ps off its mean, 0.21 % off frequency, and fell again when the count had drifted by 2.
     - major
     - None yet. A second window of 4096 cycles would resolve 0.05 % and add 41 µs to the lock time, which the 150 µs limit leaves room for (95.8 µs at worst, model). A detector on the phase detector's pulse widths would need a pin from the analog side.
     - ``tests/test_sequences_bench.py`` (the dead pump reads as failed because the bench also judges the model's residual). Pending row lock_flag_resolution.
   * - DR-42
     - When CLOSE starts, the phase detector holds the UP-heavy state of the held divider's slow fdiv, and the divider leaves 31 only some fdiv edges after ``pump_en`` rises, so the loop acquires phase from an arbitrary error. vctrl peaks at 1.733, 1.541 and 1.776 V at tt, ss and ff, beyond the control range of 0.45 to vdd − 0.45 V in which the vco bench holds the varactor gates.
     - major
     - None yet. Holding the phase detector in reset until the divider runs at the channel, or restarting the divider on a reference edge, would start the loop near zero phase error. Both need a control pin on the analog side. The loop settles within CLOSE at every corner, so lock time is not affected.
     - Sequences bench, cold start (``make sequences`` at commit e575ce3, loop model). Pending row close_overshoot.

Review of the finished specification
------------------------------------

The finished tree (the flow, the sequences bench, the integration model, the corner crossings and the datasheet) was read again with short runs of its own: the sequences bench on broken cases, a register-bus bench in Icarus, the vco bench with wire load on the tank, the transistor loop at the crossings and a clean-clone CI held to two cores. DR-49 to DR-52 came from a reading of the plan for the work beyond the specification (reference loss, channel hop, spread spectrum and the fdiv period). Rows that later work builds say so, and their rows stand in the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - DR-43
     - ``lock`` stayed high while the reference was stopped, because the lock detector and the sequencer ran on ``ref_clk`` alone. In the sequences case ``reference_stop`` the reference stopped at 91.90 µs and ``lock`` fell at 111.95 µs, after its return, while the detector's held DN drove the output 2.8 to 3.6 % under the channel.
     - critical
     - ``ref_watchdog`` watches a Gray count of reference edges on fdiv. The 16th stand-still of the synchronised count raises ``ref_lost``, which clears the ``lock`` pin through an fdiv-domain flop. A returning reference restarts at CLOSE with the held codes from CLOSE or LOCK, and at BANK from BANK or KVCO.
     - Row ref_loss, 0.192 µs at worst (sequences bench, loop model, commit e147262). Logic-bench cases ``reference_stop_in_lock``, ``reference_stop_in_kvco``, ``reference_stop_paused_or_held`` and ``reference_stop_in_error``. The integration model's checks ``reference_loss`` and ``stop_in_kvco``.
   * - DR-44
     - The sequences bench printed its failures and exited 0, and no row read it, so a sequencer that never locked passed CI.
     - major
     - Rows sequences_bench, cold_start_lock, ref_loss and holdover read the bench, so ``signoff run`` runs it and ``make test`` no longer does. A case that cannot run is an error of the bench with no figure printed.
     - ``tests/test_sequences_bench.py`` (the reversed and dead pump count 2 failures, a crashing or missing case module ends the bench with no figure) and ``tests/test_seqfigures.py``.
   * - DR-45
     - A mode write in the cycle in which a held commit was applied left a fractional channel in integer mode, and a legal mode write in that cycle cleared the ``err_chan`` of a refused held commit.
     - major
     - The held commit is judged first against the mode in force and the mode write against the channel that the commit leaves. A refusal wins over a clear of ``err_chan``.
     - Logic-bench cases ``mode_write_on_held_commit`` (both orders) and ``refused_held_commit_keeps_err_chan``, both failing on the old register block. The integration model's checks ``held_commit_mode_refused``, ``held_commit_mode_taken``, ``held_commit_refusal_wins`` and ``held_refusal_kept``.
   * - DR-46
     - fdiv was timed at 8.26 ns, but the calibrated band reaches 2.4465 GHz at ss (8.175 ns over 20) and manual mode can run the top band at 2.655 GHz at ff (7.53 ns).
     - major
     - fdiv is constrained at 7.4 ns (2.70 GHz over 20). The modulator sums the cancellation terms that are known a cycle ahead in its third stage, so the last stage adds only the newest carry, with the same sequence and latency. The flow prints the period that its corner sessions timed.
     - Rows flow_fdiv_period, flow_setup and flow_hold (flow bench on the merged logic, commit 8001c5e: 7.400 ns, setup +0.516 ns, hold +0.114 ns).
   * - DR-47
     - The tank nodes carried no wire load. With 100 fF on each, fmax at ss fell to 2.448 GHz, 1.15 % over 2.42 GHz.
     - major
     - Built with the drawn oscillator: the tank's wiring is estimated, then extracted, and the bands are re-centred for 3 % at both ends.
     - Rows range_low_margin (met, 2.194 GHz at ff) and range_high_margin (pending, 2.471 GHz at ss without wire load).
   * - DR-48
     - CI passed in 115.2 of its 120 minutes held to two cores (193.2 CPU minutes of benches), with the flow running its last 21.7 minutes alone.
     - critical
     - Built by the CI change that follows: the longest benches first, cheaper calibrations and fault reruns, a faster route.
     - Pending rows ci_wall_time and loop_bench_cpu.
   * - DR-49
     - A toggle of every reference edge sampled on fdiv aliases in lock, because the fdiv edges sit within about 0.8 ns of the reference edges. Over 1 ms it would have raised the flag 338 to 43,883 times.
     - critical
     - A 3-bit Gray count of reference edges, which in lock advances by 0, 1 or 2 at each fdiv edge and never stands still twice in a row.
     - The logic bench's holdover testbench (case ``reference_watchdog``): 0.1 ms at 23.5, 23.6 and 24 + 2⁻¹⁰ with the fdiv edges placed by the RTL's own moduli, offsets −1 to +1 ns in 0.25 ns steps, 24,772 single stand-stills in 269,976 edges and no alarm. A toggle planted in a copy raises the flag 41, 32 and 11 times (``tests/test_holdover.py``). The sweep with spread spectrum comes with that mode.
   * - DR-50
     - When the reference stops, the detector's DN output is set by the next fdiv edge and never reset, so a pump cut only after 16 cycles would leave a burst of up to 0.6 % of frequency.
     - major
     - The pump is gated off at the second stand-still of the count, the fifth fdiv edge after the last reference edge.
     - Row holdover, −0.233 % at ff against 0.25 (sequences bench, loop model, commit e147262). The holdover testbench holds DN for at most 40.7 ns.
   * - DR-51
     - The planned hop window (vdd·2/8 to 4/8) lies below mid-level, so few hops qualify and a hop can settle under the 0.45 V floor.
     - major
     - Built with the channel hop: the window is c2 to c4, its lower bound raised by the spread's depth.
     - Pending row hop_lock.
   * - DR-52
     - A 0.5 % down-spread at 23.1 reaches 22.98, under the range, and modulus 19.
     - minor
     - Built with spread spectrum: the register block refuses a spread whose lowest frequency falls under 23.1.
     - Pending rows ssc_depth, ssc_rate, ssc_reduction and ssc_lock.
   * - DR-53
     - The model misses its agreement with the transistor loop at the crossing ss_cold (20.44 % against 20) and reads 10.36 % at ff_hot_low.
     - major
     - Built with the re-centred oscillator, after which the crossings are run again with the loop bench.
     - ``make crossings`` with the loop bench, recorded in the corner crossings reference.
   * - DR-54
     - With the reference stopped, the transistor loop falls beyond the holdover row within 1 µs: the pump's mirror gate keeps its charge after ``pump_en`` falls, so the held DN leg goes on sinking.
     - major
     - Open.
     - Pending row holdover_transistors.
