Integration model
=================

``rtl/model/muntin_pll_model.sv`` is a behavioural SystemVerilog model of the whole IP, the control logic ``pll_ctrl`` with the analog loop around it, for system simulations in place of the hard IP. It has the hard IP's pins and registers and runs the same sequence of states with the lengths set in ``rtl/pll_pkg.sv``, which it imports. It is not synthesisable.

Operation
---------

The registers behave as in the control logic (Control logic, sections Registers and Channel word in the fdiv domain). A read shows the register addressed at the previous rising edge of ``ref_clk``. A commit within 16 reference cycles of the last accepted one is held until they have passed. A channel outside 23.1 to 24.2, or a fraction in integer mode, is refused with ``err_chan`` while the old channel and ``lock`` are kept. A held commit applied in the cycle of a mode write is judged against the mode in force, and the mode write against the channel that the commit leaves. A refusal in a cycle wins over a clear of ``err_chan`` in the same cycle, and a refusal made while a commit is held stays set when that commit is applied. A change of mode restarts the sequence at BIAS, and a commit restarts it at BANK, or at CLOSE in manual mode.

The calibration is worked out from the corner's tuning table with the arithmetic of the logic, which ``muntin.calibration`` copies. Each bank step and level count is the table's frequency counted over its window with the divider held at 31, so the bank steps, level counts, band, pump code, ``err_bank`` and ``err_pump`` read back as the logic would read them on an oscillator that runs at the table. The registers are updated as each step of BANK and KVCO ends. G and the zone are read 24 cycles into BANK, within a cycle of the logic's reading, so a gain that puts the code outside 0 to 31 gives ``err_pump`` and ERROR at the end of KVCO.

``lock`` is asserted when the lock time of the phase-domain model has passed since BIAS was entered. That time is the sum of the package's state lengths, LOCK included, and the settling of the model loop from mid-level vctrl at the channel (``muntin.looptable.LoopTable.lock_time``, the lock time of the model bench). The settling is tabulated at channels 23.1 to 24.2 in steps of 0.1 and interpolated linearly between them. In manual mode the manual band must reach the channel somewhere on its five ladder levels, or the model never asserts ``lock``.

From ``lock`` on, ``clk_out_p`` and ``clk_out_n`` run complementary at N times the reference, where N is the channel word in use (its integer part in integer mode). Every edge is placed at its own multiple of the half period from the first, so the mean frequency is exact and only single edges are rounded to the femtosecond. Before lock, and whenever ``lock`` is low, ``clk_out_p`` is held low and ``clk_out_n`` high. With ``CLOCK_IN_CALIBRATION`` set, the clock also runs during the sequence at the table's frequency for the band and ladder level being forced (BIAS, FORCE, BANK, KVCO, hold and ERROR), and at the channel, limited to the band's range, in CLOSE and in LOCK while ``lock`` is low.

Pins
----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``ref_clk``, ``rst_n``
     - in
     - 100 MHz reference, active-low reset released through two flip-flops as in the logic
   * - ``reg_write``, ``reg_address[4:0]``, ``reg_write_data[31:0]``, ``reg_read_data[31:0]``
     - in, out
     - register port of the control logic
   * - ``clk_out_p``, ``clk_out_n``
     - out
     - output clock, held (p low, n high) while ``lock`` is low
   * - ``lock``, ``err_bank``, ``err_pump``, ``err_chan``
     - out
     - status flags, also in the status register, and ``lock`` is also cleared by a stopped reference
   * - ``vdda``, ``vssa``, ``vddd``, ``vssd``, ``coil_p``, ``coil_n``
     - inout
     - not modelled, present so that the netlist connects to the model as to the hard IP

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - function
   * - ``CORNER``
     - ``"tt"``
     - corner of the tuning table and the settling (``"tt"``, ``"ss"`` or ``"ff"``), and any other value stops the simulation
   * - ``REF_HZ``
     - 100e6
     - reference frequency, which sets the output clock and the settling time in reference cycles
   * - ``CLOCK_IN_CALIBRATION``
     - 0
     - 1 runs the output clock during the sequence as well

``CORNER`` is an untyped parameter, because Icarus 13 cannot override a ``string`` parameter from an instance.

