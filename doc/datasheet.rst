muntin-loop datasheet
=====================

muntin-loop is a fractional-N charge-pump PLL for SKY130, delivered as hard IP. An LC oscillator with a 16-band MIM bank makes 2.31 to 2.42 GHz from a 100 MHz reference, at 1.8 V ±5 % and from −40 to 125 °C. A MASH 1-1-1 modulator dithers a multi-modulus divider between 20 and 28, so the channel N runs from 23.1 to 24.2 in steps of 2⁻²⁴ (5.96 Hz). Before the loop closes, the control logic picks the oscillator band by a binary search of divider counts, measures the oscillator gain at five forced control voltages and sets the pump current, so that the loop bandwidth stays at 1 MHz over process, supply, temperature and channel.

.. code-block:: text

    ref_clk ──►┌─────┐ up/dn ┌──────┐ icp ┌────────┐ vctrl ┌──────────┐     ┌─────────┐ clk_out_p/n
               │ pfd ├──────►│ pump ├────►│ filter ├──────►│ vco_core ├──┬─►│ cml_buf ├──────────►
          ┌───►└─────┘       └──▲───┘     └───▲────┘       │ vco_bank │  │  └─────────┘
          │      pump_dac ──────┘ opamp      ladder        └────┬─────┘  │  ┌─────────┐
          │      (16+code)·Iu                (5 taps)    coil_p │ coil_n └─►│ div_buf │
          │ fdiv ┌──────────────────────────────────────┐   (off-cell coil) └────┬────┘
          └──────┤ mmd: div23_tspc ► late ×2 ► cmos     │◄─────────────────────────┘
                 └───────────────▲──────────────────────┘
                             p[3:0]│  fdiv
                 ┌───────────────┴─────────────────────────────────────────────┐
    register bus │ pll_ctrl: mash111, freq_counter, cal_fsm, sequencer,        │ lock, err_*
    ────────────►│ lock_detect, regs                                           ├────────────►
                 └─────────────────────────────────────────────────────────────┘
      bias (beta multiplier with start-up) feeds vco_core, cml_buf, opamp and pump_ref

The analog blocks are hand-written SPICE on the kit's devices (``spice/``), and the control logic is synthesisable SystemVerilog (``rtl/``) placed and routed by the OpenROAD flow. The first 2/3 cell of the divider is drawn and extracted. Every other analog block is simulated from its schematic with junction areas and estimated wire loads, because it has no layout yet.

Summary
-------

Figures are the worst of the tt, ss and ff corners. The run behind each is named in the tables of `Results`_. The loop bandwidth is the open-loop unity-gain frequency; the closed-loop −3 dB bandwidth is higher.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - limit
     - source
   * - output frequency
     - 2.31 to 2.42 GHz, bands covering 2.116 to 2.567 GHz at tt
     - 2.31 to 2.42 GHz at every corner
     - schematic
   * - reference
     - 100 MHz
     -
     -
   * - loop bandwidth (open-loop unity-gain frequency) after calibration
     - 0.935 to 1.027 MHz
     - 0.8 to 1.2 MHz
     - model
   * - phase margin
     - 57.4° or more
     - at least 55°
     - model
   * - integrated jitter, 10 kHz to 40 MHz (estimate)
     - 1.45 ps rms
     - at most 2.0 ps
     - model
   * - lock time from enable, calibration included
     - 95.8 µs
     - at most 150 µs
     - model
   * - reference spur, slow corner with mismatch
     - −89.2 dBc
     - at most −40 dBc
     - schematic
   * - supply power, closed loop at tt
     - 18.37 mW
     - at most 50 mW
     - schematic
   * - supply
     - 1.71 to 1.89 V
     -
     -
   * - junction temperature
     - −40 to 125 °C
     -
     -

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - ``ref_clk``
     - in
     - 100 MHz reference, CMOS on vddd; the phase detector and the control logic use its rising edge
   * - ``rst_n``
     - in
     - active-low reset, asynchronous assertion; both clock domains leave reset on two edges of their own clock
   * - ``reg_write``, ``reg_address[4:0]``, ``reg_write_data[31:0]``
     - in
     - register write, taken on the rising edge of ``ref_clk``
   * - ``reg_read_data[31:0]``
     - out
     - read-back of the register addressed at the previous rising edge of ``ref_clk``
   * - ``lock``
     - out
     - the loop is locked (also in the status register); falls within 0.2 µs of the last edge of a stopped reference
   * - ``err_bank``, ``err_pump``, ``err_chan``
     - out
     - no band fits, pump code out of range, refused channel or mode
   * - ``clk_out_p``, ``clk_out_n``
     - out
     - CML output, differential, into 200 fF a side
   * - ``coil_p``, ``coil_n``
     - analog
     - tank nodes, to the coil outside the cell
   * - ``vdda``, ``vssa``
     - supply
     - oscillator, output and divider buffers, bias, pump, op-amp, filter and ladder
   * - ``vddd``, ``vssd``
     - supply
     - phase detector, divider and control logic

Registers
---------

Every register is 32 bits wide on a bus clocked by ``ref_clk``. A read takes one cycle: ``reg_read_data`` shows the register addressed at the previous rising edge, from a flip-flop. A register write must wait two reference cycles after ``rst_n`` rises.

