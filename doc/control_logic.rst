Control logic
=============

``pll_ctrl`` runs the start-up sequence, calibrates the oscillator band and the pump code, watches lock and drives the divider through the MASH 1-1-1 modulator. It runs on ``ref_clk`` (100 MHz), except the fdiv counter, the modulator and the reference watchdog, which run on ``fdiv``. Both domains are reset asynchronously by ``rst_n`` and leave reset on two edges of their own clock, so a register write must wait two reference cycles after ``rst_n`` rises.

Pins
----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``ref_clk``, ``fdiv``, ``rst_n``
     - in
     - reference, divider output, active-low reset
   * - ``reg_write``, ``reg_address[4:0]``, ``reg_write_data[31:0]``
     - in
     - register write, taken on the rising edge of ``ref_clk``
   * - ``reg_read_data[31:0]``
     - out
     - read-back of the register addressed at the previous rising edge of ``ref_clk``, from a flip-flop
   * - ``b[3:0]``, ``c[4:0]``
     - out
     - bank code (a higher code is slower) and pump code of pll_analog
   * - ``sel[4:0]``, ``ladder_force``, ``ladder_en``
     - out
     - one-hot ladder tap, the ladder's ``force`` pin and its enable
   * - ``pump_en``, ``en``
     - out
     - pump reference enable, also held low by the reference watchdog, and bias and oscillator enable
   * - ``p[3:0]``
     - out
     - divider code, N = 16 + p, changed just after the fdiv edge
   * - ``lock``, ``err_bank``, ``err_pump``, ``err_chan``
     - out
     - status flags, also in the status register, and ``lock`` is also cleared by the reference watchdog

Sequence
--------

The state lengths are set in ``rtl/pll_pkg.sv``. From reset the sequence runs BIAS (200 cycles with the oscillator on), FORCE (100 cycles with the ladder at mid-level and the divider held at 31), BANK, KVCO, CLOSE (600 cycles with the ladder released and the pump and modulator on) and LOCK. ``lock`` is asserted after 512 cycles in which the phase count (reference edges less fdiv edges, both counters free-running) stays within one count of its value at the start of LOCK. A movement of two clears ``lock`` on the next cycle and restarts at BANK five cycles after the movement, so that a returning reference, whose missing edges also move the count, restarts first (see Reference watchdog). The reset synchronisers, the band search's decision cycles and the arithmetic after the last level put lock 9176 or 9177 reference cycles after the release of reset (logic bench), 14 or 15 more than the sum of the table.

BANK runs five steps of 50 settle and 400 count cycles at mid-level. Steps one to four are a successive approximation over the bank. A trial band is kept when its count lies above N·400/31. The counter's value is latched at the end of each window and the start value subtracted in the next cycle, and the decision follows in the cycle after. Both cycles belong to the next settle, so the next trial band settles for 48 cycles before its window. The fifth step measures the slower neighbour of the result and takes it when its count is closer to the target. Band 0 is never a trial, so when every trial counts low the fifth step measures band 0 and compares it with band 1. The own and neighbour counts are registered, then their sum and the comparisons, and the choice is made in a third cycle before the levels. If the chosen count lies more than the zone half-width from the target, the sequence stops with ``err_bank``.

KVCO counts 1000 cycles at each of the five ladder levels after 100 settle cycles. The pump code is round(G·N/s) − 16 with s = (−2c1 − c2 + c4 + 2c5)/10, formed exactly from G in 11 and N in 24 fraction bits, with halves rounded up. A slope that is not positive or a code outside 0 to 31 stops the sequence with ``err_pump``. In ERROR the ladder forces mid-level and the pump is off. ``muntin.calibration`` is a bit-exact copy of this arithmetic.

The arithmetic is serial, with one narrow step a cycle, each registered. It shares one 30-bit adder for its two products.

.. list-table::
   :header-rows: 1

   * - step
     - cycles
     - when
   * - 400·N by shift and add
     - 9
     - from the calibration's start
   * - whole part of 400·N divided by 31, one 6-bit subtraction a cycle
     - 14
     - after 400·N
   * - target's floor, flags and zone bounds
     - 1
     - after the division
   * - 5·G·N by shift and add
     - 19
     - after the zone bounds, done 43 cycles after the start
   * - slope terms −2c1 − c2 + c4
     - 2
     - first two cycles of the last level's window
   * - last level's count, then its term 2c5
     - 2
     - after the last window
   * - offset and first remainder
     - 1
     - after the slope
   * - division by the slope sum, one 20-bit subtraction a cycle
     - 7
     - after the offset
   * - range check of the code
     - 1
     - last

G and the zone are read 24 cycles after the calibration's start, so a later write takes effect at the next calibration. The code is ready 11 cycles after the last window, and KVCO lasts 5508 cycles.

Modes
-----

.. list-table::
   :header-rows: 1

   * - code
     - mode
     - behaviour
   * - 0
     - off
     - every enable and code low; p keeps its last value, because fdiv stops
   * - 1
     - fractional (reset)
     - the whole sequence, the modulator dithers N
   * - 2
     - integer
     - the whole sequence with the modulator bypassed, so p = N − 16
   * - 3
     - manual
     - bank and pump codes from the manual register, no calibration; a restart goes to CLOSE
   * - 4
     - self-test
     - calibration, then the codes and counts stay readable and the ladder holds the hold level

A change of mode restarts the sequence at BIAS. A channel commit restarts it at BANK, or at CLOSE in manual mode. A reference that stops and returns restarts it as the section Reference watchdog gives.

Channel word in the fdiv domain
-------------------------------

The modulator runs on fdiv and takes its integer and fraction from a copy of the channel word in its own domain. An accepted commit changes the word on ``ref_clk`` and flips a toggle one cycle later. The toggle passes two flip-flops on fdiv, and the copy is loaded on the fdiv edge after the synchronised toggle changes, three or four fdiv edges after the toggle as the first flip-flop resolves. The whole word therefore changes on one fdiv edge, also in manual mode, where the loop stays closed through the restart. A change from 23.9 to 24.1 then goes straight from one channel's moduli to the other's, and never through a mixed integer such as 11111.