Reference loss
--------------

The logic watches the reference from the fdiv domain (Control logic, section Reference watchdog). The model has no fdiv, so it times the same steps from the last rising edge of ``ref_clk`` on the simulator's clock, in reference periods of ``REF_HZ``. A reference still missing 2.5 periods after its last edge is a loss. The loss is marked 4.5 periods after that edge, even if the reference has returned by then, and it restarts the sequence when the reference returns. A reference still missing after 16.5 periods clears ``lock`` at 18.5 periods, 185 ns at 100 MHz. In lock the logic acts on fdiv edges that fall within about a nanosecond of either side of the reference edges, so each of its steps comes either just after a whole number of periods or one period later. The model takes the middle. ``lock`` stays low until the model locks again.

.. list-table::
   :header-rows: 1

   * - state when the reference stops
     - when it returns
   * - OFF
     - nothing, since the logic's fdiv does not run
   * - BIAS, FORCE
     - the state goes on from where it paused
   * - BANK, KVCO
     - restart at BANK
   * - CLOSE, LOCK
     - restart at CLOSE with the held band and pump code
   * - hold (self-test), ERROR
     - the state, its codes and its flags stay

A loss sets a toggle, which passes two flip-flops on ``ref_clk`` and a pulse register, as in the logic. After a stop of four or more missing edges the sequence therefore restarts on the fourth returned reference edge. A shorter gap restarts it later, on the fifth edge after three missing edges and on the sixth after two, because the loss is marked after the return. A single missing edge is not a loss. A channel commit or a mode write in the cycle of the restart takes precedence, as in the logic.

The status register's lock bit is the sequence's own, as in the logic. It falls when the sequence leaves LOCK and reads high in the reads taken before that. While the reference is stopped, ``clk_out_p`` is held low from the fall of ``lock``. With ``CLOCK_IN_CALIBRATION`` set, the clock keeps its frequency through the loss, whereas the oscillator falls below the channel during the loss, and the clock runs at the channel through CLOSE after the return. After a restart at CLOSE, ``lock`` rises after CLOSE, LOCK and the settling of the phase-domain model, as from reset.

Limits of the model
-------------------

The output clock has no jitter, no phase noise, no spurs and no dither from the modulator. Its frequency steps to the channel when ``lock`` rises. Apart from a stopped reference the model never loses lock by itself, so a slip and its restart at BANK five cycles after the phase count moves are not modelled. The model judges a gap of the reference in periods of ``REF_HZ``, so a reference that slows down without stopping is not seen. In the logic each watchdog step can move by one edge with the phase of fdiv. During BANK and KVCO the logic's fdiv runs at the oscillator over 31, with a period of about 13 ns, which lengthens its steps by about 30 %, so a gap of two missing edges there is a loss in the model and can be none in the logic. The settling after a return is the settling from mid-level vctrl. The loop's settling from the held vctrl, with the returning reference at any phase, has not been simulated. The supplies and the coil pins are not read. The settling is tabulated at the reset values of G and the zone, so a changed gain moves the pump code but not the lock time. The states take exactly the package's lengths, while the logic's band decisions and arithmetic lengthen BANK and KVCO by a few cycles (Control logic, section Sequence). In the bench at tt and 23.6 the logic entered KVCO 4 and CLOSE 12 reference cycles after the model, and a status read in those cycles shows the model one state ahead. Every count is the table's count, whereas the logic on silicon can count one fdiv edge more or less in a window.

Compiling
---------

The model needs the package and the generated include beside it::

   iverilog -g2012 -I rtl/model rtl/pll_pkg.sv rtl/model/muntin_pll_model.sv <system files>

The timescale is 1 ns / 1 fs. The include ``rtl/model/muntin_pll_model_tables.svh`` holds the tuning, the counts and the settling of each corner. It is written by ``make model-tables`` (``scripts/model_tables.py``) from the loop tables in ``tests/cases/loop``, and ``make model-test`` fails when it differs from what the tables give.