.. list-table::
   :header-rows: 1

   * - address
     - name
     - fields
     - reset
   * - 0
     - mode
     - [2:0] mode code (see `Modes`_)
     - 1
   * - 1
     - integer (staged)
     - [4:0] integer part of N
     - 24
   * - 2
     - fraction (staged)
     - [23:0] fraction of N in units of 2⁻²⁴
     - 0
   * - 3
     - commit
     - a write applies both staged fields at once
     -
   * - 4
     - manual
     - [3:0] band, [12:8] pump code
     - 8, 11
   * - 5
     - gain G
     - [15:0] with 11 fraction bits
     - 17408 (8.5)
   * - 6
     - zone
     - [7:0] half-width of the band's fit zone in counts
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
     - [28:0] channel in use, integer above the 24-bit fraction
     - 24.0
   * - 10
     - result (read)
     - [3:0] band, [12:8] pump code
     -
   * - 16 to 20
     - bank steps (read)
     - [19:16] band measured, [15:0] count of its 4 µs window
     -
   * - 24 to 28
     - level counts (read)
     - [15:0] count of the 10 µs window at ladder level 0 to 4
     -

A channel outside 23.1 to 24.2, or one with a fraction in integer mode, is refused at the commit. ``err_chan`` is then set, the old channel is kept and the loop stays locked. A commit within 16 reference cycles of the last accepted one is held until they have passed, and it takes the staged word as it stands then. G and the zone are read at the start of each calibration. The state codes are 0 off, 1 BIAS, 2 FORCE, 3 BANK, 4 KVCO, 5 CLOSE, 6 LOCK, 7 hold (self-test) and 8 ERROR.

Modes
-----

.. list-table::
   :header-rows: 1

   * - code
     - mode
     - behaviour
   * - 0
     - off
     - bias, oscillator, pump and divider off
   * - 1
     - fractional (reset)
     - the whole sequence, the modulator dithers N
   * - 2
     - integer
     - the whole sequence with the modulator bypassed, so N is the integer part
   * - 3
     - manual
     - band and pump code from the manual register, no calibration; a restart goes to CLOSE
   * - 4
     - self-test
     - calibration, then the counts and codes stay readable and the ladder holds the hold level

A change of mode restarts the sequence at BIAS. An accepted channel commit restarts it at BANK, or at CLOSE in manual mode. A loss of lock restarts it at BANK.

A mode write in the same cycle as a held channel commit is judged against the channel that the commit leaves, and the commit against the mode in force. A refusal of either sets ``err_chan``, and a refusal wins over the clear of an accepted write in the same cycle.

Reference loss
~~~~~~~~~~~~~~

The control logic watches the reference from the divider's clock. When the reference stops, the pump is switched off at the fifth fdiv edge after the last reference edge (40 to 51 ns), but the phase detector keeps DN set, and the pump's DN leg goes on sinking a decaying current after ``pump_en`` falls, so the control voltage and the output keep falling. At the 19th fdiv edge (about 0.19 µs) ``lock`` falls. Both act while ``ref_clk`` has no edges. When the reference returns, the pump runs again and the sequence restarts at CLOSE with the band and pump code that it held, and ``lock`` rises again 11.15 µs after the return. A loss during BANK or KVCO restarts the calibration at BANK, because its count windows were corrupted. BIAS and FORCE pause and go on, and the self-test hold and ERROR stay as they are. A gap of two or more missing reference edges restarts at CLOSE even when it is too short to clear ``lock``. A single missing edge is not seen by the watchdog, but it can move the phase count by two and restart the sequence at BANK as a loss of lock.

The status register's lock bit is the sequencer's own, so for the three reference cycles between the reference's return and the restart it can read 1 while the ``lock`` pin is low.

Start-up sequence
-----------------

The sequence runs from the release of reset, one state after the other, on reference cycles of 10 ns.

.. list-table::
   :header-rows: 1

   * - state
     - action
     - cycles
   * - BIAS
     - bias and pump reference start, oscillator on
     - 200
   * - FORCE
     - ladder forces mid-level (vdd/2), divider held at 31
     - 100
   * - BANK
     - binary search of the band at mid-level, 5 steps of 50 settle and 400 count cycles
     - 2250
   * - KVCO
     - 5 ladder levels of 100 settle and 1000 count cycles, slope, pump code
     - 5508
   * - CLOSE
     - pump code set, ladder released, phase detector, pump and modulator on
     - 600
   * - LOCK
     - ``lock`` after 512 cycles in which the phase count moves by less than 2
     - 512

The pump code is round(G·N/s) − 16, where s = (−2c₁ − c₂ + c₄ + 2c₅)/10 is the least-squares slope of the five level counts. A band whose count lies more than the zone from the target ends the sequence in ERROR with ``err_bank``, and a code outside 0 to 31 with ``err_pump``. In ERROR the ladder forces mid-level and the pump is off until a register write restarts the sequence.

The band and pump code suit the die's temperature during the calibration. Calibrated at one end of the temperature range and run at the other, the loop can need a control voltage beyond the pump's range, where the pump's UP current falls, the phase error grows and the bandwidth leaves 0.8 to 1.2 MHz. A channel commit recalibrates, and should follow a large change of the die's temperature. The control logic reference (``doc/control_logic.rst``) gives the cycle-level detail.

Sequences
~~~~~~~~~