A commit within 16 reference cycles of the last accepted one is held and applied when they have passed, so the word is never changing when the copy takes it. A held commit takes the staged word as it stands when it is applied, and its range check and ``err_chan`` follow then. This holds while fdiv runs above 27 MHz, and the closed loop keeps it above 70 MHz. Two commits while fdiv stands still (mode off) would cancel in the toggle, so while the loop is open the copy is loaded on every fdiv edge. It feeds nothing then, because the modulator is held and its integer input is 31.

Reference watchdog
------------------

The lock detector and the sequencer run on ``ref_clk``, so without reference edges they can neither clear ``lock`` nor stop the pump, and the tri-state detector's DN output, set by the next fdiv edge and never reset, would pump vctrl to the rail. The watchdog (``rtl/ref_watchdog.sv``) therefore watches the reference from the fdiv domain. A 3-bit Gray count of reference edges passes two flip-flops on fdiv, and the synchronised value is compared with its value at the previous fdiv edge. In lock the modulator places the fdiv edges within about ±0.8 ns of the reference edges, so the count advances by 0, 1 or 2 at each fdiv edge but never stands still at two edges in a row. A single toggle of every reference edge would not do, because two reference edges between samples look the same as none and a toggle sampled beside its own change stands still for long runs.

At the second stand-still in a row the watchdog lowers its pump gate, and ``pump_en`` falls, which turns off the pump's reference current; the held DN leg's current then decays, and vctrl goes on falling meanwhile. At the sixteenth it sets ``ref_lost``, which clears ``lock`` at once. Both pins are the sequencer's or the lock detector's level ANDed with a flip-flop of the fdiv domain, so both fall while ``ref_clk`` has no edges, and neither gate adds a glitch. The pump gate rises again as soon as the count moves.

Every fall of the pump gate flips a loss toggle in the fdiv domain. The toggle's level waits, however short the loss was, until the reference returns and the two flip-flops on ``ref_clk`` take it. The reference domain then sends the sequencer one pulse and returns an acknowledgement, which changes together with the sequencer's state. ``ref_lost`` is cleared only after the acknowledgement has crossed back and the count moves again, so ``lock`` cannot rise in the cycles before the sequencer has left LOCK. A stopped fdiv needs no watchdog, because the phase count on ``ref_clk`` then moves and clears ``lock``. The status register's lock bit is the lock detector's own. It falls when the sequence restarts, on the fourth returned reference edge, and reads high in the reads taken before that.

.. list-table::
   :header-rows: 1

   * - state when the reference stops
     - while stopped
     - when the reference returns
   * - OFF
     - nothing runs
     - nothing
   * - BIAS, FORCE
     - the timer pauses
     - the state goes on from where it paused
   * - BANK, KVCO
     - the timer pauses and the count window is corrupted
     - restart at BANK (calibration again)
   * - CLOSE, LOCK
     - pump off, ``lock`` low, vctrl held on C1
     - restart at CLOSE with the held band and pump code, then 512 cycles of lock detection
   * - HOLD (self-test), ERROR
     - nothing changes
     - the state, its codes and its flags stay

Manual mode follows the same rows, so CLOSE and LOCK restart at CLOSE with the register codes. A channel commit or a mode write in the cycle of the return takes precedence, and a return takes precedence over the lock detector's slip. A gap of two or more missing edges lowers the pump gate and counts as a loss, even when it is too short to set ``ref_lost`` (holdover testbench at 23.6 with two, three and four missing edges at each offset: every return restarted at CLOSE, five to seven reference edges after the return). The watchdog does not see a single missing edge. It moves the phase count by one, and where the sampled count already sat one from its anchor the lock detector takes it as a slip, which restarts at BANK outside manual mode (four of the nine offsets in the same testbench).

The pins follow the fdiv and reference edges as below (holdover testbench, fdiv edges within ±1.8 ns of the reference edges). The first flip-flop of each synchroniser is taken to resolve on the edge that samples it. In silicon it can resolve one edge later.

.. list-table::
   :header-rows: 1

   * - event
     - edge
     - delay in the testbench
   * - ``pump_en`` falls
     - fifth fdiv edge after the last reference edge
     - 39.8 to 50.7 ns after the last reference edge, with DN held 29.4 to 40.7 ns
   * - ``ref_lost`` rises, ``lock`` falls
     - nineteenth fdiv edge after the last reference edge
     - 179.8 to 190.2 ns
   * - ``pump_en`` rises again
     - third fdiv edge after the first returned reference edge
     - 19.6 to 30.2 ns
   * - state leaves LOCK for CLOSE
     - fourth returned reference edge
     - 30 ns
   * - ``ref_lost`` clears
     - after the acknowledgement, about three fdiv edges after the state changes
     - 49.6 to 60.1 ns
   * - ``lock`` rises
     - 600 cycles of CLOSE and 512 of LOCK after the restart
     - 1113 reference cycles after CLOSE is entered

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - name
     - bits
     - reset
   * - 0
     - mode
     - [2:0] mode code; integer mode is refused with ``err_chan`` while the channel has a fraction
     - 1
   * - 1
     - integer (staged)
     - [4:0]
     - 24
   * - 2
     - fraction (staged)
     - [23:0], in units of 2^-24
     - 0
   * - 3
     - commit
     - any write applies both staged fields at once; a channel outside 23.1 to 24.2, or with a fraction in integer mode, is refused with ``err_chan`` and the old channel kept; a commit within 16 cycles of the last accepted one is held until they have passed (see the rule for a mode write below)
     -
   * - 4
     - manual
     - [3:0] bank, [12:8] pump code
     - 8, 11
   * - 5
     - gain G
     - [15:0], 11 fraction bits
     - 17408 (8.5)
   * - 6
     - zone
     - [7:0] half-width in counts
     - 3
   * - 7
     - hold level
     - [2:0] ladder level held in self-test
     - 2
   * - 8
     - status (read)
     - [0] lock, [1] err_bank, [2] err_pump, [3] err_chan, [11:8] state
     -
   * - 9
     - channel (read)
     - [28:0] channel in use, integer above the fraction
     - 24.0
   * - 10
     - result (read)
     - [3:0] band, [12:8] pump code
     -
   * - 16 to 20
     - bank steps (read)
     - [19:16] band measured, [15:0] count
     -
   * - 24 to 28
     - level counts (read)
     - [15:0] count at ladder level 0 to 4
     -

