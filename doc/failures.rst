Design failures
===============

Each entry gives what failed, its cause and its fix, in the order met.

Bias
----

The reference current came out at 11.8 µA at the typical corner with one 6 kΩ resistor unit in the beta multiplier. The core runs in moderate inversion, so the square-law estimate was low. The degeneration resistor was lengthened to l = 27.9 µm, which gives 10.0 µA.

The start-up overshot to 1.9 times the final current at the typical and fast corners. The kick device pulled pbias below its final level before the sense device saw nbias rise. The kick device was lengthened to L = 4 µm, which leaves an overshoot of 1.0 to 1.3 and a start time under 0.3 µs.

Pump side
---------

pump_ref gave 7.9 µA instead of 9.4 µA. The low-threshold input pair left the amplifier output below the gate voltage that the output device needed. A standard-threshold pair (higher tail node) and a low-threshold output device fixed it.

pump_dac gave 312 µA instead of 437 µA at code 31. NMOS series switches lost their gate drive with the source near 1.1 V, so the mirror PMOS went into triode. PMOS series switches driven through code inverters and wider mirror units (lower overdrive) fixed it.

The UP current fell by 4 % at vctrl = vdd − 0.45 V. The PMOS cascode ran in triode and the UP switch dropped 80 mV. Wider cascodes at L = 0.35 µm, a smaller self-bias resistor and 48 µm UP switches bring the mismatch to −1.0 % at the typical corner.

The first reset pulse of the PFD was 360 ps at the typical corner, because the reset loop ran through the heavily loaded output buffers and two extra delay inverters. The NAND inputs now come from the first output stage and the extra inverters are gone (215 ps typical, 283 ps slow).

The whole loop ran away once fdiv led the reference by more than about 0.4 ns. The control voltage climbed to 1.6 V, the loop slipped cycles, and at 1.43 µs the run stopped with "timestep too small" in the varactor model at the top of the control range. fdiv is one oscillator period wide (0.42 ns), and each flip-flop of the PFD precharged its output node whenever its clock input was low, so DN fell with fdiv before the reference edge came and the reference then set UP alone for the rest of its high time (5.1 ns of UP for fdiv 1 ns early, in a bench with fdiv-wide pulses). The clocked precharge devices were removed, so the output is cleared only by reset, and the same bench gives 1.2 ns of DN for that case.

Without the precharge the flip-flops' output nodes had no DC path, and the loop deck's operating point failed: dynamic gmin stepping gave up and true gmin stepping returned every PFD node near 0.88 V with the bias half on, so the oscillator never started. A weak keeper (W = 0.42 µm, L = 2 µm) on each output node gives the node a DC path. The keepers lengthen the reset pulse to 240 ps at tt and 315 ps at ss.

Even so, the count run with the ladder at 5/8 of vdd still failed to find its operating point in the same way. Newton steps far from the solution overflow the kit varactor's log(cosh()) charge expression, and each overflow rejects the iteration. The loop bench now solves the operating point of the calibration state at mid-level first and writes its node voltages (wrnodev). A deck whose log shows a failed gmin stepping is stopped at once and run again with the initial direct iteration skipped (noopiter), and then with those voltages as a nodeset, before the bench stops. A transient that has started from a good operating point is never run again, because the same deck stops at the same step. Giving the nodeset to every deck was tried first, but the count run in band 4 then stopped at its first time step with the varactor's expression overflowing, so the nodeset is kept for the decks that need it. The varactor's internal charge node is left out of it, because KLU cannot take a nodeset there.

After an edit the PFD's reset inverter lost its NMOS, so the reset stuck high and the flip-flops never armed. The device was restored.

Oscillator
----------

The kit varactor (``sky130_fd_pr__cap_var_lvt``) made long transients of the whole loop stop by chance. Its charge is written as log(cosh(V/0.125)) on an internal node behind a voltage-dependent resistor, and a Newton iterate on that node past about 89 V overflows cosh and rejects the iteration. The closed-loop deck stopped anywhere from 66 ns to 1.906 µs ("out of range for cosh", then "timestep too small ... trouble with node b0"), and operating points failed in some bands. The varactor is now two slices of inversion-mode NMOS with the gate on the tank side and source, drain on vctrl: thin-oxide ``nfet_01v8`` directly on the tank, and native thick-oxide ``nfet_03v3_nvt`` coupled through MIM capacitors and biased at 7/11 of vdd. Their BSIM4 models have no such expression. The two slices are staggered by threshold and bias so that their gain peaks (about 0.45 V and 1.45 V) add up to a flat gain. The vco bench (schematic, ``signoff sim`` at tt, ss and ff) gives 101.6, 102.9 and 100.4 MHz/V at mid-level. The load on vctrl rose from 1.44 pF to 2.16 pF at tt, which put fp2 at 2.53 MHz with the filter of that time (filter bench at tt, schematic). The loop deck also runs about three times faster, because the kit varactor's behavioural charge source cost more than the transistors.

Divider
-------