The sequences bench runs ``pll_ctrl`` in Icarus around a model of the analog loop at each corner's measured tuning, pump currents and filter (``make sequences``). The loop model has an ideal pump and a tri-state phase detector, and leaves out noise and the divider's delay (Control logic, section Sequences). The times below are from the release of reset, from the clean-clone ``.ci/run`` of commit da537fd (``signoff run signoff/pll.toml``), in which all 27 cases passed. They are the same at tt, ss and ff to within 0.02 µs, except where a row gives three figures.

.. list-table::
   :header-rows: 1

   * - sequence
     - events (µs)
     - end state
   * - cold start at 23.6
     - loop settled 83.11, 84.63 and 82.88 at tt, ss and ff, ``lock`` 91.77
     - LOCK
   * - fractional to integer (24) and back to 23.6
     - ``lock`` 91.77, lost 101.94, regained 193.70, lost 203.82, regained 295.56
     - LOCK, every modulus 24 in integer mode
   * - manual, the calibration's band and code
     - ``lock`` 14.14
     - LOCK
   * - self-test, hold level 4
     - hold 80.74
     - HOLD, read-back equal to the calibration's copy
   * - channel change 23.1 to 24.2 while locked
     - commit 91.94, ``lock`` regained 180.69
     - LOCK, mean modulus 24.2
   * - channel 24.3 while locked
     - refused at 91.94
     - LOCK held, ``err_chan``, 23.6 kept
   * - reference stopped for 25 µs while locked
     - stopped 91.90, ``lock`` lost 92.10 (92.09 at ff), back 116.91, regained 128.07
     - LOCK, the same band and code, restarted at CLOSE
   * - reference stopped for 25 µs in KVCO
     - stopped 40.67, back 65.68, ``lock`` 154.46
     - LOCK, restarted at BANK
   * - reset 1500 cycles into KVCO
     - reset 40.67, ``lock`` 132.65
     - LOCK

``lock`` rises 9176 or 9177 reference cycles after the release of reset, because the loop settles within CLOSE. A restart at BANK, after a commit or a reference lost during the calibration, locks 88.8 µs later, a restart at CLOSE after a reference lost in lock 11.15 µs after the return, and a change of mode, which restarts at BIAS, 91.8 µs later. The cold start at tt is drawn below.

.. figure:: plots/cold_start.png

   Cold start at channel 23.6 and tt, from the release of reset: state, control voltage and oscillator frequency (the control logic around the loop model, ``make sequences`` at commit e575ce3).

When CLOSE starts, vctrl overshoots to 1.733, 1.541 and 1.776 V at tt, ss and ff, because the loop acquires phase from an arbitrary error (see `Open items`_).

With the reference stopped while locked at 23.6, the output stands 0.212, 0.163 and 0.233 % under the channel 1 µs after the last reference edge at tt, ss and ff, against the 0.25 % of the holdover row, and ``lock`` falls 0.192, 0.192 and 0.182 µs after that edge. These figures are the loop model's, whose pump stops at once when ``pump_en`` falls. The whole transistor loop fails the 0.25 % 1 µs after the last reference edge at tt, ss and ff (a development run of the whole loop on transistors, schematic but for the extracted first divider cell, with the reference stopped; no bench of the project stops the reference on transistors). In the model the offset is the charge of the phase detector's held DN in the 40 to 51 ns before the pump is switched off. The loop model has no leakage on vctrl, so it gives the same offset 20 µs after the edge, and the drift that the varactor's and pump's leakage add in silicon is not simulated. After the return, vctrl peaks at 0.980, 0.752 and 0.923 V, far less than in a cold start, because the divider already runs the channel.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - vdda and vddd
     - 1.71 to 1.89 V (1.8 V ±5 %), both at the same voltage
   * - junction temperature
     - −40 to 125 °C
   * - reference
     - 100 MHz, rising edge used, see `Reference`_
   * - channel N
     - 23.1 to 24.2
   * - output load
     - 200 fF a side on ``clk_out_p`` and ``clk_out_n``

Results
-------

The corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low). Each figure below comes from the clean-clone ``.ci/run`` of commit da537fd (``signoff run signoff/pll.toml``, SIGNOFF OPEN on the six rows of the channel hop, spread spectrum and the oscillator's range margin that are not built yet, every other row met), unless its row names another run. The figures of the vco, pump, bias and model benches equal those of the run of commit fb2790e. A figure marked model comes from the phase-domain model fed by that corner's block runs in transistors, and the others are simulated by ngspice on the schematic with the first divider cell extracted. The logic's figures come from the routed block.

.. list-table::
   :header-rows: 1

   * - row of the specification
     - limit
     - tt
     - ss
     - ff
     - run
   * - lowest frequency covered (GHz)
     - at most 2.31
     - 2.116
     - 2.033
     - 2.194
     - vco
   * - highest frequency covered (GHz)
     - at least 2.42
     - 2.567
     - 2.471
     - 2.651
     - vco
   * - least overlap of adjacent bands (% of a step)
     - at least 20
     - 243.9
     - 180.8
     - 303.7
     - vco
   * - whole transistor loop locked at channel 23.6 (1 = yes)
     - 1
     - 1
     - 1
     - 1
     - loop
   * - settling of the phase error to ±50 ps (µs)
     -
     - 0.723
     - 0.670
     - 0.702
     - loop
   * - settling run locked, oscillator and divider as a fitted phase-domain model (1 = yes)
     - 1
     - 1
     - 1
     - 1
     - settle
   * - ten reference cycles started in lock, count errors
     - 0
     - 0
     - 0
     - 0
     - cycles
   * - ten reference cycles, correction of the right sign (1 = yes)
     - 1
     - 1
     - 1
     - 1
     - cycles
   * - model against the transistor loop on a 0.5 ns reference step (%)
     - at most 20
     - 2.25
     - 4.05
     - 2.93
     - loop
   * - lock time from enable, calibration included, worst channel (µs, model)
     - at most 150
     - 94.7
     - 95.8
     - 93.7
     - model
   * - loop bandwidth (open-loop unity-gain frequency) after calibration, lowest and highest over the channels (MHz, model)
     - 0.8 to 1.2
     - 0.954, 1.027
     - 0.935, 0.971
     - 0.970, 1.027
     - model
   * - phase margin, smallest over the channels (°, model)
     - at least 55
     - 60.3
     - 57.4
     - 61.4
     - model
   * - integrated jitter, 10 kHz to 40 MHz, worst channel (ps rms, model estimate)
     - at most 2.0, stretch 1.5
     - 1.16
     - 0.99
     - 1.45
     - model
   * - reference spur, ten mismatch samples, worst (dBc)
     -  at most −40
     -
     - −89.2
     -
     - pump
   * - reference spur of the locked loop (dBc)
     - at most −40
     - −92.8
     - −97.3
     - −92.1
     - loop
   * - supply power in the closed loop (mW)
     - at most 50 at tt
     - 18.37
     - 16.36
     - 20.58
     - loop
   * - fractional spur at channel 24 + 2⁻¹⁰ (dBc, model, stretch)
     - at most −50
     - −45.9
     - −45.3
     - −42.5
     - model

The stretch rows gate nothing. The fractional spur misses its stretch goal at every corner, and the jitter meets its stretch goal.

.. list-table::
   :header-rows: 1

   * - block figure
     - budget
     - tt
     - ss
     - ff
     - run
   * - CML output swing (mV p-p differential), in the highest band, read in the first 10 ns after the oscillator starts; the settled swing is lower, and lower still in the lower bands
     - at least 400
     - 2040
     - 1889
     - 1901
     - vco
   * - largest thin-oxide varactor gate voltage (V)
     - at most 1.95
     - 1.766
     - 1.621
     - 1.897
     - vco
   * - oscillator gain at mid-level (MHz/V)
     -
     - 101.6
     - 102.8
     - 100.3
     - vco
   * - oscillator phase noise at 1 MHz (dBc/Hz, model estimate)
     -
     - −124.7
     - −123.1
     - −119.6
     - model
   * - divider, every modulus 16 to 31 (GHz)
     - at least 2.75
     - 3.95
     - 3.10
     - 4.80
     - div
   * - bias start to 5 % of final (µs)
     - at most 2
     - 0.140
     - 0.274
     - 0.144
     - bias
   * - band and pump code chosen at channel 23.6
     -
     - 6, 11
     - 2, 14
     - 9, 8
     - loop
   * - static phase offset over the modulator's pattern (ps)
     - within ±100
     - −9.2
     - +10.0
     - −10.4
     - loop

.. list-table::
   :header-rows: 1

   * - control logic, routed (ns)
     - limit
     - slow
     - fast
     - run
   * - fdiv period timed
     - at most 7.4
     - 7.400
     - 7.400
     - flow
   * - worst setup slack, 5 % derate
     - at least 0
     - +0.461
     - +3.666
     - flow
   * - worst hold slack
     - at least 0
     - +0.226
     - +0.113
     - flow
   * - violations after detailed routing, antenna included
     - 0
     - 0
     -
     - flow

The logic bench (cocotb on Icarus) ran its 27 cases with no failure, and the reset test left no output unknown. The sequences bench ran its 27 cases with no failure (rows sequences_bench, cold_start_lock, ref_loss and holdover, see `Sequences`_ and `Reference loss`_).

Crossings
~~~~~~~~~

Each block's shortest bench, the model bench and the settling run were also run once at four crossings of the operating ranges, outside CI (``make crossings`` on commit cfc6efd, and again with the same figures on commit 43d5653): ss_cold (ss, 1.71 V, −40 °C, passives high), ff_hot_low (ff, 1.71 V, 125 °C, passives low), ss_passives_low (ss, 1.71 V, 125 °C, passives low) and ff_passives_high (ff, 1.89 V, −40 °C, passives high). The corner crossings reference (``doc/crossings.rst``) gives every figure and the block budgets.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
     - run
   * - lowest and highest frequency covered (GHz)
     - 2.31, 2.42
     - 2.071, 2.544
     - 2.177, 2.599
     - 2.206, 2.653
     - 2.027, 2.482
     - vco
   * - least band overlap (% of a step)
     - at least 20
     - 219.8
     - 222.2
     - 241.9
     - 214.5
     - vco
   * - settling run locked (1 = yes)
     - 1
     - 1
     - 1
     - 1
     - 1
     - settle
   * - lock time from enable (µs, model)
     - at most 150
     - 95.6
     - 93.8
     - 93.9
     - 95.7
     - model
   * - loop bandwidth (open-loop unity-gain frequency) after calibration, farthest from 1 MHz (MHz, model)
     - 0.8 to 1.2
     - 0.958
     - 0.960
     - 0.956
     - 0.819
     - model
   * - phase margin, smallest (°, model)
     - at least 55
     - 58.5
     - 60.8
     - 61.0
     - 56.9
     - model
   * - integrated jitter, worst channel (ps rms, model estimate)
     - at most 2.0
     - 1.09
     - 1.37
     - 1.31
     - 1.18
     - model
   * - divider, every modulus 16 to 31 (GHz)
     - at least 2.75
     - 2.85
     - 4.20
     - 3.10
     - 4.85
     - div

Every row is met at every crossing. The jitter row comes from the model bench after the phase noise estimate was made to space its kicks on the tank's own period (``make crossings BENCHES=model`` on commit aa4a3c3). The first runs read 3.22 ps at ff_hot_low, because the kicks left a quarter of the cycle unsampled there.

Jitter by source
~~~~~~~~~~~~~~~~

Each term is the model's estimate at the channel with the largest sum, from the same run. ngspice has no periodic noise analysis and its devices are silent in a transient, so every term is built from simulated sensitivities and device noise (``.noise``), never from the jitter of a noiseless run.

.. list-table::
   :header-rows: 1

   * - term (ps rms, 10 kHz to 40 MHz)
     - tt
     - ss
     - ff
   * - modulator, both sidebands
     - 0.98
     - 0.68
     - 1.26
   * - modulator folded by the pump's nonlinearity
     - 0.26
     - 0.45
     - 0.39
   * - oscillator
     - 0.08
     - 0.12
     - 0.30
   * - pump current
     - 0.54
     - 0.51
     - 0.53
   * - R1 and R3
     - 0.09, 0.09
     - 0.09, 0.10
     - 0.07, 0.07
   * - divider buffer edges
     - 0.09
     - 0.14
     - 0.01
   * - sum
     - 1.16
     - 0.99
     - 1.45
   * - channel
     - 23.7
     - 23.6
     - 23.7

The divider's 2/3 cells and the phase detector are not in the sum, and the divider's output edge moves with the modulus by 2.2 to 3.8 ps, which the spur model does not yet hold (see `Open items`_).

Bench cost
~~~~~~~~~~

The ten-cycle and model benches were profiled at tt from the CPU that each prints by run (``python3 scripts/bench_cpu.py --parts``). The runs are ``signoff sim signoff/pll.toml cycles --corner tt`` and ``... model --corner tt`` on commit 8a4e2b9 and the same ten-cycle bench on commit 464a936, which prints its alignment run apart, all on the schematic with the first divider cell extracted and on a machine whose eight cores were busy.

.. list-table::
   :header-rows: 1

   * - ten-cycle bench, run
     - CPU minutes, 8a4e2b9
     - CPU minutes, 464a936
   * - calibration (four band counts, five levels)
     - 3.49
     - 3.49
   * - alignment run, 30 ns
     - 0.44 with the rest
     - 0.32
   * - ten cycles early, on time and late
     - 1.21, 1.25, 1.16
     - 1.17, 1.19, 1.16
   * - rest
     -
     - 0.02
   * - total
     - 7.55
     - 7.35

.. list-table::
   :header-rows: 1

   * - model bench, run
     - CPU minutes, 8a4e2b9
   * - tuning points (31 in 13 decks)
     - 1.62
   * - pump currents, filter
     - 0.13, 0.02
   * - running tank's load
     - 0.54
   * - static charge sweep, pattern
     - 1.11, 1.47
   * - pump noise, oscillator noise
     - 0.02, 1.09
   * - model and the rest
     - 0.19
   * - total
     - 6.19

Every printed figure of the ten-cycle bench on commit 464a936 equals that of 8a4e2b9 but the CPU, which moved within the machine's spread. Its runs now save only the vectors that the bench reads, which makes each ten-cycle record 1.17 MB in place of 1.87 MB and costs no measurable CPU. Apart from a few nanoseconds of margin at the ends of the alignment and ten-cycle runs, every stretch of every run is read by a printed figure, and every change of the decks' numerics that was tried moved a figure by more than its last digit (see the design failures, section Planted faults and the cost of the ten-cycle and model benches), so neither bench was shortened. The ss and ff corners of these two benches were not rerun.

The planted faults were run with ``signoff sim`` on patched copies, not by ``signoff run``. Each faulted row failed.

.. list-table::
   :header-rows: 1

   * - fault, bench (commit)
     - figure
     - tt
     - ss
     - ff
   * - pump_sign, settling run (ab43dda)
     - locked, CPU minutes
     - 0, 5.88
     - 0, 5.47
     - 0, 6.08
   * - pump_sign, ten cycles (tt 8a4e2b9, ss and ff ab43dda)
     - sign_ok, CPU minutes
     - 0, 7.60
     - 0, 6.10
     - 0, 8.13
   * - filter_c2, model (8a4e2b9)
     - pm_deg, CPU minutes
     - 31.47, 5.71
     -
     -

pump_sign is aimed at the settling run's lock_settle, which now reports a loop that has slipped as not locked. Over the three corners it costs 17.43 CPU minutes there against 21.83 on the ten-cycle bench. The clean settling run at tt on commit ab43dda gave every figure of 8a4e2b9.

Divider
~~~~~~~

The divider (``mmd``) is a chain of four 2/3 cells clocked by ``div_buf``. The first cell is the drawn TSPC cell ``div23_tspc``, simulated from its capacitance-extracted layout. The second and third cells are ``div23_late``, a TSPC cell with the logic of the static cell, whose state flop reads p through its own registered ``mod_out``. The last cell is the static ``div23_cmos``, because its clock can rest low for two out1 periods. Each p bit is taken on the rise of ``mod2`` by a master latch without a keeper, which holds only while ``mod2`` is high, and a slave latch held by a weak inverter. ``fdiv`` is ``mod0`` through two inverters. Every block but the first cell is simulated from its schematic.

.. list-table::
   :header-rows: 1

   * - part
     - transistors
   * - first cell, ``div23_tspc``
     - 34
   * - second and third cells, ``div23_late``
     - 2 × 30
   * - last cell, ``div23_cmos``
     - 46
   * - p capture, four bits and the clock inverter
     - 42
   * - fdiv inverters
     - 4
   * - divider
     - 186

The three static cells and the capture with keepers on both latches that this chain replaces had 242 transistors, and every MOS device of ``pll_analog`` falls from 453 to 397. The div bench gives the figures below before (commit 8a4e2b9) and after the change (commit 291d043, whose bench gave the same figures at tt on commit 873ccf4). p_margin is the time left to the modulator beyond its own 5 ns at modulus 16, so a larger figure is better. The runs at ss and ff of commit 8a4e2b9 were made on an export of that commit on the same machine.

.. list-table::
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - every modulus 16 to 31 (GHz, at least 2.75)
     - 3.95
     - 3.95
     - 3.10
     - 3.10
     - 4.85
     - 4.80
   * - fdiv delay from the clock edge (ps)
     - 198.82
     - 198.83
     - 262.99
     - 262.94
     - 156.30
     - 156.30
   * - fdiv movement with the modulus (ps)
     - 2.82
     - 2.82
     - 3.81
     - 3.82
     - 2.20
     - 2.20
   * - p margin (ns)
     - 0.233
     - 0.369
     - 0.300
     - 0.483
     - 0.182
     - 0.290
   * - bench CPU (minutes)
     - 2.37
     - 1.71
     - 2.00
     - 1.65
     - 2.21
     - 1.88

At ff_hot_low the div bench gives 4.20 GHz, as it did on commit cfc6efd, with a delay of 193.91 ps, a movement of 2.81 ps and a p margin of 0.351 ns (``make crossings CROSSINGS=ff_hot_low BENCHES=div`` on commit 873ccf4). Its foot takes the operating point from a transient there (``transient_op = 1``), so the counter starts at a modulus of 20 and the short runs judge 20, 21 and 22. A deck written by the bench's own deck writer at 1.8 GHz, under the lowest frequency that the oscillator covers at any corner, counted every modulus from 16 to 31 in turn at ff_hot_low (run by hand on commit 291d043, started from ngspice's true gmin stepping). The tspc bench, whose files did not change, gives 4.00 GHz at tt with 5.85 GHz at modulus 2 (``signoff sim signoff/div23_tspc.toml tspc --corner tt``).