A held commit can be applied in the same cycle as a mode write. The commit was written first, so it is judged against the mode in force, and the mode write is judged against the channel that the commit leaves. Integer mode therefore never runs a fractional channel: committing 24.0, staging and committing 23.5 (held) and writing integer mode 16 cycles after the first commit leaves fractional mode, channel 23.5 and ``err_chan`` set, while committing 23.5, then 24.0 held, with the same write gives integer mode at 24.0. A refusal in a cycle wins over a clear of ``err_chan`` by an accepted write in the same cycle, and a refusal made while a commit is held is not cleared when that commit is applied. An accepted write in a later cycle clears ``err_chan`` as before.

A read takes one cycle. ``reg_read_data`` shows the register that was addressed at the previous rising edge of ``ref_clk``, so that the bus sees a flip-flop. The reset values of G and the zone come from the loop model. The state codes are 0 off, 1 BIAS, 2 FORCE, 3 BANK, 4 KVCO, 5 CLOSE, 6 LOCK, 7 hold (self-test) and 8 ERROR.

Modulator
---------

The MASH 1-1-1 modulator (``rtl/mash111.sv``) gives the divider code p = N − 16 for every fdiv cycle. Three 24-bit accumulators run in cascade: the first adds the fraction word and each of the others adds the residue of the one before. The carries are combined as c1 + (c2 − c2') + (c3 − 2c3' + c3''), where a prime marks the carry of the cycle before, which gives −3 to +4 about the integer. The sum is added to ``n_int`` and saturated to p = 0 to 15. The first accumulator starts at 1, because from 0 a fraction with few set bits (0.5 for instance) repeats a short cycle and gives strong spurs.

The modulator is pipelined so that each fdiv cycle holds at most one 24-bit addition. ``enable`` and ``n_int`` are delayed with the stages, and the carries wait in delay registers until all three of one cycle reach the cancellation network. Every term of the cancellation sum except the newest c3 is known a cycle before it is needed, so the third stage sums those terms with 3 added (``early``, 0 to 6) and the last stage adds only c3 and ``n_int_ddd`` before the saturation. p is therefore exactly the code that the single-cycle form would have given three fdiv cycles earlier, for any sequence of ``enable``, ``n_int`` and ``frac``. The delay of about 30 ns postpones the start of the dither and every change of channel or enable by three fdiv cycles.

.. list-table::
   :header-rows: 1

   * - stage
     - runs on
     - work
     - registers
   * - 1
     - ``enable``
     - acc1 + frac
     - ``acc1``, ``carry1``
   * - 2
     - ``enable_d``
     - acc2 + acc1
     - ``acc2``, ``carry2``, ``carry1_d``
   * - 3
     - ``enable_dd``
     - acc3 + acc2, and c1 + c2 − c2' − 2c3' + c3'' + 3 for the cycle whose c3 it forms
     - ``acc3``, ``carry3``, ``carry2_d``, ``carry3_d``, ``early``
   * - 4
     - every cycle
     - ``n_int_ddd`` + ``early`` + ``carry3``, saturation
     - ``p``

A stage whose enable is low clears its accumulator (the first to 1) and its carries, and the third stage then sets ``early`` to 3, so a restart repeats the single-cycle form's. With ``enable`` low the code is ``n_int`` − 16 three cycles later, and the held divider (``enable`` low, ``n_int`` 31) gives p = 15. Reset clears the enables, sets ``early`` to 3 and the integer's delay registers to 16 + RESET_P, so p holds RESET_P (8 in ``pll_ctrl``) through the reset interval and the three cycles of fill.

Synthesised with the flow's recipe and timed by OpenSTA at 7.4 ns with ideal clocks and no wires (``make sta-estimate`` at commit 9285f8b), the modulator's worst path at the slow library is the third accumulator's addition into ``acc3``, with +0.834 ns of slack, and the last stage into ``p`` keeps +2.013 ns. With the whole cancellation sum in the last stage (commit 70e49aa) that path missed by 0.530 ns. At the fast library every fdiv path has +4.81 ns or more. The channel word's crossing into ``channel_fdiv`` keeps 5.60 ns of its 7.4 ns bound at the slow library.

Verification
------------

The logic bench (``benches/logic.py``) runs the cocotb cases in ``tests/logic`` on Icarus and the reset test in ``tests/rtl``. The oscillator in the cases follows the tuning tables in ``tests/cases/tuning`` at tt, ss and ff, and every calibration is compared with ``muntin.calibration`` fed the counts that the RTL measured. The case ``manual_channel_change_locked`` changes the channel from 23.9 to 24.1 while locked in manual mode. It fails unless every modulus on fdiv lies within 20 to 28 and is known, the modulator's word changes only on fdiv edges and at least three of them after the commit, and the loop locks again. It then commits 23.9 and 24.0 three cycles apart and checks that the second commit is held and that the copy is loaded twice, on fdiv edges and 16 cycles apart. ``make synth-ctrl`` synthesises ``pll_ctrl`` with Yosys and fails on any latch.

