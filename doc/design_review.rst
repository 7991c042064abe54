Design review
=============

The plan was reviewed before design work by reading it against the requirements and working concrete cases through it. Each finding below was shown by a failing case, and the design carries its fix. A second reading of the plan added the cases R2-1 to R2-5. Runs marked "not built" come with the logic, the model or the settling benches.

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
     - ``filter`` bench (.ac at every corner, prints fz_khz, fp2_mhz, fp3_mhz). The phase_margin row of the model is not built.
   * - DR-2
     - Taps at 4/12 to 8/12 of vdd span 0.6 V, so at 80 MHz/V the five 10 µs counts span 15.5 and the slope error reaches 15.5 %.
     - major
     - Taps at 2/8 to 6/8 of vdd and about 100 MHz/V, a span of about 29 counts.
     - ``vco`` bench prints kvco_mhz_v and span_counts at every corner. The bandwidth row of the model and the logic case with a known gain are not built.
   * - DR-3
     - The modulator term alone is 0.87 ps at typical and 1.53 ps at the fast corner, and folding by a 2 % pump mismatch adds 0.35 ps that the budget left out.
     - major
     - Each term is budgeted at each corner with fc at its bounds, and the noise sum includes folding from the measured pump mismatch.
     - Not built (model jitter row). ``pump_dc`` prints the UP/DN mismatch that the folding term will use.
   * - DR-4
     - About 350 transistors at 20 CPU minutes per simulated µs make a 3 µs loop run cost 60 to 80 minutes, so the loop row would time out.
     - major
     - Loop run of at most 2.5 µs with a 90 minute limit, lean 2/3 cells after the first, device bypass.
     - ``loop`` bench prints cpu_min_per_us, which the README records.
   * - DR-5
     - A lock window that passes 127 to 129 edges never sees a steady offset under 1/128, so ``lock`` stays set while the loop slips a cycle every 2.3 µs.
     - major
     - A running phase count of reference minus fdiv edges, fdiv counted in Gray code in its own domain. A movement of 2 clears ``lock`` and restarts calibration.
     - Not built (logic bench cases).
   * - DR-6
     - Channel 28.3 in manual mode gives p = 16, which wraps to 0 and divides by 16.
     - major
     - The register block refuses channels outside 23.1 to 24.2, p saturates at 0 and 15, and a manual-mode restart goes to CLOSE.
     - Saturation of p is in the modulator and its Icarus test. The register cases are not built.
   * - DR-7
     - With the design point at code 16 the gain can drop by only 16 % before a valid slow corner stops with ``err_pump``.
     - major
     - Design point at code 11, near the geometric middle of 16 and 47 units.
     - ``pump_dc`` prints the pump current at codes 0, 11 and 31. The model's code at each corner is not built.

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
     - Not built (model jitter row).
   * - R2-2
     - The agreement figure divides the rms difference over 1 µs by the step, so a transistor loop with half the modelled bandwidth reads about 16 % and passes the 20 % row.
     - major
     - The rms difference is divided by the rms of the transistor loop's own phase-error response over the same window, which reads about 40 % for that case.
     - Not built (agreement bench).
   * - R2-3
     - The varactors load the control node with more than the whole of C3. The vco bench (schematic, signoff sim) measures 1.44 pF at the typical corner (1.08 pF slow, 2.08 pF fast) against 0.36 pF planned for all of C3.
     - major
     - The filter impedance was lowered 2.5 times (R1 = 6 kΩ, Icp = 253 µA at code 11, C1 = 185 pF, C2 = 4.4 pF). The load is still about 0.4 of C2, so fp2 falls to 2.96 MHz at the typical corner (filter bench, schematic, make review-runs). Lowering the tank swing or raising C2 again is open.
     - ``filter`` bench, with the oscillator's varactors on vctrl, prints fz_khz, fp2_mhz and fp3_mhz at every corner.
   * - R2-4
     - In integer mode a fractional channel such as 23.9 is calibrated at 2.39 GHz while the divider uses 23, so the loop cannot lock and restarts for ever with no error flag.
     - major
     - Integer mode accepts only a channel whose fraction is zero and sets ``err_chan`` otherwise. The check is repeated on a change of mode, and calibration uses the divider's own N.
     - Not built (register block and logic bench).
   * - R2-5
     - With separate integer and fraction registers, each checked on its own write, some legal channel changes (24.0 to 23.5) are refused in either write order, and others (23.9 to 24.1) lock 100 MHz away from the request.
     - major
     - The integer and fraction are staged and applied, checked as a whole, by one commit write.
     - Not built (register block and logic bench).