The whole transistor loop at tt locks with every row met (``signoff sim signoff/pll.toml loop --corner tt``). The figures below, by the names that the bench prints, compare the run of commit 8a4e2b9 with that of commit 291d043 on the same machine under a similar load of other work. Every other figure was printed the same by both runs, apart from the CPU of two runs shorter than a second. CPU figures move with the load on the machine.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - ``loop_cpu_min``
     - 21.72
     - 16.21
   * - ``cpu_min_per_us``
     - 11.43
     - 8.53
   * - ``cpu_min``
     - 26.52
     - 20.64
   * - ``cal_cpu_min``
     - 3.59
     - 3.14
   * - ``settle_us``
     - 0.737
     - 0.723
   * - ``residual_rms_ps``
     - 2.10
     - 2.19
   * - ``phase_offset_ps``
     - −9.8
     - −9.9
   * - ``step_jump_ps``
     - −492.6
     - −491.3
   * - ``vctrl_change_mv``
     - 0.184
     - −0.093
   * - ``pump_net_ua``
     - −0.185
     - −0.144
   * - ``offset_tail_ps``
     - −7.4
     - −5.7
   * - ``settled_offset_ps``
     - −2.5
     - −4.2
   * - ``residual_mean_ps``
     - −433.7
     - −433.8
   * - ``step_us``
     - 0.357
     - 0.353
   * - ``step_err_pct``
     - 3.35
     - 1.72
   * - ``loop_sink_ua``
     - 0.004
     - 0.049
   * - ``ripple_mv``
     - 0.0795
     - 0.0459
   * - ``spur_dbc``
     - −87.8
     - −92.6
   * - ``power_mw``
     - 18.40
     - 18.37
   * - ``vdum_mv``
     - 8.6
     - 8.5
   * - ``modulus_mean``
     - 23.6032
     - 23.6064
   * - ``vctrl_end_v``
     - 0.8852
     - 0.8853