The watchdog has a testbench of its own, ``tests/rtl/pll_ctrl_holdover_tb.sv``, which the logic bench runs at channels 23.5, 23.6 and 24 + 2^-10 and counts as the case ``reference_watchdog``. It runs ``pll_ctrl`` in manual mode, so that no calibration is needed, and drives fdiv from a schedule instead of an oscillator model. Once the loop is closed, fdiv edge k is placed at reference edge k plus an offset plus the modulator's accumulated quantisation, the sum of (16 + p) − N over the earlier edges in oscillator periods of 10 ns/N, with p read from the RTL's own output after each edge. The mean of that sum over the cycles in lock is subtracted, so the offset is the distance of the mean fdiv edge from the Gray count's change. The offset is swept from −1 to +1 ns in steps of 0.25 ns, for 10,000 reference cycles (0.1 ms) at each step. After each step the reference is stopped for 2 µs and returns on its own grid, and the loop must lock again before the next step. ``muntin.holdover`` reads the testbench's lines. The case fails on any fall of ``pump_en``, rise of ``ref_lost`` or fall of ``lock`` in lock, on a count that stands still at two fdiv edges in a row, on a mean fdiv edge more than 10 ps off the offset, and on fewer than 100 stand-stills over a channel's sweep. With the reference stopped, ``pump_en`` must fall once with DN held at most 42 ns, and ``ref_lost`` and the fall of ``lock`` must come within 1 µs of the last reference edge, before the return. After the return the sequence must restart at CLOSE within six reference edges, ``pump_en`` must rise and ``ref_lost`` clear within 100 ns, and ``lock`` must not rise until CLOSE and LOCK have run.

In ``python3 benches/logic.py`` at commit eb23c35 the sweep met 24,772 single stand-stills over 269,976 fdiv edges in lock, with no double stand-still, no alarm and the mean fdiv edge within 0.4 ps of each offset. DN was held 29.4 to 40.7 ns, and ``ref_lost`` and the fall of ``lock`` came 179.8 to 190.2 ns after the last reference edge. The testbench cost 0.22 CPU minutes of the bench's 0.82. ``tests/test_holdover.py`` applies two deliberate test bugs to a copy of the RTL. With the Gray count replaced by a toggle of every reference edge, the sweep at 24 + 2^-10 raises ``ref_lost`` 41 times in lock and lowers the pump gate 4,849 times, and the same patched copy run at 23.5 and 23.6 raised the flag 32 and 11 times. With the flag never set, ``lock`` stays high until the reference returns, and the case fails.

The cocotb cases ``reference_stop_in_lock``, ``reference_stop_in_kvco``, ``reference_stop_paused_or_held`` and ``reference_stop_in_error`` stop the reference around the calibrated loop. From LOCK at 23.6 a stop of 2 µs and one of 60 ns (five missing edges, too short for ``ref_lost``) each restart at CLOSE with the calibrated band and code and relock. A stop in KVCO restarts at BANK, and the new calibration must match ``muntin.calibration`` count for count. A stop in BIAS leaves BIAS 200 reference cycles long besides the stop, and a stop in the self-test hold or in ERROR changes neither the state nor its pins. The cases ``mode_write_on_held_commit`` and ``refused_held_commit_keeps_err_chan`` write the mode one cycle before, on and one cycle after the cycle that applies a held commit, in the orders given under Registers, and accept only integer mode with a whole channel, or ``err_chan`` set with the refused write's old value kept. The register block before this rule failed both, with integer mode at channel 23.5 and with ``err_chan`` cleared.

``tests/test_cal_fsm.py`` runs ``cal_fsm`` alone in Icarus through 400 calibrations, each with a random channel, gain, zone and oscillator. The oscillator's rates include flat and falling slopes, and the channels include targets of exactly 300 and 312.5 counts. Each result must equal the Python copy fed the RTL's own counts, each count must match its window's length, and the code must be ready 7760 cycles after the start.

Two Icarus tests in ``tests/rtl`` check the modulator. One compares p with a behavioural model of the sequence, three cycles late, over 65,536 cycles at each of six channels, the saturation at both ends and integer mode. The other runs the pipelined modulator beside the single-cycle one (``mash111_single``, kept as the reference) at two values of RESET_P and compares each code with the reference's three cycles before. Its stimulus covers the channels 23.1 to 24.2 in steps of 0.1, integer channels, integer mode, 0.5, near-integer words, the held divider, a reset within a run and random words, with enable drops and integer changes, and it fails on any mismatch or on fewer than 130,000 cycles compared. ``muntin.mash`` gives the same sequence cycle for cycle, the fill included, and its tests compare it with the co-simulation wrapper run in Icarus from reset and from loaded states.

Sequences
---------

The sequences bench (``benches/sequences.py``, ``make sequences``) runs ``pll_ctrl`` in Icarus under cocotb with its pins closed around a model of the analog loop, so that the start-up, mode and reference-loss sequences can be followed on the loop that the logic drives. It runs nine sequences at tt, ss and ff in one run, against the loop tables of the three corners in ``tests/cases/loop``. Every case prints one line with the time of each event from the release of reset and the end state, and writes a record of what it measured (``case_records.jsonl`` in the run folder). ``muntin.seqfigures`` reads the figures from these records, each the worst of tt, ss and ff, and the bench prints them with its own CPU (``cpu_min``).

.. list-table::
   :header-rows: 1

   * - figure
     - measure
     - row
   * - ``failures``, ``cases``
     - missed cases, and cases run
     - sequences_bench
   * - ``cold_lock_us``
     - release of reset to the rise of ``lock`` in the cold start at 23.6
     - cold_start_lock
   * - ``ref_loss_us``
     - last reference edge to the fall of ``lock`` in the reference stop
     - ref_loss
   * - ``holdover_pct``
     - distance of the model's oscillator frequency from the channel 1 µs after the last reference edge
     - holdover
   * - ``holdover_drift_pct``
     - the same distance 20 µs after the last reference edge
     - none

A case that fails a check is listed as a missed case and counted in ``failures``, and the figures are still printed. The bench exits non-zero and prints no figure when a case cannot run: cocotb or Icarus missing or failing, a missing loop table, cases run that differ from those declared, a case without its record, a case whose sequence raised an exception (a crash, not a failed check), or a figure missing at a corner or garbled in its record. ``signoff run`` runs the bench once, since no process corner bears on it, and ``make test`` does not run it.

The loop model (``muntin.seqloop``) reads a corner's loop as the model bench measured it: the whole tuning table, the pump current of every code at mid-level, the filter's R1, C1, C2, R3 and C3, and the running tank's load on vctrl. The bench drives ``ref_clk`` and ``fdiv`` itself. The model is advanced from edge to edge and reads the control pins after each edge.