The model also builds in Verilator 5.046 with ``--binary --timing -Wno-fatal``, which warns of the package's missing timescale, of computed delays, of a real converted to an integer and of width conversions. ``make model-verilator`` runs the model alone there at tt from reset, at the reset channel 24.0, then stops the reference for 2 µs, and prints its figures without judging them. At commit 34918e1 it locked 93.983 µs after the release of reset (93.95 µs in the phase-domain model), with the clock 0.3 ppb below 2.4 GHz. ``lock`` fell 185.000 ns after the last reference edge and rose again 13.490 µs after the first returned edge. Icarus gave the same four figures. The bench itself runs in Icarus only.

Bench
-----

``make model-test`` runs ``tests/model/muntin_pll_model_tb.sv`` in Icarus at each corner, then judges its log in Python (``benches/intmodel.py``, ``muntin/intmodel.py``). The bench drives ``pll_ctrl`` and the model from one register port. The logic's fdiv comes from a behavioural oscillator at the same tuning table. During each count its period is set so that the window holds exactly the table's count. With the loop closed, fdiv follows 3 ns after each step of the reference's 10 ns grid when the band reaches the channel, which the logic reads as lock. The grid goes on while the reference is stopped and the watchdog holds ``pump_en`` low, because vctrl holds on C1. The bench judges the following:

- Every address, 0 to 31, is read from both at 35 points: after reset, after writes to every configuration register (a hold level out of range and an unknown mode included), after a refused and an accepted commit, after each of the eight mode writes around a held commit below, in lock at 23.1, 24.2, 23.6 and after a held commit, after each relock that follows a stopped reference, after a refused integer mode and a refused channel in lock, in ERROR with zone 0 and with G at 0xFFFF, after a stop in KVCO, in BIAS, in ERROR and in the hold state, straight after a reset in KVCO, in lock in integer and manual modes, after a commit in manual mode, in self-test's hold state and off. Every read must agree exactly, the status word, the result and the counts included. The channel in use inside both must also agree on each of 40 cycles around two commits 3 cycles apart, and the second must be applied exactly 16 cycles after the first.
- The model's lock time from the release of reset at 23.1, 23.6 and 24.2 must lie within 5 % of ``LoopTable.lock_time``.
- The rising edges of ``clk_out_p`` over 2 µs after lock must give the channel word's frequency within 1 ppm, with ``clk_out_n`` low at each of them, and no rising edge may come while ``lock`` is low.
- The mode is written on the cycle that applies a held commit, and on the cycles before and after it, in both orders: commit 24.0, then 23.5 held, with integer mode (``held_commit_mode_refused``), and commit 23.5, then 24.0 held, with integer mode (``held_commit_mode_taken``). The write must land on the cycle in which the logic applies the held commit when it is aimed at it, and on no other, and mode, channel and ``err_chan`` must end as the rule gives, in both the model and the logic. On the commit's cycle the first order leaves fractional mode at 23.5 with ``err_chan`` set and the second integer mode at 24.0 with ``err_chan`` clear. In integer mode a held 23.5 refused on the cycle of an accepted write of fractional mode must leave ``err_chan`` set (``held_commit_refusal_wins``), and integer mode refused 8 cycles after the first commit must leave ``err_chan`` set when the held 24.0 is applied (``held_refusal_kept``).
- From lock at 23.6 the reference is stopped for 2 µs (``reference_loss``) and for 60 ns, five missing edges (``short_reference_stop``). ``lock`` must fall in both, during the 2 µs stop and only after the short one has ended. Both sequences must leave LOCK for CLOSE on the same returned edge and lock again. ``muntin.intmodel`` requires each fall within 1 µs of the last reference edge and the model's within one reference period (10 ns) of the logic's. Gaps of one to four missing edges must restart both on the same returned edge, or neither for one (``gap_reference_stops``). A stop of 2 µs in KVCO must restart both at BANK on the same edge, one in BIAS must leave both in BIAS until the same edge, and one in ERROR or in the hold state must leave both there (``stop_in_kvco``, ``stop_in_bias``, ``stop_in_error``, ``stop_in_hold``). The model with ``CLOCK_IN_CALIBRATION`` set must run at the channel within 1 ppm over 1 µs of a 2 µs stop, with its ``lock`` low, and be in CLOSE ten edges after the return (``holdover_clock``).
- A refused channel and a refused integer mode keep the channel and ``lock``, zone 0 ends in ERROR with ``err_bank``, G = 0xFFFF ends in ERROR with ``err_pump``, and a reset in KVCO returns both to BIAS with the reset values. Manual mode locks with the calibrated codes and restarts at CLOSE on a commit, self-test ends in the hold state without lock, and a model with ``CLOCK_IN_CALIBRATION`` set runs at the table's frequency of the second level during KVCO and at the channel in lock, each within 1 ppm.