At ss and ff the loop bench of commit 291d043 also locks with every row met, with ``step_err_pct`` at 2.71 and 3.01 %, ``power_mw`` at 16.36 and 20.58, ``spur_dbc`` at −96.4 and −92.3 and ``loop_sink_ua`` at 0.023 and 0.031. Its closed-loop run cost 14.83 and 20.43 CPU minutes (7.80 and 10.75 a simulated µs) and the whole bench 19.15 and 25.21. The loop bench of commit 8a4e2b9 was not run at ss or ff on this machine, so these have no paired figure before the change.

The ten-cycle bench at tt gives a count error of 0 and the right sign, with the control voltage moving by −11.338 and 11.070 mV for the early and late divider against −11.306 and 11.064 mV before, and 6.93 CPU minutes against 7.55 (``signoff sim signoff/pll.toml cycles --corner tt``, commits 291d043 and 8a4e2b9). At ss and ff it gives a count error of 0 and the right sign as well, in 6.57 and 7.81 CPU minutes (commit 291d043).

Integration
-----------

Supplies
~~~~~~~~

Both supplies must follow the same 1.8 V ±5 % rail, because the ladder's levels and the pump's unit current are both set by vdda and track each other. The whole transistor loop at tt, locked at channel 23.6, draws the currents below over its last 0.8 µs (``make loop`` on a fresh clone of commit 442d990, schematic with the first divider cell extracted). The control logic's own supply is not in this figure, since the loop bench runs the modulator in co-simulation. Its budget is 1 mW.