The second 2/3 cell (static CMOS) never toggled at 2.5 GHz. Weak keepers (W = 0.42, L = 1) beat the minimum-size next-state gate through the master transmission gate. The keepers were lengthened to L = 4 and the next-state gate and transmission gates widened.

The modulus path from the second cell back to the first was too slow. mod1 arrived 1.2 input periods after the clock edge at 2.5 GHz, so the count was right only by chance. The first cell now samples mod_in one input period later, with a guard flip-flop that stops a second swallow, which gives the path two periods.

An fdiv retimed from the out3, out2 and out1 window could not meet both the 5 ns rule for sampling p and a one-period retiming budget, because any edge early enough comes from the slow cells. fdiv is now the first cell's mod_out, retimed by the input clock, and p is captured inside mmd on the rise of mod2, about four input periods before fdiv.

Modulator
---------

d_cosim hung ngspice with a relative path to the compiled modulator when the deck ran outside the project root ("Unable to open input file"). The simulator opens the file relative to its own working folder. The loop bench builds the modulator in its run folder and passes the absolute path.

A reset held low from time zero in the co-simulation wrapper could miss the flip-flops, because an initial value gives no edge. The wrapper pulses its reset after time zero.

Channel 23.5 from a zero accumulator state repeated a short cycle (N from 22 to 25 over 2^16 cycles). The first accumulator now resets to 1, which gives N from 21 to 26 and a long period.

Loop
----

The first count run of the loop stopped with "timestep too small" 50 ps into the transient. The oscillator was started by an initial condition of 0.6 V across the tank, which drives about 260 mA through the coil's DC path at the operating point. A smaller initial condition of 0.1 V ran, but in the closed-loop deck it still stalled the operating point (dynamic gmin stepping failed, and true gmin stepping returned a state with the bias half on and the oscillator dying within 30 ns). The loop bench now starts the oscillator by a 2 mA, 100 ps current pulse into the loaded output stage, which reaches the tank through the buffer's gate-drain capacitance and leaves the operating point untouched.

With the keepers the PFD's flip-flops are bistable at DC, and the loop deck's operating point came up with DN held. The first reference edge was then cleared at once, each fdiv edge set DN until the next reference edge, and the control voltage fell from 0.88 V to 0.43 V in 50 ns although the reference led by 1 ns. The loop deck now starts both flip-flops idle by an initial condition on their output nodes.

With the modulator acting, the divider's first edge after the operating point comes from its initial state and is followed by a short interval (3.35 ns at tt). The loop bench had aligned the reference 1 ns ahead of that first edge, so every later fdiv edge led the reference by about 5.5 ns. The loop pulled the control voltage from 0.91 V to 0.33 V in 0.1 µs. The reference is now aligned 1 ns ahead of the first edge that opens an interval of about one reference period, and the start-up edges are left out of the lock measure.

The feedback flip-flop of the phase detector evaluated at once when the loop deck started with fdiv high at the operating point, because the initial condition made it idle but left it armed. DN then ran from time zero, and the control voltage fell by 0.6 V in 0.1 µs before the loop slipped a cycle. The loop deck now starts that flip-flop disarmed as well, so it waits for the divider's next rising edge.

With the MOS varactor the closed loop settled far too slowly at tt. From a 1 ns preset the residual fell to 0.67 ns within 0.3 µs and then crept down by about 0.2 ns a microsecond, still 0.41 ns at 2.3 µs (loop bench, schematic). The control node sits 105 mV below icp in the closed loop, so about 7 µA flows through R3 (15 kΩ) into the varactors while the tank runs. A pump and phase-detector deck run by hand with fdiv-wide pulses (schematic, tt) gave a linear 227 fC/ns about zero, so the detector was not the cause. A phase-domain model with a 7 µA sink on vctrl reproduced the transistor trajectory. The preset puts C1 at the control voltage, so C1 had to climb by about 100 mV on the few µA that the residual's excess over its static offset gives. R3 was cut to 5.1 kΩ, which puts fp3 back above 12·fc with the varactor's 2.2 pF counted in C3 and divides the drop across R3 by three. C2 was cut to 2.1 pF, because the varactors now sit almost in parallel with it, which gives fp2 = 4.46 MHz at tt (filter bench, schematic). The source of the sink current is not settled. An isolated varactor in a deck run by hand (schematic, tt), driven by a 0.9 V sine at 2.36 GHz passes 0.3 to 1.5 µA from gate to source and drain depending on the time step, so part of it is numerical.

Runs of the whole loop
----------------------

These are the recorded attempts at the full-length loop run at tt, all on the schematic.