- While ``ladder_force`` is high, vctrl and c1top, and with them the icp node, are set to the ladder's tap, vdd·(2 + level)/8.
- The phase detector is tri-state. A reference edge sets UP, an fdiv edge sets DN, and both are cleared at once when both are set. While ``pump_en`` is high the pump sources or sinks the table's current of code ``c``. While it is low the pump's current stops and the detector keeps running, so a DN held from the last fdiv edge sinks again when ``pump_en`` rises, until the next reference edge clears it.
- Between edges the filter is propagated exactly with the filter matrices of the phase-domain model. The tank's load is taken again whenever vctrl has moved by 20 mV, and is held at the ends of the measured range.
- The oscillator's frequency is interpolated linearly between the five level frequencies of band ``b``, with the end slopes carried beyond them, and integrated by Simpson's rule over each interval. The fdiv edge falls after 16 + p oscillator periods, with p read just after the previous fdiv edge.
- Nothing runs while ``en`` is low.
- The pump's output cannot leave 0 to vdd, so every filter node is clipped to that range after each step. With the reference stopped and ``pump_en`` high, DN stays set and vctrl runs down to 0 V.

Lock is judged twice. The ``lock`` pin must rise, and at that moment the model's residual must stay within ±100 ps of its mean over the last 2 µs. The residual is the oscillator's phase against N reference periods, which is the phase detector's error with the divider's quantisation taken out, so a loop model that never settles fails the case. The event "settled" is the first reference edge after CLOSE from which the residual stays within that band.