.. list-table::
   :header-rows: 1

   * - supply
     - current (mA)
     - power (mW)
   * - vdda
     - 9.74
     - 17.53
   * - vddd
     - 0.48
     - 0.87

The oscillator core and the CML buffer take most of vdda (9.28 and 7.15 mW at tt in the vco bench). The pump, op-amp, pump reference and bias draw 876, 753 and 1044 µA at tt, ss and ff (pump_dc bench, ``make review-runs`` on commit 159bb76). vdda should come from a quiet regulator of its own, because supply noise on the tank's bias moves the oscillator within the loop's bandwidth, and the benches hold ideal supplies.

Coil
~~~~

The tank's coil is placed outside the drawn cell, between ``coil_p`` and ``coil_n``. The design assumes a differential coil of about 1.6 nH with a Q of 10 at 2.37 GHz and about 50 fF of oxide capacitance from each end to a lossy substrate (``spice/coil.spice``, ideal elements, because the kit has no coil). Its centre tap is left open, because the complementary core sets its own common mode. The coil holds about 2.8 pF of tank capacitance at 2.37 GHz. More inductance or wiring capacitance than this moves every band down, and the highest band reaches 2.42 GHz with 51 MHz to spare at ss (2.471 GHz, vco bench), so the coil's inductance and the tank's capacitance together may rise by at most about 4 %. The coil should be kept away from other inductors and clock lines, and its leads kept short and symmetric.

Output
~~~~~~

``clk_out_p`` and ``clk_out_n`` come from a CML buffer that swings 1889 to 2040 mV peak-to-peak differential into 200 fF a side (vco bench), in the highest band, read in the first 10 ns after the oscillator starts; the settled swing is lower, and lower still in the lower bands. A heavier load slows its edges and lowers the swing. The output must be taken as valid only while ``lock`` is asserted, because it runs at the calibration's frequencies during the sequence.

Reference
~~~~~~~~~

The phase detector uses the rising edge of ``ref_clk`` only. The benches drive it through a kit inverter from a source with 40 ps edges. The loop passes the reference's jitter to the output unchanged in seconds within its bandwidth, with at most 1.34 dB of peaking near 0.4 MHz (model, every channel at ff, loop tables of ``make loop-tables`` on commit a802875). The IP's own jitter is 1.45 ps rms at worst, so a reference with at most 1.1 ps rms of jitter from 10 kHz to 40 MHz keeps the output within the 2 ps limit. The output's frequency error is the reference's.

Control logic timing
~~~~~~~~~~~~~~~~~~~~

The register bus must run on ``ref_clk``. The routed logic is constrained with 3 ns of delay outside the block on the register inputs and on ``reg_read_data`` and the flags, 0.5 ns of minimum input delay, inputs driven by a sky130_fd_sc_hd__buf_2 and 20 fF on every output. ``rst_n`` may be asserted at any time, and its release must reach the logic with at least two reference cycles before the first register write. The flags are registered on ``ref_clk``.

Integration model
~~~~~~~~~~~~~~~~~

``rtl/model/muntin_pll_model.sv`` is a behavioural model of the whole IP for system simulations, with the hard IP's pins and registers and a parameter ``CORNER`` that picks the tt, ss or ff tables. It follows the control logic's registers, refusals and restarts, and calibrates with the logic's arithmetic on the corner's tuning table. It asserts ``lock`` when the phase-domain model's lock time for the channel has passed, and then runs ``clk_out_p`` and ``clk_out_n`` at exactly N times the reference, with no jitter or dither. The clock is held (p low, n high) while ``lock`` is low. The supply and coil pins are present but not read.

When the reference stops, the model clears ``lock`` 185 ns after the last reference edge, within one reference period of the logic's 183 ns, and restarts as the logic does on its return: at CLOSE with the held codes from CLOSE or LOCK, at BANK from BANK or KVCO.