1. 2.5 µs, first cut. The loop ran away once fdiv led the reference (the PFD precharge fault above) and stopped at 1.43 µs with "timestep too small".
2. 2.5 µs, after the PFD fix. The operating point failed in the closed-loop deck, and the run was stopped to add the retries and the idle start of the PFD.
3. 2.3 µs, with retries and the idle PFD start. The operating point converged and the transient ran for about 49 CPU minutes, then ngspice stopped with an error that the bench did not keep, and the retries could not finish within the bench's 90 minutes. The bench now prints the whole error of each failed attempt. A 0.12 µs run of the same deck pulled the phase error from 1.0 ns toward 0.3 ns.
4. 2.3 µs, the CI run of the landed tree. The transient stopped at 1.906 µs with "timestep too small ... trouble with node b0" after 31 CPU minutes, and the retries repeated the same deck and stopped at 0.106 µs and 1.906 µs again. The stops follow "out of range for cosh" in the kit varactor's charge expression, which is the oscillator fault above. The varactor was replaced by MOS slices.
5. 2.3 µs, the first run with the MOS varactor (an earlier weighting of its slices), filter unchanged. The transient ran to its end at 9.5 CPU minutes per µs. The loop slipped a cycle in its first 0.2 µs, because the reference had been aligned to the divider's start-up edge (the alignment fault above), and was not locked at the end.
6. 2.3 µs, the final varactor, the reference aligned to the first steady edge and the feedback flip-flop started disarmed. No slip, but the residual was still falling by 0.2 ns a microsecond at the end (0.41 ns at 2.3 µs), so the run was not locked (the slow-settling fault above).
7. 2.3 µs, R3 = 5.1 kΩ and C2 = 2.1 pF. Locked, with the residual within ±50 ps of its final mean of 627 ps from 1.205 µs, a residual rms of 6.1 ps over the last 0.5 µs, 18.2 mW, band 6 and pump code 9, at 9.1 CPU minutes per µs.
8. 2.3 µs at ss with the same filter. Locked from 0.558 µs, residual rms 8.6 ps, static offset 458 ps, 16.2 mW, band 2 and pump code 12, at 6.2 CPU minutes per µs. At ff the operating point of the calibration state does not converge, so the bench stops before its transients.

Pump charge in the modulator's pattern
--------------------------------------

The charge bench (schematic, first cut) gave early and late slopes of 221.6 and 219.5 µA against a DC Icp of 232.9 µA at tt, a mean slope 5.3 % low, and 6.3 % low at ss and 5.8 % at ff. Each one-sided pulse moves icp by about 110 mV/ns on C2. The drain of the active current source follows icp through its switch and keeps the charge it took, and the drain of the idle source, parked on a vdum that lagged icp by up to 159 mV, jumps to icp when its switch closes. Both charges grow with the pulse width, so they lower the slope rather than add an offset. The UP cascode was narrowed from 400 to 200 µm (its replica from 100 to 50 µm) to halve the larger of the two drains, and the op-amp's tails were raised to 120 µA with 2.9 pF on vdum, so that vdum follows the ripple. The charge bench then gave 228.4 and 224.8 µA at tt (mean 2.7 % low, early against late 1.6 %) but a mean 3.05 % low at ff, so the tails went on to 200 µA. With them the bench gives a mean slope 2.4 % low at tt, 2.5 % at ss and 2.6 % at ff, early against late within 1.7 %, and v(vdum) − v(icp) peaks at 99, 87 and 136 mV in the pattern (159, 129 and 232 mV in the first cut).

The narrower UP cascode raised the UP/DN mismatch at ss to 2.4 % at 0.45 V (pump_dc bench, schematic), because its larger gate-source voltage left the UP mirror too little drain voltage. The self-bias resistor of the PMOS reference was doubled to 6.4 kΩ, which gave 1.7 % at 0.45 V and −0.8 % at vdd − 0.45 V at ss. With it the loop bench at tt stopped before its alignment run, because dynamic gmin stepping failed on the closed-loop deck with all three hints, while the calibration decks with the pump off converged. In the PMOS reference the larger drop leaves the replica cascode almost no drain voltage. Decks of the same operating point run by hand converged with 5.1 kΩ and with the first cut's 3.2 kΩ, and the resistor is now 5.1 kΩ, which gives 1.9 % at 0.45 V and −0.9 % at vdd − 0.45 V at ss (pump_dc bench).

The PFD's reset pulse was 317 ps at ss (pfd bench, schematic). The disarming devices were minimum width and the keepers' 2 µm gates loaded the first output stage inside the reset loop. Wider disarming devices, the NAND and the reset inverter, and keepers of 1 µm length shorten it. With the DN skew below, UP is 268 ps and DN 226 ps wide at ss (reset_ps 247) and 160 and 136 ps at ff, and the charge bench's 10 ps steps near zero show no dead zone.

At zero phase error the phase detector and pump left −11.0 fC a cycle at tt (charge bench, code 9), because the DN switch turned on well before the wide UP switch. The DN driver's rising edge was weakened, which gives −6.2 fC at tt, or a zero-charge phase of 18 ps (−4.6 fC at ss, −6.5 fC at ff).

With these blocks the loop bench at tt (schematic) locked from 0.90 µs with a static phase offset of 313 ps against 627 ps before, v(vdum) − v(icp) peaking at −80.5 mV against −132 mV, 18.75 mW and 8.1 CPU minutes per µs.