Released from mid-level at channel 23.6 with the model bench's band and code, the model settles to ±50 ps in 2.09, 3.96 and 1.31 µs at tt, ss and ff. The phase-domain model's own lock time less the states gives 2.08, 3.96 and 1.33 µs (``seqloop.run_closed`` over the model bench's 800 cycles, as in ``tests/test_seqloop.py``, at commit e575ce3). The phase detector's mean error over the last 200 cycles is within 6 ps of zero. The same tests show that a dead pump and a reversed pump never settle, that a reversed pump drives vctrl to a rail, and that with DN held and ``pump_en`` low vctrl moves by less than 5 mV in 20 µs at tt (2.7 mV) where the pump on takes it to 0 V. In ``tests/test_sequences_bench.py`` the bench itself runs the cold start with the pump reversed and manual mode with a dead pump, and must print ``failures = 2`` with both cases listed as missed. Three case modules in ``tests/cases/sequences`` that cannot run (a case that reads a pin that ``pll_ctrl`` lacks, a module whose import fails and a module that does not exist) must each end in an error with no figure printed. ``tests/test_seqfigures.py`` reads the figures of a known record, picks the worst corner with the values in either order, and fails on a missing corner, a missing or misplaced sample, a fall of ``lock`` before the last edge, a crashed case and garbled records.

The model leaves out the phase detector's reset delay, the pump's mismatch and its charge against phase error (the pump is an ideal current), the op-amp and the dummy node, every noise source, the varactors' leakage and the divider's delay. The bias and the oscillator start at once when ``en`` rises, the pump's current starts at once when ``pump_en`` rises, and a forced tap is reached at once. Without the varactors' leakage the model's vctrl holds exactly once the charge has spread over the filter, so ``holdover_drift_pct`` shows no drift of the real filter. The tank's load is known only within the measured voltages (0.75 to 1.00 V at tt, 0.69 to 0.92 V at ss and 0.82 to 1.04 V at ff).

.. list-table::
   :header-rows: 1

   * - case
     - sequence
   * - cold start
     - reset released in fractional mode, channel 23.6 written, lock, then 1000 cycles of moduli with a mean of 23.6
   * - fractional integer
     - lock at 23.6, then 24 and integer mode (every modulus exactly 24), then fractional mode and 23.6, relocking each time
   * - manual
     - the model bench's band and code at 23.6 written to the manual register, and the loop closed without BANK or KVCO
   * - self test
     - hold level 4 and self-test mode, with the bank steps, level counts and result read back and compared with ``muntin.calibration`` fed the same counts, and the ladder holding level 4 at the table's frequency
   * - channel change
     - lock at 23.1, commit of 24.2, restart at BANK, relock, mean modulus 24.2 over 2000 cycles
   * - channel refused
     - lock at 23.6, commit of 24.3 refused with ``err_chan``, the channel register keeping 23.6 and lock held for 20 µs
   * - reference stop
     - lock at 23.6 and the reference stopped for 25 µs. ``lock`` must fall within 1 µs of the last reference edge, the model's frequency 1 µs after that edge must lie within 0.25 % of the channel, and ``pump_en`` must stay low from 0.1 µs after it to the return. On the return the sequence must restart at CLOSE with the held band and code, without BIAS, FORCE, BANK or KVCO, and lock within 1612 cycles
   * - reference stop in calibration
     - reference stopped for 25 µs 1500 cycles into KVCO, then a restart at BANK without BIAS or FORCE on its return, lock, and the calibration compared with ``muntin.calibration``
   * - reset in calibration
     - reset 1500 cycles into KVCO, restart from BIAS and lock

The last whole run is ``SIGNOFF_DIR=$PWD/build/sequences/run python3 benches/sequences.py`` at commit e147262, with the reference watchdog of the logic, on the loop model: 27 cases, no failure and 4.70 CPU minutes. It printed ``cold_lock_us = 91.77``, ``ref_loss_us = 0.192``, ``holdover_pct = 0.233`` and ``holdover_drift_pct = 0.233``, the last two at ff. ``make sequences`` (``signoff sim`` at tt) on commit bbc7f4e gave the same figures and met the rows sequences_bench, cold_start_lock, ref_loss and holdover. It exits non-zero, because the rows of the channel hop and spread spectrum read figures that the bench does not print yet. From reset the lock pin rises 9176 or 9177 cycles after the release at every corner. In the run of commit e575ce3 the model settled 0.36 to 4.14 µs after CLOSE was entered, inside its 6 µs. A restart at BANK after a reference stopped in KVCO locks 88.78 µs after the reference's return, and a restart at CLOSE after a reference stopped in lock 11.15 µs after it.

.. list-table::
   :header-rows: 1

   * - case
     - corner
     - events (µs from the release of reset)
     - end state
   * - cold start
     - tt
     - settled 83.11, lock 91.77, vctrl peak 1.733 V
     - LOCK, lock 1, band 6, code 12, 0.958 V
   * - cold start
     - ss
     - settled 84.63, lock 91.77, vctrl peak 1.541 V
     - LOCK, lock 1, band 2, code 14, 0.718 V
   * - cold start
     - ff
     - settled 82.88, lock 91.77, vctrl peak 1.776 V
     - LOCK, lock 1, band 9, code 14, 0.905 V
   * - fractional integer
     - tt
     - settled 83.11, lock 91.77, loss 101.94, settled 184.68, relock 193.70, loss 203.82, settled 286.98, relock 295.56
     - LOCK, lock 1, band 6, code 12, 0.957 V
   * - fractional integer
     - ss
     - settled 84.64, lock 91.77, loss 101.94, settled 185.95, relock 193.70, loss 203.82, settled 287.84, relock 295.55
     - LOCK, lock 1, band 2, code 13, 0.718 V
   * - fractional integer
     - ff
     - settled 82.89, lock 91.76, loss 101.94, settled 185.06, relock 193.70, loss 203.81, settled 286.68, relock 295.55
     - LOCK, lock 1, band 9, code 14, 0.911 V
   * - manual
     - tt
     - settled 5.42, lock 14.14
     - LOCK, lock 1, band 6, code 13, 0.958 V
   * - manual
     - ss
     - settled 7.16, lock 14.14
     - LOCK, lock 1, band 2, code 14, 0.711 V
   * - manual
     - ff
     - settled 5.27, lock 14.14
     - LOCK, lock 1, band 9, code 13, 0.909 V
   * - self test
     - tt
     - hold 80.74
     - HOLD, lock 0, band 6, code 12, 1.350 V
   * - self test
     - ss
     - hold 80.74
     - HOLD, lock 0, band 2, code 14, 1.282 V
   * - self test
     - ff
     - hold 80.74
     - HOLD, lock 0, band 9, code 14, 1.417 V
   * - channel change
     - tt
     - settled 82.58, lock 91.76, loss 91.94, settled 172.82, relock 180.69
     - LOCK, lock 1, band 3, code 11, 0.774 V
   * - channel change
     - ss
     - settled 84.26, lock 91.76, loss 91.94, settled 172.94, relock 180.68
     - LOCK, lock 1, band 0, code 13, 0.730 V
   * - channel change
     - ff
     - settled 82.79, lock 91.77, loss 91.94, settled 169.92, relock 180.68
     - LOCK, lock 1, band 7, code 12, 1.037 V
   * - channel refused
     - tt
     - settled 83.11, lock 91.77, refusal 91.94
     - LOCK, lock 1, err_chan, band 6, code 12, 0.954 V
   * - channel refused
     - ss
     - settled 84.63, lock 91.77, refusal 91.94
     - LOCK, lock 1, err_chan, band 2, code 14, 0.715 V
   * - channel refused
     - ff
     - settled 82.88, lock 91.77, refusal 91.94
     - LOCK, lock 1, err_chan, band 9, code 14, 0.904 V
   * - reference stop
     - tt
     - settled 83.11, lock 91.77, stop 91.90, loss 92.10, return 116.91, settled 119.50, relock 128.07
     - LOCK, lock 1, band 6, code 12, 0.956 V
   * - reference stop
     - ss
     - settled 84.63, lock 91.77, stop 91.90, loss 92.10, return 116.91, settled 120.31, relock 128.07
     - LOCK, lock 1, band 2, code 14, 0.714 V
   * - reference stop
     - ff
     - settled 82.88, lock 91.76, stop 91.90, loss 92.09, return 116.91, settled 118.05, relock 128.06
     - LOCK, lock 1, band 9, code 14, 0.904 V
   * - reference stop in calibration
     - tt
     - stop 40.67, return 65.68, settled 143.79, relock 154.46
     - LOCK, lock 1, band 6, code 14, 0.958 V
   * - reference stop in calibration
     - ss
     - stop 40.67, return 65.68, settled 145.85, relock 154.45
     - LOCK, lock 1, band 3, code 15, 1.012 V
   * - reference stop in calibration
     - ff
     - stop 40.67, return 65.68, settled 145.21, relock 154.45
     - LOCK, lock 1, band 9, code 13, 0.910 V
   * - reset in calibration
     - tt
     - reset 40.67, settled 122.44, relock 132.65
     - LOCK, lock 1, band 6, code 14, 0.959 V
   * - reset in calibration
     - ss
     - reset 40.67, settled 125.41, relock 132.64
     - LOCK, lock 1, band 2, code 15, 0.718 V
   * - reset in calibration
     - ff
     - reset 40.67, settled 123.82, relock 132.64
     - LOCK, lock 1, band 9, code 14, 0.911 V

Three things show in these runs. When CLOSE starts, the phase detector still holds the state that it took while fdiv ran at 1/31 of the oscillator, slower than the reference, and the divider leaves 31 only a few fdiv edges after ``pump_en`` rises. The pump therefore sources for several cycles, and vctrl peaks at 1.733, 1.541 and 1.776 V at tt, ss and ff before it settles. The calibration's pump code moves with the phase of fdiv against the count windows. At tt the cold start chose code 12 and the calibration after the reset chose 14, with every count within one of the table's in both, which moves Icp by 7 %. The calibration after a reference stopped in KVCO also chose 14 at tt, and at ss its neighbour check took band 3 rather than band 2 and the loop locked at 1.012 V.

When the reference stops while locked, the next fdiv edge sets DN, and the pump sinks until ``pump_en`` falls. The count is compared after two synchroniser stages and the gate falls through its own register at the second stand-still, which is the fifth fdiv edge after the last reference edge. In the loop model that burst alone sets the holdover, so ff lies 0.017 % inside its row with an ideal pump. The charge has spread over the filter's capacitors well before 1 µs, since the filter's poles lie at 2.7 MHz and above, and with no leakage in the model the output is the same 20 µs after the edge. On the return the loop restarts at CLOSE with the divider already running the channel, so vctrl overshoots far less than in the cold start.

.. list-table::
   :header-rows: 1

   * - reference stop while locked
     - tt
     - ss
     - ff
   * - ``lock`` falls after the last reference edge (µs)
     - 0.192
     - 0.192
     - 0.182
   * - ``pump_en`` falls after the last reference edge (ns)
     - 51
     - 51
     - 40
   * - output against the channel 1 µs and 20 µs after the last edge (%)
     - −0.212
     - −0.163
     - −0.233
   * - vctrl peak after the return (V)
     - 0.980
     - 0.752
     - 0.923
   * - ``lock`` again after the return (µs)
     - 11.15
     - 11.15
     - 11.15

Implementation
--------------

``pll_ctrl`` is placed and routed by the OpenROAD flow scripts on the sky130hd platform (``benches/flow.py``, with ``flow/config.mk`` and ``flow/pll_ctrl.sdc``). Yosys reads the SystemVerilog through read_slang and maps the adders without ABC's restructuring (``-noabc``), which keeps their carry structure. Repair works on the slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty corners with 0.1 ns of hold margin, on a core filled to 40 % and set 4 µm inside the die, with cells placed at a target density of 0.50, on one thread with seed 1. The global router holds back 40 % of every layer's capacity (``flow/fastroute.tcl``), twice the platform's share. The kit's sky130_fd_sc_hd Liberty has no 125 °C view, so the slow corner is taken at 1.60 V, below the block's 1.71 V.

The routed block is then timed once for each corner in an OpenROAD session of its own, with the kit's maximum RC rules at slow and minimum at fast. Every clock and data path carries a derate of 5 % (late 1.05, early 0.95) and a clock uncertainty of 0.2 ns for setup and 0.05 ns for hold.

fdiv is timed above every frequency that the oscillator reaches at any band, corner and control voltage (2.655 GHz in the top band at ff, 7.53 ns over 20), so that acquisition and manual mode are timed too. Each corner's session writes the periods of its own clocks into its report, and the bench prints that of fdiv (``fdiv_period_ns``). It stops when a period is missing or unreadable, or when the two sessions disagree.

.. list-table::
   :header-rows: 1

   * - clock
     - period (ns)
     - source
   * - ref_clk
     - 10.0
     - 100 MHz reference
   * - fdiv
     - 7.4
     - 2.70 GHz divided by the smallest modulus, 20

.. list-table::
   :header-rows: 1

   * - ports
     - clock
     - delay outside the block (ns)
   * - reg_write, reg_address, reg_write_data (in)
     - ref_clk
     - 3.0 max, 0.5 min
   * - reg_read_data, lock, err_bank, err_pump, err_chan (out)
     - ref_clk
     - 3.0 max, 0 min
   * - b, c, sel, ladder_force, ladder_en, pump_en, en (out)
     - ref_clk
     - 2.0 max, 0 min
   * - p (out)
     - fdiv
     - 2.0 max, 0 min

The register bus is assumed to run on ref_clk in the SoC. Inputs are driven by a sky130_fd_sc_hd__buf_2 and every output carries 20 fF.

ref_clk and fdiv are asynchronous. Every path between them is listed with a bound of one fdiv period (7.4 ns) and no hold check. The crossings' bounds leave out clock latency, and the reset's bound counts up to the synchronisers' clock pins. The bound from the watchdog's gates to ``pump_en`` and ``lock`` includes those outputs' external delay.

.. list-table::
   :header-rows: 1

   * - crossing
     - from
     - to
   * - fdiv count, Gray-coded
     - fdiv
     - ``counter.gray_meta``
   * - loop and modulation enables, channel commit toggle
     - ref_clk
     - ``closed_fdiv[0]``, ``modulate_fdiv[0]``, ``channel_sync[0]``
   * - channel word
     - ``registers.channel``
     - ``channel_fdiv``
   * - reference count, Gray-coded
     - ref_clk
     - ``watchdog.gray_meta``
   * - loss toggle
     - fdiv
     - ``watchdog.loss_sync[0]``
   * - loss acknowledgement
     - ref_clk
     - ``watchdog.acknowledge_sync[0]``
   * - pump and lock gates, which act while ref_clk is stopped
     - ``watchdog.pump_gate``, ``watchdog.lost``
     - ``pump_en``, ``lock`` (out)
   * - reset
     - ``rst_n``
     - both reset synchronisers

Clock groups are not used, because in OpenSTA they also remove the bounds. A path between the clocks that is not in the list is timed as synchronous and shows in the reports.

The run of ``SIGNOFF_DIR=$PWD/build/flow/run python3 benches/flow.py`` on the logic of commit 8001c5e, with the reference watchdog, gave the following slack (ns), with fdiv timed at 7.400 ns in both sessions:

.. list-table::
   :header-rows: 1

   * - check
     - clock
     - slow
     - fast
   * - setup
     - ref_clk
     - +1.059
     - +3.848
   * - setup
     - fdiv
     - +0.516
     - +4.319
   * - hold
     - ref_clk
     - +0.202
     - +0.114
   * - hold
     - fdiv
     - +0.316
     - +0.117

The run placed 6,279 cells (without fill, taps and decaps) with 64,029 µm² of cell area in a core of 144,177 µm² (44.4 %), and left no detailed-routing, DRC or antenna violation. It cost 21.4 CPU minutes and 21.4 minutes of wall time, of which detailed routing took 16.2 and global routing 3.2.

.. list-table::
   :header-rows: 1

   * - check
     - corner
     - worst path
   * - setup, fdiv
     - slow
     - ``modulator.acc2`` through the third accumulator's addition into ``modulator.carry3``
   * - setup, fdiv
     - fast
     - ``modulator.p`` to the ``p`` outputs
   * - setup, ref_clk
     - slow
     - ``detector.phase`` through the move and its compare into ``detector.anchor``
   * - setup, ref_clk
     - fast
     - ``watchdog.lost`` to the ``lock`` output, within its crossing bound
   * - hold, fdiv
     - slow and fast
     - release of the fdiv reset synchroniser into ``channel_fdiv``
   * - hold, ref_clk
     - fast
     - ``counter.gray_meta`` into ``counter.gray_ref``

The channel word's crossing keeps 4.96 ns of its 7.4 ns bound at slow, the loss toggle's 6.20 ns and the ``lock`` gate's 2.76 ns. The run of commit 9285f8b, the same logic without the watchdog, gave +0.463 ns on fdiv at slow on the same path and +0.090 ns of hold at fast. At 8.26 ns the flow on the modulator before the early sum (commit 5fa2e2c) gave +0.272 ns on fdiv at slow, in the cancellation sum into ``modulator.p``. The same flow on the single-cycle modulator (commit e74d069) missed fdiv at slow by 7.52 ns, and the runs at commits 6bce7d4 and 01feb1d, before the arithmetic was made serial and the read-back registered, missed ref_clk at slow by 0.547 ns, in the read-back.

The clean-clone ``.ci/run`` of commit 4ed1587, whose logic adds the register rule of commit d64ff92, placed 6,207 cells and gave +0.369 ns of setup slack on fdiv at slow, into ``modulator.acc2``, +1.305 ns on ref_clk at slow, and +0.102 ns of hold at fast, on the reset's release into ``watchdog.gray``, with no violation.

Run cost
~~~~~~~~

Most of the flow's CPU goes to routing. Pin access runs three times on one thread, 2.7 to 3.6 CPU minutes each: in global routing, at the start of detailed routing, and again after the antenna repair of detailed routing has added diodes. With the platform's settings the last met4 strap, which reaches 0.8 µm past the core's edge, lay beside the met3 pins on the right edge, and detailed routing kept 6 spacing violations between those pins and the strap's vias from its fifth iteration on. A margin of 4 µm between core and die clears them. Holding back 40 % of each layer in global routing, against the platform's 20 %, moves wires from met1 and met2 onto met3 and met4 and leaves the detailed router's first pass with 2,217 violations in place of 3,113. Its sixth iteration then ends with none, after 8.2 CPU minutes. A placement density of 0.50 in place of 0.60 spreads the cells further, which takes the first pass down to 7.4 CPU minutes and adds 0.056 ns of setup slack on fdiv at slow.

Each run below is the flow bench, run as ``signoff sim signoff/pll.toml flow`` or as ``SIGNOFF_DIR=<folder> python3 benches/flow.py`` in a copy of the tree, on the logic of commit 8a4e2b9, which is that of 4ed1587. The commit named holds the settings of the run's files. They were made on this machine with 8 cores, of which other runs kept about six busy, so the same step's CPU varied by up to 30 % between runs. Slack comes from the bench's own sessions on the routed layout with extracted RC at the slow and fast Liberty corners. CPU is the bench's total and the detailed-routing stage from the flow's logs. A run that is not timed was stopped or failed before the corner sessions.

.. list-table::
   :header-rows: 1

   * - settings
     - CPU, total (min)
     - CPU, detailed routing (min)
     - setup slack (ns)
     - hold slack (ns)
     - violations
     - commit
   * - platform's settings, clean-clone CI run on 8 busy cores
     - 38.2
     - 31.3
     - +0.369
     - +0.102
     - 0
     - 4ed1587
   * - platform's settings, stopped after iteration 20
     - more than 29.5
     - more than 24.1
     - not timed
     - not timed
     - 6
     - 8a4e2b9
   * - core margin 4 µm, pin access of global routing reused, stopped after the first iteration (3,113 violations)
     - not finished
     - not finished
     - not timed
     - not timed
     - not finished
     - ff8c3df
   * - as above, 40 % held back, failed in the second pass after 6 diodes
     - not finished
     - 8.4 in the first pass (0 violations)
     - not timed
     - not timed
     - not finished
     - ff8c3df with ``flow/fastroute.tcl``
   * - as above, 70 % held back on met1 and 40 % on the others, failed in the second pass after 6 diodes
     - not finished
     - 9.1 in the first pass (0 violations)
     - not timed
     - not timed
     - not finished
     - ff8c3df with ``flow/fastroute.tcl``
   * - core margin 4 µm, 40 % held back
     - 22.2
     - 15.9
     - +0.405
     - +0.109
     - 0
     - c1650b6
   * - core margin 4 µm, 50 % held back, stopped in iteration 7 with 10 violations
     - not finished
     - more than 11.6
     - not timed
     - not timed
     - 10
     - c1650b6 with 0.5 in ``flow/fastroute.tcl``
   * - core margin 4 µm, 40 % held back, placement density 0.50 (chosen)
     - 21.3
     - 15.5
     - +0.461
     - +0.113
     - 0
     - c221270
   * - the same, through ``signoff sim signoff/pll.toml flow``, every row of the flow met
     - 22.3
     - 16.2
     - +0.461
     - +0.113
     - 0
     - c221270

``make sta-estimate`` maps the logic with the flow's synthesis recipe on the slow and fast libraries and times it with ideal clocks and no wires, in about half a minute. On commit 8001c5e it gives the following setup slack (ns):

.. list-table::
   :header-rows: 1

   * - clock
     - slow
     - fast
   * - ref_clk
     - +2.175
     - +3.800
   * - fdiv
     - +0.422
     - +4.811

Its worst slow path on ref_clk runs from ``detector.phase`` through the move and its compare into ``detector.anchor``, and on fdiv through the third accumulator's addition into ``modulator.acc3``, and its least ref_clk slack at fast is the ``lock`` gate's crossing bound. The estimate is no bound in either direction. Against the routed flow at the slow corner it read −1.84 against −0.55 ns on ref_clk and −8.96 against −7.03 ns on fdiv before the restructuring (commit 07bd46e), where the flow's gate resizing gained, and +2.41 against +0.74 ns and +0.33 against +0.27 ns after it, where the wires and the clock tree cost more. At 7.4 ns it read +2.38 against +0.98 ns on ref_clk and +0.83 against +0.46 ns on fdiv without the watchdog (commit 9285f8b), and +2.18 against +1.06 ns and +0.42 against +0.52 ns with it (commit 8001c5e).