``make model-test`` runs it beside ``pll_ctrl`` in Icarus. At commit 34918e1 all 1120 register reads of each corner agreed with the logic, mode writes on a held commit's cycle in both orders among them, the lock time at 23.1, 23.6 and 24.2 lay within 0.04 % of the phase-domain model's (93.0 to 95.6 µs), and the clock was within 0.2 ppb of the channel. After a reference loss the model relocks 1.3 to 4.0 µs later than the logic, because it adds the settling from mid-level vctrl. The model's lock time adds the settling after the states, where the logic overlaps it with CLOSE, so the model asserts ``lock`` 1.2 to 3.8 µs after the logic does in the sequences bench. The integration model reference (``doc/integration_model.rst``) gives its parameters, its limits and how to compile it.

Plots
-----

.. figure:: plots/tuning_curves.png

   The 16 bands over the control range at tt, ss and ff, with 2.31 to 2.42 GHz shaded (vco bench, clean-clone ``.ci/run`` of commit fb2790e, schematic with the first divider cell extracted as the load).

.. figure:: plots/lock_transient.png

   The whole transistor loop at tt and channel 23.6, from the preset with a 0.5 ns reference step at 0.35 µs. The phase error is drawn about the loop's static offset over the modulator's pattern (−9.8 ps), so lock reads as zero, beside the model started from the transistor state at the step (``make loop`` on a fresh clone of commit 442d990).

.. figure:: plots/phase_noise.png

   Output phase noise by source at tt and the worst channel (model estimate, clean-clone ``.ci/run`` of commit fb2790e).

.. figure:: plots/div23_tspc_layout.png

   The drawn first 2/3 cell of the divider, 17.3 by 11.2 µm (``make layout-png``).

.. figure:: plots/pll_ctrl_layout.png

   The routed control logic, metal layers only (``make flow-png`` after the flow of commit 5fa2e2c).

Open items
----------

Every row of the specification is met at tt, ss and ff. Every row is met at the four crossings too. The items below stand in ``signoff/pending``, each with its figures and runs there.

.. list-table::
   :header-rows: 1

   * - item
     - state
   * - oscillator noise estimate
     - the estimate reads high: it counts the flicker part twice near 1 MHz (2.6 dB at ff_hot_low, 5.6 dB at ff in the oscillator term), and its kicks carry an integration error of the size of the sensitivity's mean
   * - pump matching at the crossings
     - UP and DN differ by up to 4.62 % at ff_hot_low and 2.33 % at ss_cold against the 2 % budget, while the charge slopes at the loop's own code agree within 1.11 %
   * - lock flag
     - ``lock`` rises on any frequency error under 0.39 %, because it asks only that the phase count moves by less than 2 in 512 cycles (DR-41)
   * - overshoot at CLOSE
     - vctrl peaks at 1.733, 1.541 and 1.776 V at tt, ss and ff while the loop acquires phase, in the loop model (DR-42)
   * - holdover drift
     - the output falls beyond the 0.25 % of the holdover row within 1 µs on transistors, because the DN leg keeps sinking after ``pump_en`` falls; the loop model, which stops the pump at once, meets it. The loop model has no leakage on vctrl, so the drift of the output over a long reference loss is not simulated
   * - oscillator range margin
     - the range is not yet re-centred for the tank's wiring: fmax is 2.471 GHz at ss without wire load, against the 2.495 GHz that keeps 3 % over the range (DR-47)
   * - model at the crossings
     - the model's agreement with the transistor loop reads 20.44 % at ss_cold against 20 (DR-53)
   * - channel hop and spread spectrum
     - not built; every commit recalibrates from BANK, and the output has no spread
   * - varactor load
     - the running tank loads vctrl with 2.11 to 2.47 pF, so C3 with it is 0.58·C2 against the planned 0.2·C2, and the filter's poles sit at 3.5 and 21.5 MHz at tt
   * - oscillator gain flatness
     - the local gain within 0.2 V of mid-level is +5.3 % off the five-level slope at ff and −8.5 % at ff_passives_high, against a budget of 5 %
   * - varactor stress
     - the thin-oxide gates see at most 1.897 V at ff against 1.95 V, and the start-up transient was recorded only at tt
   * - oscillator power
     - vco_core draws 9.28 mW and cml_buf 7.15 mW at tt, against block budgets of 9 and 7 mW
   * - calibration
     - the count runs of the loop bench read the oscillator before its bias has fully settled at ss, and up to three decisions of the calibration lie within one count plus that uncertainty of their bounds. The loop, settling and ten-cycle benches each run an operating point, the band search's count runs (140 ns, then 16 ns) and five level runs (100 ns each, 320 ns at mid-level), on the top without the divider, the phase detector, the pump and the pump DAC. The count runs cost 1.72, 1.60 and 1.68 CPU minutes at tt, ss and ff against 3.20, 3.16 and 3.79 with those three cells (``make cal-check`` on commit 08df3c1 and ``make calibration`` on commit 8a4e2b9, schematic, two runs side by side on the shared machine)
   * - jitter terms
     - the divider's 2/3 cells and the phase detector are not in the jitter sum, and the fdiv edge's movement with the modulus (2.2 to 3.8 ps) is not in the spur model
   * - dummy node
     - v(vdum) − v(icp) reaches −32.9 mV at ss and 1.3 V in a development deck, against 30 mV
   * - CI cost
     - CI took 69.2 minutes of wall time on 8 cores against the design review's 45 and 237.4 CPU minutes of benches against 200, and the loop bench 21.8 to 28.9 CPU minutes a corner against 20