Four planted faults must each fail a shorter run of the bench at tt (lock at 23.6, the held commit and the two stops in lock): ``intmodel_lock_long`` locks 937 cycles (10 %) late, ``intmodel_clock_step`` places each clock edge a rounded half period after the last, ``intmodel_no_holdoff`` applies every commit at once, and ``intmodel_lock_in_loss`` keeps ``lock`` high while the reference is stopped.

Results
-------

The figures below are from ``make model-test`` at commit 34918e1, with the behavioural model and ``pll_ctrl`` in Icarus, and the lock time of the phase-domain model. The model's lock time includes the three cycles of the reset synchroniser and the OFF state, and the settling rounded up to whole reference cycles.

.. list-table:: Lock time from the release of reset (µs)
   :header-rows: 1

   * - corner
     - channel
     - integration model
     - phase-domain model
     - difference (%)
   * - tt
     - 23.1
     - 93.385
     - 93.350
     - +0.037
   * - tt
     - 23.6
     - 93.735
     - 93.700
     - +0.037
   * - tt
     - 24.2
     - 94.565
     - 94.540
     - +0.026
   * - ss
     - 23.1
     - 95.145
     - 95.120
     - +0.026
   * - ss
     - 23.6
     - 95.605
     - 95.580
     - +0.026
   * - ss
     - 24.2
     - 95.535
     - 95.510
     - +0.026
   * - ff
     - 23.1
     - 93.605
     - 93.580
     - +0.027
   * - ff
     - 23.6
     - 92.985
     - 92.950
     - +0.038
   * - ff
     - 24.2
     - 93.565
     - 93.540
     - +0.027

At each corner the 1120 register reads agreed with the logic, with no mismatch, and all 25 checks passed. The output clock was within 0.2 ppb of the channel word's frequency at 23.1, 23.6, 24.2 and 24.0 (integer and manual modes) at every corner, also after the relock that follows the 2 µs stop, where the measurement resolves about 0.5 ppb.

.. list-table:: Stops of the reference in lock at 23.6, the same at tt, ss and ff but for the model's relock
   :header-rows: 1

   * - stop
     - ``lock`` falls after the last edge, logic (ns)
     - model (ns)
     - restart at CLOSE, returned edge
     - relock after the first returned edge, logic (µs)
     - model, tt, ss, ff (µs)
   * - 2 µs
     - 183.0
     - 185.0
     - 4 in both
     - 11.150
     - 13.240, 15.110, 12.490
   * - 60 ns
     - 90.0
     - 90.0
     - 4 in both
     - 11.150
     - 13.240, 15.110, 12.490

The logic's flag rose on the nineteenth fdiv edge after the last reference edge, 3 ns after the eighteenth reference period, because the bench puts fdiv 3 ns after the grid. After the short stop ``lock`` fell in both with the restart. The logic relocked 1115 reference cycles after the return (three to take the loss, then CLOSE and LOCK), and the model later by the phase-domain settling at the corner. Gaps of two, three and four missing edges restarted both on the sixth, fifth and fourth returned edge, and a single missing edge restarted neither. At the three corners the stops in KVCO, BIAS, ERROR and the hold state and the holdover of the model with ``CLOCK_IN_CALIBRATION`` passed.

The faults failed the bench: ``intmodel_lock_long`` locked at 103.11 µs against 93.70 µs, ``intmodel_clock_step`` ran at 2360004531 Hz against 2360000002 Hz (+1.9 ppm), ``intmodel_no_holdoff`` gave 13 differing read-backs and failed the hold-off check, and with ``intmodel_lock_in_loss`` the model's ``lock`` fell 2030 ns after the last edge of the 2 µs stop, against 183 ns in the logic, and failed ``reference_loss``. The whole target took 37.4 CPU seconds, against 30.5 for the bench before the reference stops and the register cases on the same machine.
