Integration model
=================

``rtl/model/muntin_pll_model.sv`` is a behavioural SystemVerilog model of the whole IP, the control logic ``pll_ctrl`` with the analog loop around it, for system simulations in place of the hard IP. It has the hard IP's pins and registers and runs the same sequence of states with the lengths set in ``rtl/pll_pkg.sv``, which it imports. It is not synthesisable.

Operation
---------

The registers behave as in the control logic (Control logic, sections Registers and Channel word in the fdiv domain). A read shows the register addressed at the previous rising edge of ``ref_clk``. A commit within 16 reference cycles of the last accepted one is held until they have passed. A channel outside 23.1 to 24.2, or a fraction in integer mode, is refused with ``err_chan`` while the old channel and ``lock`` are kept. A change of mode restarts the sequence at BIAS, and a commit restarts it at BANK, or at CLOSE in manual mode.

The calibration is worked out from the corner's tuning table with the arithmetic of the logic, which ``muntin.calibration`` copies. Each bank step and level count is the table's frequency counted over its window with the divider held at 31, so the bank steps, level counts, band, pump code, ``err_bank`` and ``err_pump`` read back as the logic would read them on an oscillator that runs at the table. The registers are updated as each step of BANK and KVCO ends. G and the zone are read 24 cycles into BANK, within a cycle of the logic's reading, so a gain that puts the code outside 0 to 31 gives ``err_pump`` and ERROR at the end of KVCO.

``lock`` is asserted when the lock time of the phase-domain model has passed since BIAS was entered. That time is the sum of the package's state lengths, LOCK included, and the settling of the model loop from mid-level vctrl at the channel (``muntin.looptable.LoopTable.lock_time``, the lock time of the model bench). The settling is tabulated at channels 23.1 to 24.2 in steps of 0.1 and interpolated linearly between them. In manual mode the manual band must reach the channel somewhere on its five ladder levels, or the model never asserts ``lock``.

From ``lock`` on, ``clk_out_p`` and ``clk_out_n`` run complementary at N times the reference, where N is the channel word in use (its integer part in integer mode). Every edge is placed at its own multiple of the half period from the first, so the mean frequency is exact and only single edges are rounded to the femtosecond. Before lock, and whenever ``lock`` is low, ``clk_out_p`` is held low and ``clk_out_n`` high. With ``CLOCK_IN_CALIBRATION`` set, the clock also runs during the sequence at the table's frequency for the band and ladder level being forced (BIAS, FORCE, BANK, KVCO, hold and ERROR), and at the channel, limited to the band's range, in CLOSE.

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
     - status flags, also in the status register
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

Limits of the model
-------------------

The output clock has no jitter, no phase noise, no spurs and no dither from the modulator. Its frequency steps to the channel when ``lock`` rises, and the model never loses lock by itself, so a slip and its restart are not modelled. The supplies and the coil pins are not read. The settling is tabulated at the reset values of G and the zone, so a changed gain moves the pump code but not the lock time. The states take exactly the package's lengths, while the logic's band decisions and arithmetic lengthen BANK and KVCO by a few cycles (Control logic, section Sequence). In the bench at tt and 23.6 the logic entered KVCO 4 and CLOSE 12 reference cycles after the model, and a status read in those cycles shows the model one state ahead. Every count is the table's count, whereas the logic on silicon can count one fdiv edge more or less in a window.

Compiling
---------

The model needs the package and the generated include beside it::

   iverilog -g2012 -I rtl/model rtl/pll_pkg.sv rtl/model/muntin_pll_model.sv <system files>

The timescale is 1 ns / 1 fs. The include ``rtl/model/muntin_pll_model_tables.svh`` holds the tuning, the counts and the settling of each corner. It is written by ``make model-tables`` (``scripts/model_tables.py``) from the loop tables in ``tests/cases/loop``, and ``make model-test`` fails when it differs from what the tables give.

The model also builds in Verilator 5.046 with ``--binary --timing -Wno-fatal``, which warns of the package's missing timescale and of the clock's computed delay. ``make model-verilator`` runs the model alone there at tt from reset, at the reset channel 24.0, and prints its figures without judging them. At commit e147779 it locked 93.983 µs after the release of reset (93.95 µs in the phase-domain model), with the clock 0.3 ppb below 2.4 GHz, as in Icarus. The bench itself runs in Icarus only.

Bench
-----

``make model-test`` runs ``tests/model/muntin_pll_model_tb.sv`` in Icarus at each corner, then judges its log in Python (``benches/intmodel.py``, ``muntin/intmodel.py``). The bench drives ``pll_ctrl`` and the model from one register port. The logic's fdiv comes from a behavioural oscillator at the same tuning table. During each count its period is set so that the window holds exactly the table's count. With the loop closed, fdiv follows 3 ns after each reference edge when the band reaches the channel, which the logic reads as lock. The bench judges the following:

- Every address, 0 to 31, is read from both at 20 points: after reset, after writes to every configuration register (a hold level out of range and an unknown mode included), after a refused and an accepted commit, in lock at 23.1, 24.2, 23.6 and after a held commit, after a refused integer mode and a refused channel in lock, in ERROR with zone 0 and with G at 0xFFFF, straight after a reset in KVCO, in lock in integer and manual modes, after a commit in manual mode, in self-test's hold state and off. Every read must agree exactly, the status word, the result and the counts included. The channel in use inside both must also agree on each of 40 cycles around two commits 3 cycles apart, and the second must be applied exactly 16 cycles after the first.
- The model's lock time from the release of reset at 23.1, 23.6 and 24.2 must lie within 5 % of ``LoopTable.lock_time``.
- The rising edges of ``clk_out_p`` over 2 µs after lock must give the channel word's frequency within 1 ppm, with ``clk_out_n`` low at each of them, and no rising edge may come while ``lock`` is low.
- A refused channel and a refused integer mode keep the channel and ``lock``, zone 0 ends in ERROR with ``err_bank``, G = 0xFFFF ends in ERROR with ``err_pump``, and a reset in KVCO returns both to BIAS with the reset values. Manual mode locks with the calibrated codes and restarts at CLOSE on a commit, self-test ends in the hold state without lock, and a model with ``CLOCK_IN_CALIBRATION`` set runs at the table's frequency of the second level during KVCO and at the channel in lock, each within 1 ppm.

Three planted faults must each fail a shorter run of the bench at tt (lock at 23.6 and the held commit): ``intmodel_lock_long`` locks 937 cycles (10 %) late, ``intmodel_clock_step`` places each clock edge a rounded half period after the last, and ``intmodel_no_holdoff`` applies every commit at once.

Results
-------

The figures below are from ``make model-test`` at commit 70b295e, with the behavioural model in Icarus and the lock time of the phase-domain model. The model's lock time includes the three cycles of the reset synchroniser and the OFF state, and the settling rounded up to whole reference cycles.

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

At each corner the 640 register reads agreed with the logic, with no mismatch, and every check of operation passed. The output clock was within 0.2 ppb of the channel word's frequency at 23.1, 23.6, 24.2 and 24.0 (integer and manual modes) at every corner, where the measurement resolves about 0.5 ppb. The faults failed the bench: ``intmodel_lock_long`` locked at 103.11 µs against 93.70 µs, ``intmodel_clock_step`` ran at 2360004531 Hz against 2360000002 Hz (+1.9 ppm), and ``intmodel_no_holdoff`` gave 13 differing read-backs and failed the hold-off check. The whole target took 26.7 CPU seconds, and between 27 and 37 in earlier runs of the same bench on the shared machine.
