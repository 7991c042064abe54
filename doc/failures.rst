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

v(vdum) − v(icp) peaked at 112, 98 and 148 mV at tt, ss and ff in the modulator's pattern (model bench, schematic). In each one-sided pulse the idle source's whole Icp flows through vdum, and the op-amp's class-A tails of 200 µA could not both carry it and ramp the 2.9 pF on vdum with icp. The pump now carries that current itself. Each source has a copy of about 1.5 Icp whose drain sits on vdum and whose source is switched by the same gate signal as the source's switch to icp. The first Icp replaces the idle source's current and the extra half ramps vdum's own capacitance as icp ramps on C2, so the op-amp only trims the rest. Its output capacitor went from 2.9 to 0.8 pF and its tails from 200 to 100 µA. The copies switch at their sources, which kicks their gates through Cgs, so each copy has a bias node of its own with 1 pF on it rather than sharing gn or dp with the pump's mirrors.

In the first version the copies gave 1.07 Icp instead of 1.5 Icp and vdum still lagged by 35 mV in a 1 ns UP pulse (pulse deck of a few cycles, tt, schematic). The one-finger copy devices were narrower than the fingers of the switched devices, and with 0.2 pF on each gate node the kick moved the gate by 70 mV. The switched devices now have fingers of the copy's width and the gate nodes 1 pF.

The DN copy then came on about 150 ps after the idle DN current had left vdum, and vdum rose by 30 mV at the start of each DN pulse (same deck). dnb fell about 100 ps before dn rose, because the PFD delayed dn on purpose to balance the charge at zero phase error. During that gap neither DN switch conducted, the DN source discharged its own drain nd by 0.38 V, and the switch to icp then drew that charge back from icp. The charge against phase error also had a step of about 6 fC between −0.5 ns and zero (charge bench, tt), which the fix below reduced to about 4 fC. The PFD's output stages now move slowly on the edge that opens a switch, so each switch to icp closes before its partner to vdum opens. The copies are switched by upb and dn, which now lead, and nd stays within about 20 mV.

With vdum following icp the early slope still exceeded the late one by 1.3 % at tt. The capacitance of nu was 113 fF against 73 fF for nd at mid-level (tt, an .ac of the pump with both switches open). A 41 fF MIM plate on nd closed the gap to 0.28 % at tt, but with it the mean slope later reached 3.01 % below Icp at ff (run 5 below), over its 3 % budget. The same sweep with the op-amp replaced by an ideal follower (development deck, ss) gave nearly the same gap, 1.33 % against 1.55 %, so the extra loss on UP came from the pump. The 48 µm UP switches hold about 60 fF of gate capacitance over their channels (an estimate from the device area), and that channel follows icp during the pulse. Switches of 24 µm drop 32 mV at vdd − 0.45 V and keep the UP/DN mismatch within 1.7 % (pump_dc bench). With them, a 26 fF plate on nd (nu 99 fF and nd 98 fF at mid-level, tt) and the copies at 1.5 Icp, the gap is 0.14, 0.71 and −0.11 % and the mean slope 1.9, 1.8 and 2.3 % low at tt, ss and ff (charge bench).

The slow fall of dn stretched the DN pulse to 383 ps at its half level at ss (pfd bench, reset_ps 290.5). Its last two stages were widened on that edge (1 to 2 µm and 2 to 3 µm), which gives reset_ps 202, 260 and 155 ps at tt, ss and ff.

Once the switches overlapped, the charge at zero phase error went from −4.5 to +1.9 fC at tt (charge bench), because the DN current reaches icp only in part until dnb has fallen, and the faster fall of dn took it to +3.6 fC (sweep with 10 ps steps near zero, development deck). The final NMOS of upb was narrowed from 12 to 6 µm and its PMOS widened from 12 to 20 µm, which starts the UP current later and ends it earlier. The charge bench then gives −0.35, −0.41 and +1.05 fC at tt, ss and ff.

The op-amp's output sits 17.5 mV above its input at 0.45 V and 15.5 mV below it at vdd − 0.45 V (pump_dc step, tt), as it did with the 200 µA tails (17.1 and −13.8 mV, development deck). At each end of the range one input pair is starved, and its two devices still carry some 30 µA with very different drain voltages, so the other pair must cancel their difference. Input pairs of standard threshold cut off cleanly and gave 6.3 and −6.6 mV, but 3.5 mV at mid-level and a 10–90 % rise of 2.8 ns against 1.4 ns there, and v(vdum) − v(icp) in a pulse deck at tt rose from 10.8 to 18.8 mV at vdd/2. The low-threshold pairs were kept, because the loop locks near mid-level. Near the top of the range the UP copy also has less drain voltage, and the peak in the same pulse deck reaches −41 mV at 1.3 V against +28 mV at 0.5 V. At code 31 the copies reach only about 1.33 Icp, and the pulse deck gives −50 mV at ff and −35 mV at ss. Both stand in ``signoff/pending`` as pump_dummy_node_range.

Runs of the charge bench
~~~~~~~~~~~~~~~~~~~~~~~~

These are the recorded attempts at the pump rows, each a run of ``benches/charge.py`` on the schematic at the corner's pump code (9, 12 and 11 at tt, ss and ff). The figures are the early against late slope gap, the mean slope against Icp, the charge at zero phase error, the rms charge error in the modulator's pattern and the peak of v(vdum) − v(icp) in it.

1. The landed blocks, tt: 1.16 %, −2.24 %, −5.56 fC, 1.28 fC, 98.8 mV.
2. The copies keyed by inverters from up and dnb, op-amp capacitor 0.8 pF, tt: 1.30 %, −1.85 %, −5.50 fC, 0.84 fC, −27.5 mV.
3. With a 41 fF plate on nd, tt: 0.28 %, −2.28 %, −4.46 fC, 0.92 fC, −26.1 mV.
4. Overlapping switches, copies keyed by upb and dn, tt: 0.58 %, −2.62 %, +1.86 fC, 0.85 fC, −15.3 mV; ss: 1.57 %, −2.41 %, +2.54 fC, 1.06 fC, −16.7 mV.
5. Op-amp tails at 100 µA, tt: 0.60 %, −2.60 %, +1.87 fC, 0.87 fC, −17.3 mV; ff: 0.27 %, −3.01 %, +3.31 fC, 1.27 fC, −25.1 mV.
6. UP switches of 24 µm, no plate, copies at 1.5 Icp, tt: 0.93 %, −1.65 %, +0.59 fC, 0.62 fC, 10.2 mV; ss: 1.57 %, −1.56 %, +0.87 fC, 0.85 fC, −15.5 mV; ff: 0.80 %, −1.95 %, +1.80 fC, 0.75 fC, 14.3 mV; tt at code 13: 1.22 %, −1.77 %, +0.41 fC, 0.77 fC, −12.2 mV.
7. A 26 fF plate on nd, a faster fall of dn and the upb driver retimed, tt: 0.14 %, −1.91 %, −0.35 fC, 0.56 fC, 10.9 mV; ss: 0.71 %, −1.83 %, −0.41 fC, 0.77 fC, −16.8 mV; ff: −0.11 %, −2.26 %, +1.05 fC, 0.81 fC, −16.0 mV; tt at code 13: 0.35 %, −2.05 %, −0.68 fC, 0.72 fC, −14.4 mV.
8. The blocks of the model bench's first attempt below (the filter of 4.4 pF), tt at code 13 and 0.954 V (``make charge CORNER=tt VLOCK=0.9535``): 0.62 %, −1.34 %, −1.30 fC, 0.65 fC, −10.7 mV, for 3.6 CPU minutes in the sweep and 4.2 in the pattern.

Each run cost 2.7 to 3.9 CPU minutes for the sweep (1.83 µs simulated) and 3.0 to 4.3 for the pattern (2.06 µs), about 1.6 to 2 CPU minutes a simulated µs.

Run 7 at ss was repeated at code 14, the loop bench's code there: 0.78 %, −1.90 %, −0.56 fC, 0.86 fC, −17.7 mV. Its pattern deck at tt was also run with a 4 ps time-step limit in place of 20 ps, as a deck with the old op-amp had failed with "timestep too small" at its tail source. It ran to its end in 12.9 CPU minutes, and each cycle's charge differed from the 20 ps run by 0.024 fC rms (charge error 0.566 against 0.561 fC rms, peak of v(vdum) − v(icp) 10.9 mV in both).

The pump in the filter of 4.4 pF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the filter derived again (C2 4.1 pF drawn, about 4.4 pF with the drains), the model bench at tt gave a folded term of 1.132 ps and 1.173 fC rms of charge error, where the pump before the switched copies had given 0.450 ps and 1.05 fC in the same filter, and v(vdum) − v(icp) peaked at −30.5 mV (schematic, code 13 at 0.954 V). Cycles of equal phase error carried the same charge error within 0.05 fC, so the error was a fixed function of the phase error rather than a memory of earlier pulses. The static sweep, read against Icp times the phase error, showed two faults in that function, and the dummy node had a third.

The first was in the phase detector. fdiv is one oscillator period wide, so for phase errors below about −0.25 ns it has fallen before reset comes. With fdiv low, xafp2 joined af1 to af and bf1 floated, which changed what reset had to move, and DN ended 9 to 13 ps later than with fdiv high (a deck of the pattern's first 16 cycles with the flip-flops' nodes saved, tt). The charge therefore stepped by about 3 fC near −0.3 ns, where the pattern spends much of its time. Each flip-flop's stacks are now opened by its own outputs while it is set, by a third arming device on ua or da and a series pull-down device on ub or db. Reset meets the same load in every cycle and lifts br and bf against the keeper alone. A second foot in parallel, held on by da, also removed the step, but it fought reset and lengthened the reset pulse to 281 ps at ss.

The second was a slope mismatch. During a pulse icp ramps by about 60 mV/ns at tt. The UP switch runs in triode, and nu followed icp at 22 mV/ns, which costs the UP current about 2.2 µA. The 4 µm DN switch of standard threshold was saturated 0.26 V below icp, so nd moved by 1 mV/ns, DN lost nothing, and the 26 fF plate on nd had no effect. In the pattern UP then delivered 0.9 % less than DN for each nanosecond of pulse. The DN switches are now low-threshold devices of 8 µm, which run in triode 0.1 V below icp, and nd follows icp at 34 mV/ns. The nfet switch goes deeper into triode as the control voltage falls and the pfet switch does the opposite, so the two slopes match at one voltage only. With the plate kept the folded term was 0.18 ps at tt (0.954 V) and 0.62 ps at ss (0.716 V), and without it 0.29 and 0.45 ps, so the plate was removed.

The copies' extra half Icp ramps vdum's own capacitance, and it was sized for C2 of 2.1 pF. With 4.4 pF icp ramps half as fast, and vdum ran at 83 to 98 mV/ns against 60 mV/ns. The op-amp's output capacitor went from 0.8 to 1.5 pF, which matches the two ramps again. The op-amp's 20 mV step now rises in 2.0 ns at mid-level against 1.4 ns (pump_dc bench, tt).

At the ends of the control range the same 16-cycle deck, which holds the pattern's widest pulses (up to 0.79 ns), gives these peaks of v(vdum) − v(icp) in mV (schematic, the corner's code of channel 23.6, or code 31 at vdd/2).

======  =======================  =======================  ==========================
corner  0.5 V, before and after  1.3 V, before and after  code 31, before and after
======  =======================  =======================  ==========================
tt      42.9, 23.7               −43.0, −26.4             −39.9, −16.6
ss      40.1, 23.2               −51.5, −32.9             −52.0, −20.5
ff      44.9, 25.7               −40.1, −25.5             −37.9, −22.1
======  =======================  =======================  ==========================

At ss and 1.3 V the peak stays over 30 mV with an output capacitor of 1.8 or 2.3 pF as well (−32.8 and −35.3 mV), because the op-amp sits about 15 mV below icp there before any pulse (pump_dc step). That case stays in ``signoff/pending`` as pump_dummy_node_range.

One step remains near zero phase error. The flip-flop that was set last is still settling when reset comes (its first inverter at 1.49 V against 1.73 V, 20 ps before reset, tt), so its pulse ends about 1.9 ps sooner than that of the flip-flop set first. The charge therefore steps by about 1 fC between early and late fdiv. A later reset would remove the step, but it would lengthen the reset pulse past 300 ps at ss, so it was left.

The changes were sorted out in development runs of the model bench's own sweep and pattern decks at the corner's code and lock voltage (schematic). Their folded term takes Kvco as 100 MHz/V and the code of channel 23.6 at every channel, and it gave 1.108 ps for the merged blocks at tt where the model bench printed 1.132 ps.

===================================================  ==========  ==========  ==========  ============
blocks                                               folded, tt  folded, ss  folded, ff  reset_ps, ss
===================================================  ==========  ==========  ==========  ============
merged                                               1.108       0.718       0.493       260
arming stacks opened while set                       0.614
DN switches of low threshold, 8 µm                   0.735
both                                                 0.257                               267
both, parallel foot held by da                       0.183                               281
both, pull-down stacks opened while set              0.184       0.618       0.464       267
as above, without the plate on nd                    0.291       0.453       0.408
as above, op-amp capacitor 1.5 pF                    0.275       0.455       0.404       267
===================================================  ==========  ==========  ==========  ============

Each development run cost 1.5 to 2.6 CPU minutes for the sweep (1.54 µs simulated) and 2.0 to 2.5 for the pattern (2.07 µs), on a machine shared with other runs.

Runs of the model bench
~~~~~~~~~~~~~~~~~~~~~~~

These are the recorded attempts at the pump in the filter of 4.4 pF, each a run of ``signoff sim signoff/pll.toml model`` on the schematic, with the charge decks at the code and lock voltage of channel 23.6 (13 at 0.954 V, 14 at 0.716 V and 13 at 0.905 V at tt, ss and ff). The merged blocks had given a peak of v(vdum) − v(icp) of −30.5, 31.2 and 26.7 mV, slopes 1.166, −1.086 and −0.045 % apart, mean slopes −0.789, −0.628 and −0.912 % from Icp and a folded term of 1.132, 0.711 and 0.481 ps.

1. The PFD's stacks opened by their own outputs while set, DN switches of low threshold and 8 µm, no plate on nd, op-amp capacitor 1.5 pF.

======================  ======  ======  ======
figure                  tt      ss      ff
======================  ======  ======  ======
pattern_vdum_mv         −10.7   13.8    7.9
slope_mismatch_pct      0.598   −0.767  −0.183
slope_mean_err_pct      −1.344  −0.749  −1.341
charge_offset_fc        −1.31   1.82    1.59
charge_error_rms_fc     0.638   0.483   0.895
jitter_folded_ps        0.257   0.454   0.387
jitter_ps               1.168   0.991   1.446
bw_mhz                  0.954   0.935   0.970
pm_deg                  60.29   57.35   61.42
model_cpu_min           9.29    7.84    8.90
======================  ======  ======  ======

The sweep cost 1.80, 1.54 and 1.88 CPU minutes (1.0 to 1.2 a simulated µs) and the pattern 2.15, 2.20 and 2.38 (1.0 to 1.2 a simulated µs). The pfd bench gives a reset pulse of 209, 267 and 161 ps, and the pump_dc bench a mismatch within 1.45 % from 0.45 V to vdd − 0.45 V, at tt, ss and ff.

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

From reset at 23.6 the co-simulated modulator repeats 23, 25, 23, 23, 24 for hundreds of cycles, so the loop run met three moduli and never the third order (22 and 26 first come near cycle 466). The co-simulation wrappers now load the modulator's registers with its state at the charge decks' busiest window of the channel's sequence (cycle 4700 at 23.6), which the Python copy gives. The divider counts its first interval with the code that the wrapper starts with, so the registers are loaded one fdiv edge further on. In a deck run by hand, the wrapper in Icarus and in Verilator (vlnggen) gave the Python sequence over 239 cycles, and the loop run at tt met eight moduli (20 to 27). Two Verilator libraries in one ngspice deck crashed it (segmentation fault), since both export the same symbols, so a deck holds one.

In a paired 0.2 µs run of the closed-loop deck at tt (band 6, code 11, the two run side by side), the modulator in Verilator gave the same fdiv edges as in Icarus within 0.02 ps and cost 3.83 CPU minutes against 3.95, 3 % less, for about 20 s of compiling. The loop bench uses Verilator. The ten-cycle and settling benches keep Icarus, because their runs are too short to repay the build.

Loop
----

The first count run of the loop stopped with "timestep too small" 50 ps into the transient. The oscillator was started by an initial condition of 0.6 V across the tank, which drives about 260 mA through the coil's DC path at the operating point. A smaller initial condition of 0.1 V ran, but in the closed-loop deck it still stalled the operating point (dynamic gmin stepping failed, and true gmin stepping returned a state with the bias half on and the oscillator dying within 30 ns). The loop bench now starts the oscillator by a 2 mA, 100 ps current pulse into the loaded output stage, which reaches the tank through the buffer's gate-drain capacitance and leaves the operating point untouched.

With the keepers the PFD's flip-flops are bistable at DC, and the loop deck's operating point came up with DN held. The first reference edge was then cleared at once, each fdiv edge set DN until the next reference edge, and the control voltage fell from 0.88 V to 0.43 V in 50 ns although the reference led by 1 ns. The loop deck now starts both flip-flops idle by an initial condition on their output nodes.

With the modulator acting, the divider's first edge after the operating point comes from its initial state and is followed by a short interval (3.35 ns at tt). The loop bench had aligned the reference 1 ns ahead of that first edge, so every later fdiv edge led the reference by about 5.5 ns. The loop pulled the control voltage from 0.91 V to 0.33 V in 0.1 µs. The reference is now aligned 1 ns ahead of the first edge that opens an interval of about one reference period, and the start-up edges are left out of the lock measure.

The feedback flip-flop of the phase detector evaluated at once when the loop deck started with fdiv high at the operating point, because the initial condition made it idle but left it armed. DN then ran from time zero, and the control voltage fell by 0.6 V in 0.1 µs before the loop slipped a cycle. The loop deck now starts that flip-flop disarmed as well, so it waits for the divider's next rising edge.

With the MOS varactor the closed loop settled far too slowly at tt. From a 1 ns preset the residual fell to 0.67 ns within 0.3 µs and then crept down by about 0.2 ns a microsecond, still 0.41 ns at 2.3 µs (loop bench, schematic). The control node sits 105 mV below icp in the closed loop, so about 7 µA flows through R3 (15 kΩ) into the varactors while the tank runs. A pump and phase-detector deck run by hand with fdiv-wide pulses (schematic, tt) gave a linear 227 fC/ns about zero, so the detector was not the cause. A phase-domain model with a 7 µA sink on vctrl reproduced the transistor trajectory. The preset puts C1 at the control voltage, so C1 had to climb by about 100 mV on the few µA that the residual's excess over its static offset gives. R3 was cut to 5.1 kΩ, which puts fp3 back above 12·fc with the varactor's 2.2 pF counted in C3 and divides the drop across R3 by three. C2 was cut to 2.1 pF, because the varactors now sit almost in parallel with it, which gives fp2 = 4.46 MHz at tt (filter bench, schematic). The source of the sink current is not settled. An isolated varactor in a deck run by hand (schematic, tt), driven by a 0.9 V sine at 2.36 GHz passes 0.3 to 1.5 µA from gate to source and drain depending on the time step, so part of it is numerical.

The loop decks used device bypass (``.option bypass=1``). With it the kit's BSIM4 devices lose the varactor slices' charge while the tank drives their gates, which makes a dc current that no device in them can conduct (the models carry no gate current and no GIDL). The oscillator at band 6 and pump code 11 with icp held at 0.90 V behind R3 and C3 (tt, 80 ns, divider held at 24, a deck run by hand on the loop bench's header, schematic) drew 5.41 µA through R3 with bypass and 0.08 µA without it. vctrl settled at 0.873 V against 0.900 V, and the tank ran at 2.3577 GHz against 2.3614 GHz. The run cost 1.27 CPU minutes with bypass and 1.07 without. No deck sets bypass now.

Without bypass the loop bench at tt (schematic, 2.3 µs from the 1 ns preset, the modulator from reset) read 0.05 µA through R3 against 7.63 µA, a residual mean of 243 ps against 595 ps and a dummy-node peak of 56.9 mV against −90.5 mV. It locked from 1.241 µs with a residual rms of 5.5 ps, 18.55 mW and an agreement of 6.1 % with the start-up run's sink and drift fed to the model. That start-up run read −2.6 µA through R3 in the first cycle and 0.22 µA once settled, and a drift of −2.63 MHz at its peak. The loop run cost 19.5 CPU minutes a simulated µs against 9.7 with bypass, and the start-up run beside it 36.5 CPU minutes against 18.3. The ten-cycle bench at tt gave no count error and the right sign (−11.5 and +11.1 mV against −9.7 and +10.3 mV) for 10.8 CPU minutes against 4.3. The settling bench stopped at tt, because its load fit gave a negative capacitance (see the corner benches).

The calibration's count runs read the oscillator 8 to 16 ns after a cold start, while the logic counts for 4 and 10 µs after the oscillator has run for a microsecond or more. Runs of 300 to 400 ns at tt (band 8 at mid-level and band 6 at the lowest and highest levels, decks run by hand on the loop bench's header, schematic) rose by 2.11, 2.39 and 1.70 MHz from that window to 110 to 140 ns, and by a further 0.15, −0.01 and −0.23 MHz by their end. The drift follows the tail mirror's gate (ntail), which the tank's start lifts by about 5 mV and which recovers through the 20 µA diode in about 20 ns. Presetting the varactors' bias nodes (mp, mn) moved nothing. Presetting every oscillator node to its mean in a settled run removed the drift at the same band and level (within 0.2 MHz from 8 ns), but not at another level (2.2 MHz low at the lowest level from a mid-level state). A start from the settled run's whole state (``uic``) cannot work, because the kit's BSIM4 body-network nodes take no initial condition and start at 0 V. The bench now runs its first count run (band 8 at mid-level) for 140 ns and adds that run's change from the count window to 110 to 140 ns to every count. At tt this adds 2.11 MHz, which leaves the counts from 0.28 MHz low to 0.41 MHz high against the settled runs, and the slope through the lowest and highest levels 0.8 % above the settled one. The preset control voltage moved from 0.902 V to 0.882 V (the earlier loop run had ended at 0.885 V). The calibration now costs 4.8 to 5.2 CPU minutes a corner.

The printed static offset was the residual's final mean, which moves with the point of the modulator's pattern where the sum of quantisation phase starts. The model loop of the tests, with a 40 ps pump offset, read 39.8 ps from reset and −383.8 ps from cycle 4700, because the accumulated phase's long-run mean from cycle 4700 lies one oscillator period away. ``phase_offset_ps`` now adds T_osc times that long-run mean, taken over 16,384 cycles of the Python sequence from the run's first edge (found by matching the run's moduli), and both starts read 40.0 ps. The loop's preset lead is taken from the same lock point, so the residual still steps by about 1 ns.

The model was fed the start-up run's sink and drift cycle by cycle, which put a second transistor run into the agreement. That run has left the bench (``make startup``). Started cold from the loop's preset, the oscillator drifted by −2.56, −0.76 and −3.02 MHz in the first reference cycle at tt, ss and ff and drew −2.2, −0.9 and −3.9 µA through R3, as the varactors' charge lifts vctrl while the tank starts (start-up record, schematic, 0.6 µs, 9.0, 8.1 and 9.1 CPU minutes). Both stayed within 0.1 MHz and 0.5 µA from 72, 322 and 82 ns. At ss the drift overshoots to +0.39 MHz at 80 ns and then creeps down by about 0.5 MHz a microsecond, still moving at the end of the record. The preset step is therefore not clean, so the agreement is judged on a 0.5 ns step of the reference at 0.35 µs. The model starts from the transistor state at that edge (the residual, c1top, icp and vctrl, each less its final mean) and takes nothing else from the run.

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
9. ff, calibration state. Dynamic gmin stepping failed at −40 °C with every hint, and the true gmin stepping that followed reported success on a state with the bias's enable inverter at 0.79 V and the control node 0.13 V below the forced level, so it was rightly refused. The same deck converged at 0 °C and 27 °C, and at −40 °C from a nodeset of its own 0 °C solution with the control node and the outputs included (a nodeset of the block nodes alone failed). The bench now starts each deck whose operating point fails every hint from its own solution at 0 °C. With that the calibration ran at ff (band 9, pump code 6, 111.1 MHz/V).
10. ff, closed-loop deck. Its operating point failed at −40 °C even from its own 0 °C solution. Stepping the temperature down from 27 °C, each step from the last solution, converged at 0, −20 and −30 °C and failed at −35 and −40 °C. Leaving out the preset initial conditions, the modulator, the pump enable, the ladder's release, the pump code or a band bit, and looser tolerances, a larger gmin, a shunt resistance and the sparse solver each still failed, so the cause is not yet found and lock_corners stays pending at ff.
11. ff, closed-loop deck, after the divider's cause was found. The divider's TSPC nodes have no dc path while the buffer holds the clock high, and at −40 °C leakage no longer sets them (div bench notes above). The loop decks now put 1 GΩ from every node to ground (`rshunt`), and a failed operating point is tried again without device bypass, which was what still stalled it. The closed-loop deck at ff then converged without bypass, and its transient ran.
12. 2.3 µs at tt without device bypass, the modulator from reset and the start-up run beside the loop. Locked from 1.241 µs, residual rms 5.5 ps, residual mean 243 ps, 0.05 µA through R3, agreement 6.1 %, 19.5 CPU minutes a simulated µs.
13. 1.8 µs at tt with the modulator from its busiest window under Verilator, settled counts and the reference stepping by 0.5 ns at 0.2 µs. Not locked: the residual stayed within 22 ps of its final mean over the last 0.5 µs, but the mean control voltage of the last 0.4 µs lay 1.07 mV above that of the 0.4 µs before, because the filter zero's slow tail after both steps had not died away. Eight moduli, agreement 12.9 %, 0.12 µA through R3, 16.7 CPU minutes a simulated µs.
14. 2.4 µs at tt, ss and ff with the step at 0.35 µs, the three corners side by side. Locked at every corner, from 1.331, 0.611 and 1.400 µs, with the control voltage's windows 0.56, 0.17 and 0.75 mV apart. The run cost 21.2, 18.8 and 24.9 CPU minutes a simulated µs and the bench 57.1, 51.4 and 66.4 CPU minutes in all, against the architecture's 20.
15. 1.9 µs at tt, the count runs without the divider and the reference stepping 0.5 ns back at 0.35 µs, against the preset's lead, at time-step limits of 8 and 12 ps (the same deck, run beside other loop runs). The 12 ps run was meant to save CPU, because the first 40 ns of the deck took 0.6 of the time at 12 ps. Over the whole run it cost more (36.9 against 34.0 CPU minutes for the transient, 19.4 against 17.9 a simulated µs) and it moved the loop's figures. At 8 and 12 ps the residual rms was 1.98 and 5.84 ps, the static offset −5.0 and −33.7 ps, settle_us 0.712 and 0.902, step_err_pct 1.67 and 6.44, and spur_dbc −94.1 and −87.1. The 12 ps step also slows the simulated tank by 0.14 % more, which shifted the calibration counts by one. Every run stays at 8 ps. At 8 ps the count runs without the divider gave the same band and pump code as with it at tt, ss and ff, and the same counts but one level count at tt that moved by one (the calibration alone, development runs on the bench's header, schematic, and the loop run at tt). The calibration cost 1.54, 1.37 and 1.55 CPU minutes against 3.87, 3.79 and 4.54.
16. 1.9 µs at tt, ss and ff at 8 ps, with the PFD's stacks opened while set and the DN switches in triode, in the clean-clone CI run of commit 159bb76. Locked at every corner from 0.747, 0.940 and 0.711 µs, with residual rms 2.33, 5.73 and 1.91 ps, the control voltage's windows 0.010, 0.364 and 0.197 mV apart, eight moduli, 0.013 to 0.027 µA through R3, an agreement of 4.31, 6.61 and 4.54 %, a dummy-node peak of 8.5, 14.8 and 14.6 mV and a reference spur of −87.6, −90.0 and −93.3 dBc. The bench cost 43.4, 38.6 and 49.2 CPU minutes (21.0, 18.6 and 24.0 a simulated µs for the run), with eight simulations on 8 cores. The loop bench at ff sets CI's wall time, 68.8 minutes in all, which stays in the pending list with the bench's CPU.

Model
-----

The first open-loop gain of the phase-domain model left out the 1/2π of the phase detector's gain, so the typical loop crossed over at 4.2 MHz with 28° of margin instead of about 0.92 MHz and 66°. The known-answer test of a second-order loop, whose crossover and margin are known in closed form, now holds the gain to its formula.

The cycle-by-cycle run first cost 11 to 23 ms a reference cycle. scipy's matrix exponential calls threaded LAPACK, which took about 5 ms for a 5 by 5 matrix on the loaded machine and 15 µs with one thread. The model now computes its small exponentials by scaling, a Taylor series and squaring, at about 0.4 ms a cycle.

On a straight tuning line the lock voltage from the roots of the local parabola was 0.34 mV off, because a nearly straight parabola loses precision in its near root. Newton steps from the straight-line estimate now give the exact voltage.

The first spur measure took the highest bin of a Blackman-Harris spectrum with its main lobe summed. With a 10 % pump mismatch it reported −38.1 dBc at 122 kHz, which is not a multiple of the 97.7 kHz fraction, because the folded noise in the lobe outweighed the tone. The spur is now read with a flat-top window at the exact multiples of the fraction, and the median level midway between them is given as the floor.

The architecture's modulator term of the jitter budget (0.77 ps at tt) matches a single sideband of the shaped quantisation noise. The model integrates the one-sided density, which a pytest case checks against a cycle-by-cycle run of the Python modulator within 10 %. With the planned filter this gives 1.04 ps, and with the landed filter and the tt figures of the schematic benches (Kvco 101.6 MHz/V, pump code 9 of 9.3 µA units) 1.21 ps (model, not a bench run).

The folded noise taken straight from 200 cycles of charge error read about half the level that 16k cycles give below 1 MHz, in cycle-by-cycle runs of the model at 23.6 with a 10 % slope mismatch, and it moved by a factor of three from one 200-cycle stretch to the next. The model now fits the charge error to the phase error of its own cycle and the cycle before, and runs the fit over a long stretch of the modulator's pattern. The pattern itself wanders, so 16k-cycle stretches at 23.6 still differ by up to a third.


Control logic
-------------

In the first run of the logic bench (case calibration_tt, Icarus) the channel written just after reset was refused with ``err_chan``. The register block leaves reset two reference cycles after ``rst_n`` rises, because its reset passes through a two-stage synchroniser, so the write of the integer part was lost and the fraction alone made channel 24.6. The bench now waits four reference cycles after reset before it writes, and a register write must do the same.

A channel commit in lock left ``lock`` set for one reference cycle after the state had moved to BANK (logic bench, case channel_out_of_range). The lock detector's enable was a register of the sequencer and lagged the state by a cycle, so a status read in that cycle showed BANK with ``lock`` set. The enable is now decoded from the state directly, and ``lock`` is gated by it.

The reset test first reported ``p`` unknown. Its reset was held low from time zero, which gives no falling edge, so the asynchronous resets of the fdiv domain waited for the first fdiv edge. The test now takes reset low at 2 ns, before the first clock edge.

A timing estimate of the first control logic failed badly. Yosys and ABC mapped ``pll_ctrl`` to the sky130_fd_sc_hd cells at ss (1.60 V, 100 °C) and OpenSTA, without wires, gave −34 ns of slack on the 10 ns reference clock. The paths ran from the fdiv count through the lock detector's slip, the sequencer's restart and the calibration's start enable into hundreds of registers, and through 47-bit and 64-bit comparisons in the band decision and the pump-code division. The fdiv count, the slip and the calibration's start and stop are now registers, the target N·400/31 is divided out once per calibration so that the band decision compares 16-bit counts over two cycles, the product 5·G·N shifts right through a 30-bit adder, and the quotient is taken on 26 bits. The same estimate then meets 10 ns on the reference clock at tt (0.00 ns of slack) but misses at ss (−11 ns), and the modulator on a 10 ns fdiv clock misses by 2.0 ns at tt and 16 ns at ss. The routed flow, with buffering and sizing, must settle both.


Divider at the corners
----------------------

The first static cell's modulus flop missed its window at the slow corner. At 2.75 GHz with the modulus held at 16 (a deck run by hand at ss, schematic), mod1 never rose. The flop must take mod2 and out1 within one out0 period, and its latch nodes reached only 1.28 V before the gate closed. Each latch node carried about 28 fF of gate from its W = 0.42, L = 4 keeper pair, far more than the transmission gates and inverters themselves. Every latch of div23_cmos now holds through a clocked feedback inverter of minimum devices, which is off while its gate is open, so nothing has to be overdriven.

The first cell then divided by 4 in place of 3 once in each cycle at modulus 31 (32 counted, same deck). The guard flop's mb falls through its clocked pull-down only while clk is high, and at W = 0.6 it had reached only 0.74 V when clk fell. q_pre then had to rise through an mb gate at 0.74 V and missed the next edge. The pull-down was widened to 1.5 µm, and the precharge stack of q_pre now has clk nearest q_pre, with the p, mod_in and mb gates next to vddd, so the upper nodes are charged while clk is high.

With p stepping through every modulus, the divider failed at 3.0 GHz at ss (div bench, schematic). After the cycle of 31 it gave an extra fdiv pulse two periods later and then a cycle of 18. The first cell reads p0 as soon as mod1 rises, about 500 ps after mod2 at that rate, but the capture flop took p0 only 700 ps after mod2, because its latches had minimum inverters driving long keepers. The capture flops now use clocked feedback as well, with a wider master inverter and slave gate, and p0 settles 220 ps after mod2.

The div deck's operating point failed at ff (gmin and source stepping both failed, div bench, schematic). The clock from div_buf rests high at DC (1.865 V at ff), and with clk high the TSPC cell's q_pre, q_eval, m_pre and m_eval have no DC path in one of their states. At −40 °C their leakage no longer pins them within gmin, so the solution is not unique. A deck of the divider alone behind an ideal clock held high failed gmin and source stepping as well, and the divider buffer alone converged at once. The bench now sets a 1 GΩ shunt from every node to ground, which moves a 2 fF node by under 0.1 mV in a period, and dynamic gmin stepping then completes at ff.

The calibration state of the loop deck fails at ff for the same reason. Its operating point (band 8, mid-level, divider held at 31, built from the loop deck's own writer and run by hand at ff) converged at once with mmd replaced by a stub, and failed dynamic gmin stepping with the divider in, old cells or new. The shunt alone did not cure it there, because the deck also sets bypass=1. With the shunt and without bypass the operating point converged, with the old divider and the new.

The div bench loaded fdiv with 5 fF, against 10 fF of top-level wire and the phase detector's fb pin, whose rising-edge charge gave 6.7 fF at tt (a deck run by hand). The bench now carries the wire, two gates sized to that charge and the 5 fF clk wire of the top level.

The div bench cost 7.5 to 12.5 CPU minutes a corner in six runs, one of 110 periods at 2.4 GHz and five bisection steps of 450 periods on a 0.125 GHz grid. It now makes three runs of 450 periods, one at 2.4 GHz that also gives the delay, its movement with the modulus and the p margin, and two bisection steps over 2.75, 3.25 and 3.75 GHz. Each run still covers all sixteen moduli after the start-up edge, because the counter needs 376 periods for one pass. The bench then cost 3.2, 3.3 and 3.3 CPU minutes at tt, ss and ff, where the old bench cost 4.6 at ss on the same loaded machine (div bench, schematic).


Corner benches
--------------

The first ten-cycle run at tt (cycles bench, schematic) judged the correction by the control voltage's own move from the preset, and vctrl fell by 80 mV over ten cycles with the divider 64 ps early. Two effects larger than the correction were in that move. The sink current of the running tank builds its 29 mV drop across R3 within about 30 ns of the preset, and the modulator's quantisation phase over those ten cycles averaged −0.22 ns, which the phase detector sees as an error although the residual removes it. Both are the same in every run that starts from the same preset, so the bench now runs the ten cycles three times, with the divider 100 ps early, on time and 100 ps late, and takes the early and late moves against the run on time.

The same run put the divider 64 ps early instead of 100 ps, because the reference drivers were taken to delay the edge by 0.1 ns as in the loop bench. The cycles bench now times the drivers on one reference edge late in its alignment run, after every divider edge that it uses from that run.

The phase-domain divider first made its fdiv pulse as the difference of two ramps of the oscillator phase against the threshold, and the threshold advanced on the fall of fdiv. While the threshold's DAC ramped by the modulus, the phase passed back through the pulse's window, so every threshold gave a second fdiv rise four cycles after the first (model test deck, no kit). The threshold now advances one pulse width after the rise, by a delayed assignment in the co-simulation wrapper, so fdiv falls as the threshold passes the phase.

The pump bench at ss with ten mismatch samples gave spurs for eight of them, but samples 6 and 10 stopped before their first transient. The operating point of the calibration state, the whole pll_analog deck with the ladder at mid-level, failed with every hint (dynamic gmin stepping failed, and true gmin stepping returned a state that the bench refuses), as it does at ff without mismatch. The cause is not found yet, so those samples give no figure.

Sample 10 ran once the deck's operating point was solved at 0 °C and used as a nodeset, but sample 6 failed from that warm start too, and a ladder of temperatures converged at 27, 75 and 100 °C and failed at 110 and 125 °C. ngspice's own operating point by a transient from zero (``optran 1 0 0 10n 3u 0``: gmin and source stepping skipped, 3 µs in 10 ns steps) finds it. In a run of sample 6's calibration deck by hand at ss (schematic), every bias node lay within about 15 mV of sample 5's Newton solution, and a 20 µs transient moved none of them by more than a few mV; only the divider's latches, its input buffer's output and fdiv took other states. Newton from those voltages as a nodeset still fell back to gmin stepping, so the divider's dynamic nodes, held at 125 °C only by leakage and the 1 GΩ shunt, leave the matrix badly conditioned rather than the bias without a solution. The closed-loop benches now take the transient's operating point as the last resort, after the warm start, and try it first for the later decks of the same run. Sample 6 then gave −85.7 dBc (pump bench run by hand on sample 6's header and netlist, schematic).

The pump bench ran no state of the loop. It left the oscillator out, so vctrl carried C3 and its 30 fF wire instead of the running tank's varactors, it drove ref and fdiv in phase although the loop sits at its own offset, and it left the modulator out, so its −80.7 dBc at ss described no state of the loop. The bench now loads vctrl with a MIM plate sized to the running tank's load, finds each sample's lock from the pump's own charge over the modulator's busiest window at 23.6, and drives fdiv in that pattern about the lock. At ss the ten samples gave −84.3 to −83.1 dBc with fdiv 14 to 36 ps late at the phase detector's pins (``signoff sim`` of the pump bench, schematic).

The tank's load is measured in a 30 ns run of the bias, oscillator and buffers at the calibrated band, with vctrl held at the lock voltage plus a 10 mV tone at 100 MHz. The charge into the tank is fitted to a capacitance, a conductance and a dc current over the two tone cycles from 10 ns, and two MIM plates on the same tone give the plate's capacitance at the corner. At ss (band 2, no mismatch) it read 2.46 pF. Over a 160 ns run single cycles read 2.43 to 2.53 pF and pairs of cycles 2.46 to 2.48 pF. The fit's dc current moved from −0.8 µA to about zero over that run while the tank's bias settled, so it is no measure of the settled sink, and the pump deck draws none.

Keeping the oscillator running in the pump deck was compared with the plate in 80 ns of the pattern at ss, both decks run side by side: 39.1 CPU s with the tank, at 20 ps steps where the tank needs 8 ps, against 8.9 CPU s with the plate, whose load run costs about 3 CPU s. The 100 MHz tone over four-cycle windows agreed within 8 % in the two larger windows. The bench uses the plate.

The divider cost three quarters of a count run's CPU (24.2 against 5.7 CPU s for one 16 ns count at ss) and moved the tank by 10 ppm, so the pump bench calibrates without it. At ss it chose the same band, code and counts as with the divider, and no sample's operating point failed, sample 6 included. The fdiv pulses are one tank period wide (0.424 ns at ss) where a divider run gives 1.14 periods. The spur moved by 0.06 dB between the two widths.

The first static sweep stopped at the first fdiv edge ahead of the reference with "timestep too small" at 8 ps steps. It stopped at other edges at 10 and 16 ps and ran at 12 and 20 ps. Each time the last accepted point lay about 2.5e-21 s short of a source breakpoint after a quiet stretch of full-length steps. At reltol 1e-4 the same deck ran at 8, 16 and 20 ps, and the swept charges agreed within 0.3 fC. The pump decks now run at reltol 1e-4 with 20 ps steps. In a paired pattern run at ss the tone agreed with the 8 ps run within 0.03 dB in every window, at 38.7 against 64.7 CPU s.

The tone over a window of the pattern moves with the window's position, because the pattern's cycle charges are far from periodic. Over 30 cycles starting from the 2nd to the 10th cycle of one run at ss it read −83.7 to −89.7 dBc. The bench takes the 30 cycles of the busiest window after 10 warm cycles, where the pattern's phase spread is widest. The lock from the static sweep held, since the pattern run's own mean charge put every sample within 0.7 ps of its lock, and 10 ps more offset moved the spur by 0.4 to 1.0 dB.

Without device bypass the settling bench stopped at tt, because its load fit gave −0.09 pF. The fit read the tank's load from the charge through R3 in the first 40 ns after the tank's start, with the pump and ladder off. Without the artefact's sink that charge is the start-up's own, so it gives neither a capacitance nor a sink. The load run now holds icp at the preset, waits 100 ns for the start-up to die away and steps icp by 20 mV. The charge through R3 over the next 70 ns, less the sink's before the step, over the change of vctrl gives the capacitance, and the same step on the filter alone gives the filter's own 0.43 pF, which is taken off (the old fit counted C3 twice, since the reduced deck keeps the filter). The tank's load is 2.27, 2.79 and 2.47 pF at tt, ss and ff and its sink 0.03, −0.11 and 0.06 µA (settle bench, schematic).

The settling deck's operating point then failed every hint at tt. Dynamic and true gmin stepping failed, and the transient operating point stopped on "too many analog/event-driven solution alternations". The same deck converged at once with the 1 GΩ shunt that the loop decks carry, which the settling deck had left out because its phase node climbs to thousands of volts. The deck now carries the shunt, and a behavioural source cancels the shunt's current on the phase node.

With the loop bench's preset and its half-nanosecond step at 0.2 µs, the settling run at tt was not locked after 1.8 µs. The mean control voltage of the last 0.4 µs was 1.12 mV above that of the 0.4 µs before, while the residual stayed within 18 ps of its final mean over the last 0.5 µs. The filter zero's slow tail after both steps sets this (3.1 CPU minutes a simulated µs, 12.5 CPU minutes in all, settle bench, schematic). The run is now 2.4 µs with the step at 0.35 µs, as in the loop bench, and it locks at every corner.

The settling run was cut to 1.6 µs with the preset step alone, since its deck holds no oscillator whose start-up the second step has to wait out. It locked at tt and ss, but the control voltage's windows lay 0.80 and 0.63 mV apart against the 1 mV test (settle bench, schematic, count runs without the divider, 8.4 and 8.0 CPU minutes). The linear model gives the same slow tail after the preset alone (0.69 mV at 1.6 µs and 0.46 mV at 1.9 µs at tt), while the loop bench's step of 0.5 ns back against the preset's lead cancels most of it (0.12 mV at 1.9 µs). The settling run now takes the loop bench's preset, step and 1.9 µs. The tank's load that its load run fits without the divider is 2.256 and 2.768 pF at tt and ss, within 0.8 % of earlier runs with the divider (2.27 and 2.79 pF). At ff the same load run with and without the divider, paired on one calibration (a development script on the bench's header, schematic), gave 2.508 and 2.545 pF and a sink of 0.05 and 0.14 µA, and the run with the divider alone took more than 4.5 CPU minutes, so the bench's load run leaves the divider out.


Block measurements
------------------

The first tuning run of the blocks bench (tt, schematic) fitted an exponential settling to eight windows of each 30 ns run and stopped at band 12, level 3, where the fit did not converge. Runs of 100 to 150 ns showed why: after the tank's common mode settles (about 17 ns), the varactors' bias nodes behind their 6 kΩ resistors and coupling capacitors keep the frequency creeping up for well over 100 ns, so no single time constant fits. The bench now counts in the loop bench's own window (8 to 16 ns) and reports the drift from one 150 ns run at the channel's band (3.7 MHz at tt).

The first pump-current run printed 191 of its 192 values, because an ngspice note split one echoed line of the log. The decks now append their values to a file of their own.

The first impulse-sensitivity run read the kicks' phases on the reference run's crossings. The two runs start about 115 ps apart, so the phases were off by a quarter period and the sensitivity jumped at one phase. The phases are now read on the kicked run's crossings, and the sensitivity came out smooth and close to a cosine (oscillator noise of the blocks bench, tt, schematic).

At ff the first tuning run of the blocks bench stopped at its first operating point, where dynamic gmin stepping failed at −40 °C (schematic). The oscillator bench passes there only because its deck accepts the true gmin stepping that follows. The same circuit converged at −20 °C, and at −40 °C from a nodeset of that solution. Each deck of the blocks bench now solves its own operating point at −20 °C or warmer first and starts from it, and the tuning table runs one band a deck, because a nodeset taken at band 0 did not carry the operating point of band 1 at ff.

The blocks bench's tuning table at tt gives pump code 11 through the calibration's own arithmetic, where the loop bench chose code 9. A deck run by hand (band 6, tt, schematic) counted the five levels in the same 8 to 16 ns window after two starts: the tank imbalance of the oscillator bench gave 94.3 MHz/V, and the loop bench's current pulse into the output stage gave 104.2 MHz/V. The 150 ns runs of the blocks bench give 96.5 MHz/V. A short count therefore measures the start-up as much as the gain, and the drift figures of the blocks bench give its size at each corner.


Pump charge in the modulator's pattern
--------------------------------------

The charge bench (schematic, first cut) gave early and late slopes of 221.6 and 219.5 µA against a DC Icp of 232.9 µA at tt, a mean slope 5.3 % low, and 6.3 % low at ss and 5.8 % at ff. Each one-sided pulse moves icp by about 110 mV/ns on C2. The drain of the active current source follows icp through its switch and keeps the charge it took, and the drain of the idle source, parked on a vdum that lagged icp by up to 159 mV, jumps to icp when its switch closes. Both charges grow with the pulse width, so they lower the slope rather than add an offset. The UP cascode was narrowed from 400 to 200 µm (its replica from 100 to 50 µm) to halve the larger of the two drains, and the op-amp's tails were raised to 120 µA with 2.9 pF on vdum, so that vdum follows the ripple. The charge bench then gave 228.4 and 224.8 µA at tt (mean 2.7 % low, early against late 1.6 %) but a mean 3.05 % low at ff, so the tails went on to 200 µA. With them the bench gives a mean slope 2.4 % low at tt, 2.5 % at ss and 2.6 % at ff, early against late within 1.7 %, and v(vdum) − v(icp) peaks at 99, 87 and 136 mV in the pattern (159, 129 and 232 mV in the first cut).

The narrower UP cascode raised the UP/DN mismatch at ss to 2.4 % at 0.45 V (pump_dc bench, schematic), because its larger gate-source voltage left the UP mirror too little drain voltage. The self-bias resistor of the PMOS reference was doubled to 6.4 kΩ, which gave 1.7 % at 0.45 V and −0.8 % at vdd − 0.45 V at ss. With it the loop bench at tt stopped before its alignment run, because dynamic gmin stepping failed on the closed-loop deck with all three hints, while the calibration decks with the pump off converged. In the PMOS reference the larger drop leaves the replica cascode almost no drain voltage. Decks of the same operating point run by hand converged with 5.1 kΩ and with the first cut's 3.2 kΩ, and the resistor is now 5.1 kΩ, which gives 1.9 % at 0.45 V and −0.9 % at vdd − 0.45 V at ss (pump_dc bench).

The PFD's reset pulse was 317 ps at ss (pfd bench, schematic). The disarming devices were minimum width and the keepers' 2 µm gates loaded the first output stage inside the reset loop. Wider disarming devices, the NAND and the reset inverter, and keepers of 1 µm length shorten it. With the DN skew below, UP is 268 ps and DN 226 ps wide at ss (reset_ps 247) and 160 and 136 ps at ff, and the charge bench's 10 ps steps near zero show no dead zone.

At zero phase error the phase detector and pump left −11.0 fC a cycle at tt (charge bench, code 9), because the DN switch turned on well before the wide UP switch. The DN driver's rising edge was weakened, which gives −6.2 fC at tt, or a zero-charge phase of 18 ps (−4.6 fC at ss, −6.5 fC at ff).

With these blocks the loop bench at tt (schematic) locked from 0.90 µs with a static phase offset of 313 ps against 627 ps before, v(vdum) − v(icp) peaking at −80.5 mV against −132 mV, 18.75 mW and 8.1 CPU minutes per µs.

Model against the transistors
-----------------------------

The first model runs at the three corners (model bench, schematic) put the gain register's centred value at 8.48 at tt, 8.65 at ss and 8.39 at ff against its reset value of 8.1, so the loop bandwidth sat 5 to 8 % low at most channels. The reset value is now 8.5 in the RTL and in the Python calibration, and the bandwidth over the channels is 0.963 to 1.056 MHz at the three corners.

The jitter sum read 2.23 ps at tt, 2.04 ps at ss and 2.64 ps at ff (model bench, schematic), with the folded term the largest (1.69, 1.68 and 1.94 ps). Of the 2.56 fC rms charge error at tt, a least-squares fit on each cycle's phase error and the one before left 1.0 fC unexplained, and that remainder enters the sum as white current noise. The same pattern deck at tt run with a 4 ps time-step limit or at reltol 1e-4 left 0.56 fC, and its charge differed from the default run by 1.1 fC rms, so about half the remainder was integration error. The charge decks now run at reltol 1e-4, for 15 % more time points. This was the first attempt at the jitter row. The sum was then 2.12 ps at tt, 2.04 ps at ss and 2.57 ps at ff, still over 2 ps. The 4 ps run itself stopped at 1.1 µs with "timestep too small" at the op-amp's tail, which is listed.

The folded term then stood level with the modulator's own term from 1 to 40 MHz (−110 dBc/Hz at 9 MHz at tt in the model bench's phase noise table), where the pump's nonlinearity should leave it some 30 dB lower. The model bench handed the noise sum each cycle's whole charge instead of its charge error, so the sum counted the modulator's phase through the pump a second time. The bench now passes the charge error (net charge less Icp times the cycle's phase error). With that the sum is 1.57 ps at tt, 1.77 ps at ss and 1.91 ps at ff, within the 2 ps limit.

The model's residual followed the transistor loop within 8.0 % at ss but 55.9 % at tt (loop bench, schematic, first runs with the agreement). At ss the two curves lie on each other from the 1 ns preset to the end. At tt the transistor residual falls to 670 ps within 0.25 µs and then creeps down to 595 ps over 2 µs, while the model falls more slowly and smoothly. The sink into the varactors, 7.6 µA at tt and 2.7 µA at ss at the end of the run, builds up while the oscillator settles, and the oscillator's frequency drifts for over 100 ns after start (3.7 MHz at tt and 0.8 MHz at ss, block runs), but the model holds the sink at its final value from the start. This was the first attempt at the agreement row, which stays pending at tt.

For the second attempt the loop bench runs a second deck beside the closed loop: the same deck and preset with the pump off and the filter's main node icp held at the preset by an ideal source, so that R3, C3 and the varactors lie between it and vctrl as in the loop (``muntin.startup``). Its source current is the sink through R3, and the part of the tank's frequency change that kvco times the change of vctrl does not explain is the oscillator's own drift, both per reference cycle. At tt (schematic) the sink rises from 0 to 5.8 µA within 0.1 µs and to 6.8 µA by 0.6 µs, and the drift peaks at 1.4 MHz and falls below 0.1 MHz by 0.8 µs. The model takes both cycle by cycle. A first try held vctrl itself by the source, which removes the tank's ripple on vctrl; that run's sink fell from 6.9 to 6.3 µA while the loop's grew, and the model then read 26 % (the loop run of the clean-clone check of the previous tree, compared by hand). With icp held, the loop bench gave 10.1 % at tt, 8.7 % at ss and 3.5 % at ff (``signoff sim`` of the loop bench at each corner, schematic), where the settled model had read 55.9 %, 8.0 % and 2.9 % from the same transistor runs. The start-up run costs 18.3, 18.7 and 26.0 CPU minutes at tt, ss and ff on its own core; the loop run beside it slowed from 8.1 to 9.7 CPU minutes a simulated µs at tt and from 12.0 to 15.7 at ff. The model bench's lock time does not use it, because the oscillator has run for the whole calibration by the time the loop closes.


Loop filter and the oscillator's load
-------------------------------------

The filter bench read fp2 = 2.52 MHz at ss where the model bench's element fit read 3.46 MHz (schematic, the filter of that time). The bench's deck held the filter only through 1 GΩ from c1top, and at 125 °C the varactors' junction leakage pulled vctrl from 0.855 V to 23 mV (an operating point of the same deck run by hand at ss), where the varactors load it more. The model bench's own deck also tied the pump DAC's output to the source that held icp, because both nodes were named icp_ref. Both benches now run the one deck in ``benches/filter.sp``, which holds icp at mid-level through 10 MΩ (vctrl at 0.864 V at ss) and measures the oscillator's load behind a sense source, and the element fit counts that load as a known admittance. With the filter of that time it read fp2 = 3.47 MHz at ss (filter bench, schematic).

The model took the varactors' load on vctrl at rest and at mid-level for every channel (2.16 pF at tt), although the load moves with the control voltage and the tank's swing was not counted. A tone of 10 mV at 20 MHz on icp, with the tank running, now gives the running load from the current into the oscillator's control pin, averaged over whole tank periods and read over two tone periods after 100 ns of start-up. In development runs at tt in band 6 (schematic, tone at 10 MHz) it read 2.20 pF at 0.9 V against 2.12 pF at rest, 2.81 against 2.78 pF at 0.5 V and 1.68 against 1.64 pF at 1.3 V. A tone at 5 or 20 MHz, or of 20 mV, moved the running figure by under 1 %, and a window that started 50 ns after start-up read up to 3 % high, because the varactors' bias was still settling. The running load therefore stays within a few percent of the load at rest (the model bench reads 1.0, 4.8 and 7.9 % above it at tt, ss and ff), while both fall by a factor of 1.7 over the control range. The model bench now measures the running load at channel 23.6 and carries it to every other channel by the load at rest at that channel's own lock voltage, measured in the same deck.

The planned filter ratios cannot all hold with that load. C3 = 0.2·C2 would give C3 = 0.88 pF with C2 = 4.4 pF, while the running tank alone puts 2.1 pF on vctrl. C2 and R3 were derived again from the architecture's own definitions of the poles, fp2 = 1/(2π·R1·C2) = 6·fc and fp3 = 1/(2π·R3·C3) = 12·fc at fc = 1 MHz, with R1 = 6.0 kΩ, C3 of 0.43 pF drawn and wired plus the running tank's 2.11 pF at tt, and 0.32 pF of pump and op-amp drains on icp counted in C2. This gives C2 = 4.1 pF drawn (4.4 pF in all) and R3 = 5.2 kΩ, so C3 is 0.58·C2. The filter's exact poles are then 3.49 and 21.5 MHz at tt with the load at rest (filter bench, schematic), where the first cut of 2.1 pF and 5.1 kΩ gave 4.4 and 31 MHz in the same deck. The pair whose exact poles lie nearest 6 and 12 MHz (C2 = 3.8 pF in all, R3 = 8.7 kΩ, 3.3 and 15.7 MHz) was also worked out, but a phase-domain estimate with the RC products scaled as at ss gave it 55.4° of margin against 57.5° for the chosen pair (model only, no bench run).

With the larger C2, icp moves less for each pulse, and at tt the dummy node's peak in the modulator's pattern fell from 112 to 83 mV, the charge error from 1.93 to 1.05 fC rms and the gap between the early and late slopes from 2.23 to 1.05 % (model bench, schematic).


Cost of the model bench
-----------------------

The model bench took 14.8 CPU minutes at tt (``signoff sim``, schematic, on a machine shared with three other benches): 6.1 for the tuning table of 16 bands at five levels, 6.8 for the charge decks, 1.3 for the oscillator's noise and about 0.5 for the model. The bench now runs only the tuning points that the calibration reads at the channels 23.1 to 24.2 and at 24 + 2⁻¹⁰, mid-level alone for a band that the search only passes and the other four levels for a band that it chooses (31 of the 80 points at tt, 2.1 CPU minutes). A development run at tt with the whole table gave those 31 points to the hertz, so every row is taken from the same figures as before. The whole table, which the logic bench's tables need, is run when ``MUNTIN_WHOLE_TUNING=1`` is set (5.8 CPU minutes at tt). The static sweep stops at ±1.5 ns, the outer end of the slope fit, because the modulator's phase stays within 0.85 ns of the offset. The charge decks run with a 50 ps time-step limit in place of 20 ps. At tt (development runs, schematic, the filter above) the jitter sum and each of its terms were the same in both runs (1.231 ps), the slopes moved by 0.04 % at most, the charge at zero phase error by 0.09 fC and the stretch figure of the fractional spur from −37.9 to −38.3 dBc, for 40 % less CPU in those decks. The bench then took 7.8, 7.3 and 8.4 CPU minutes at tt, ss and ff, and 8.0, 7.5 and 8.6 minutes of wall time (``signoff sim``, schematic, two corners side by side).


First 2/3 cell
--------------

The first layout failed DRC on li and mcon spacing (li.3, ct.2) at one column only, where the pmos contact of q_pre stood beside the nmos gate of xq11. The script spaced each column by the slots of its own row, 0.29 µm between a contact and an empty slot, so the contact's li down to its track and the gate's li pad on the same track lay 0.12 µm apart. The column pitch now also holds each pmos slot against the nmos slot beside it, 0.36 µm for li beside li and 0.5 µm for a poly pad beside a pad.

Thinning the first-metal tracks to 0.14 µm between mcon pads then failed m1.2 where two pads of one net stood 0.36 µm apart, because the line between them left a notch of 0.07 µm. Pads closer than the metal spacing are now drawn as one.

The drawn cell then failed LVS in its own configuration, because the schematic still held its eight estimated wire loads (cw_q_pre and the rest), which LVS refuses as ideal elements. They were removed, since the extracted wiring now takes their place, and the match passed.

The extracted cell divides up to 4.0, 3.15 and 4.85 GHz at tt, ss and ff against 4.6, 3.6 and 5.65 GHz for the schematic (tspc bench, the extracted figures from the clean-clone ``.ci/run`` of commit 37a8da5 and the schematic's from ``signoff sim --schematic``, dividing by 3 sets both). The loss comes from the wiring and not from the drawn junctions. With every extracted wire capacitor removed from the ss netlist the cell reached 3.65 GHz, and no single group of nets dominates: without the wiring of q, q_pre and q_eval it reached 3.3 GHz, without that of m_pre, m_eval and qb 3.2 GHz, without that of clk 3.2 GHz, with the wiring of clk alone 3.65 GHz, and without that of mb 3.1 GHz, one 50 MHz step below the whole netlist, so the edge found moves by about a step with small changes (development runs of the tspc deck on edited extracted netlists at ss). The first floorplan ran mb, the guard's output, 44 columns across the cell to the state flop's gates (5.1 fF of wiring). Placing the guard flop and its output stage beside the state flop's mb gate cut mb to 4.1 fF and mod_in from 2.8 to 1.9 fF, but qb rose from 2.8 to 3.7 fF and the speed at ss stayed at 3.15 GHz. The second floorplan was kept. The row's margin at ss is 14.5 %.

Above its speed the extracted cell divides by 3 and 4 in turn in place of 3 and 2 at ss (3.6 GHz), or gives a pattern of no fixed length (3.2 GHz). Every frequency from 2.0 to 3.1 GHz in steps of 0.1 GHz passes in both moduli (a development copy of the tspc bench on a fixed grid at ss, the first floorplan), so the bench's bisection finds the same edge as a sweep would.

The substrate tap under the ground rail stood 0.095 µm above the cell's lower edge, where the psdm begins, so the implant enclosed the tap by 0.095 µm against 0.125 µm (psd.5a). The kit's KLayout deck holds no implant enclosure rule and Magic's rules in signoff did not report it, so signoff's DRC passed the cell. The tap now stands 0.125 µm above the edge, which moves everything above it up by 0.03 µm and leaves the extracted netlist the same, device for device and capacitor for capacitor (``signoff run signoff/div23_tspc.toml`` on the cell before and after). ``tests/test_layout.py`` checks the enclosure of every diffusion and tap by its implant on the drawn cell.


Speed search of the divider
---------------------------

The div bench tried only 2.75, 3.25 and 3.75 GHz, in three runs of 450 periods, so with the first cell extracted it showed at ss only that the divider passes 2.75 GHz and fails 3.25 GHz, while the cell alone reaches 3.15 GHz. It also cost 5.1 to 5.3 CPU minutes a corner in the clean-clone CI run of commit 37a8da5, against the 2 to 3 planned. A bisection on the tspc bench's 50 MHz grid from 2.4 to 5.6 GHz takes six steps. Six runs through every modulus at 25 steps a period (27 s each at tt) and the 2.4 GHz run (47 s) would still cost 3.5 CPU minutes a corner before CI's load.

The bench is now a command bench (``benches/div.py``). The 2.4 GHz run, at 50 time steps a period, judges every modulus and gives the delay, its movement with the modulus and the p margin. Each bisection step then runs only the counter's first three moduli (31, 16 and 17, 89 periods), which hold the wrap where every p bit falls, at 25 steps a period. The frequency that the steps leave is run through every modulus, and should that fail, runs through every modulus bisect below it, because a short run that passes says nothing about the moduli that it left out. Each run stops three periods after the last edge that it judges, as the 2.4 GHz run placed that edge.

The operating point chose the counter's first state, 15 at tt and 1 at ss, so at ss the short runs judged 17, 18 and 19 and missed the wrap. The deck now sets the counter's outputs to 15 by ``.ic``, and the first flop's master as well, because fdiv rests high at the operating point and holds that master closed. With the outputs alone the first flop flipped within a period at ss and the count began at 16.

In development runs with 50 steps a period in the search (``python3 benches/div.py --search-steps 50`` as a bench of a configuration in ``build/`` that includes ``signoff/pll.toml``, first cell extracted) every search run gave the same verdict as at 25 steps, at tt, ss and ff, and the highest frequency was the same. Only the form of the failures above it changed, for example 32, 16 and 18 periods against one fdiv edge too few at 3.15 GHz at ss.

The bench then gave these figures (``signoff sim`` of each corner in turn, first cell extracted, with simulations of other work running on the machine's 8 cores).

===================================  ======  ======  ======
figure                               tt      ss      ff
===================================  ======  ======  ======
fmax_ghz                             3.95    3.10    4.85
fdiv_delay_ps                        198.82  262.99  156.30
fdiv_pattern_ps                      2.82    3.81    2.20
p_margin_ns                          0.233   0.300   0.182
runs                                 8       8       8
cpu_min                              1.90    1.92    2.00
file-time minutes of the run folder  1.94    1.96    2.04
===================================  ======  ======  ======

Alone on a lightly loaded machine the bench took 1.81 CPU minutes at tt, where the old deck took 2.47 minutes of file time. The 2.4 GHz run takes 47 to 51 s of that, the run through every modulus at the edge 27 s and each short run about 7 s.

The delay is now taken from the clock edge just ahead of the fdiv edge. The old deck laid an ideal grid from the second clock edge, but the buffer's edges still move by about 2.5 ps over the first ten periods, so at tt it read 201.3 ps where the clock edge ahead gives 198.8 ps on the same run. The pattern is taken over the sixteen edges that follow one cycle of each modulus.

Above its speed the divider at ss reads 32, 16 and 18 periods (3.15 and 3.2 GHz), one period too many in each cycle where p0 is high and the first cell swallows. The whole divider then stops one grid step below the cell alone at ss (3.10 against 3.15 GHz) and at the same step at ff (4.85 GHz).

Cost of the settling, pump and model benches
--------------------------------------------

The settling run holds no tank, so its time-step limit went from the loop's 8 ps to 50 ps, the scale of the reference's 40 ps edge and the model fdiv's ramp of an eighth of a cycle. At ff the first such run stopped with "time reversal in Icarus Shim VPI" (``signoff sim`` of the settle bench, schematic but for the extracted first divider cell). The phase model moves its threshold by a delayed assignment inside the co-simulation, and d_cosim shortens any step that has passed such an output by more than the model's output delay, then 20 ps. When the shortened step was refused in its turn, Icarus could not step back. The co-simulation's output delay is now 60 ps, no less than the step limit, so that every output is delivered within its step, and the threshold's own delay now counts it in, so that the model's fdiv pulse lasts the divider run's width from the rise that the co-simulation sees (20 ps less than before). The bench refuses a step limit above that delay. At ff the run then ended with locked = 1 and settled in 0.690 µs, as at 8 ps. At tt, run side by side with the 8 ps bench of the tree before, the residual moved by at most 1.24 ps in any cycle (0.50 ps rms), vctrl by at most 0.07 mV, and the settling time by one reference cycle (0.760 against 0.770 µs). A 100 ps limit moved them by as much (1.17 ps), so the difference is the integration's own scatter and not a lack of resolution. The bench took 3.04 against 5.90 CPU minutes and its settling run 0.66 against 2.12 CPU minutes a simulated µs.

With UP and DN swapped (the pump_sign fault planted in a copy, tt), the settling bench stopped with "the run's moduli do not follow the modulator's sequence" instead of printing locked = 0. The loop ran away (vctrl from 0.882 to 0.136 V, the model oscillator at 2280.8 MHz at the end, the first slip at 0.30 µs, read again from the run's waveforms by the lock measure), so the oscillator period of the final window no longer gives the run's moduli, and the bench computes the static offset before it prints the lock figures. A stopped bench is no catch, so the fault stays on the ten-cycle bench, and this limitation is listed. With C2 ten times its value (the filter_c2 fault) the same bench printed locked = 0 at tt, with the control voltage's windows 10.6 mV apart and 65.9 ps of residual rms, so the settling run would catch that fault for about 3.2 CPU minutes a corner against the model bench's 5. The fault stays on the phase margin all the same, because one of the two circuit faults must move a row of the model, and the ten-cycle bench's pump_sign moves none.

Two other cuts were tried and not kept. The pump bench with 3 warm cycles in place of 10 before its pattern window and 2 in place of 4 before its sweep took 1.21 and 1.16 CPU minutes for the first two mismatch samples at ss against 1.39 and 1.28, but the spur moved from −90.0 to −88.2 dBc and from −89.6 to −88.0 dBc and the first sample's lock from −18.2 to −8.2 ps, because the pump side has not settled into the pattern after 30 ns. The model bench without the nodeset run at tt and ss, where it only repeats the deck's own operating point, cost no measurable CPU less at tt (5.07 against 4.98 CPU minutes on a shared machine) and moved the phase margin from 60.29 to 60.31°, the flicker corner from 636 to 616 kHz and the fractional spur from −45.9 to −45.7 dBc, so the nodeset stays.

The ten-cycle bench with the modulator in Verilator, as in the loop bench, took 4.75 CPU minutes at tt against 4.57 with Icarus, the two run side by side. Its three ten-cycle runs cost 1.13, 1.18 and 1.02 against 1.13, 1.14 and 1.09 minutes, so the library's build was not repaid, and dv_late moved from 11.069 to 11.060 mV. The bench keeps Icarus.

No cut of the loop bench was found. A 40 ns run of the closed-loop deck at tt (ten-cycle deck with the Verilator modulator, ngspice's own accounting) spent 72 % of its 24.6 s in device evaluation, 12 % in factoring and 4 % in solving, over 5,734 time points with 8 % refused and 3.8 Newton iterations a point. The same deck with ngspice's older sparse solver in place of KLU took the same time points to within 2e-8 V but 27.9 s. The deck already saves only the vectors that the bench reads, and an operating point takes 0.5 s, so what leaves the solution unchanged is worth a few percent at most, and no 1.9 µs run was started.

Calibration counts and the oscillator's slow settling
-----------------------------------------------------

The loop, settling and ten-cycle benches took one settling correction from band 8 at mid-level (the change from the 8 to 16 ns window to the last 30 ns of a 140 ns count run) and added it to every band and level. Count runs of 2 µs at ss in band 2 (the count deck without the divider, ``signoff sim`` of a development bench) show that the oscillator is far from settled by 140 ns there and that its settling depends on the level. From their 8 to 16 ns readings the five levels moved by +0.55, +0.66, +0.85, +0.69 and +1.02 MHz at 100 ns and by −0.20, −0.26, −0.46, −1.18 and −1.51 MHz at 2 µs. At level 4 the frequency still fell by 0.065 MHz in 40 ns at 0.69 µs, a time constant of about 0.5 µs. In a 300 ns run of the same level the coupled slices' bias tap (vtap of ``vco_core``) fell by 18 mV within 10 ns of the start and was still rising by 0.45 mV in 10 ns at 290 ns, past its value at the start, while the tail node had settled by 60 ns. The tap charges the coupling plates and the native slices through 6 kΩ and the divider's 15 kΩ, which gives a time constant of that order. At ff (band 9, 400 ns runs) level 2 had settled by 100 ns, level 0 by 300 ns, and level 4 still fell by 0.12 MHz in 100 ns at 400 ns. These count decks cost 2.8 to 3.4 CPU minutes a simulated µs on the shared machine, so runs to the end of the settling would cost about 6 CPU minutes a level at ss.

Each level of the chosen band now has its own count run of 100 ns, and the mid-level's run lasts 320 ns. Its change after 100 ns is added to the other levels, and the band search keeps the single correction of its first run. This costs about 2 CPU minutes a corner more than the 16 ns level runs. The settled frequencies of the 2 µs runs at ss give the same pump code (14, with G·N/s at 30.07 against the calibration's 29.43), but at level 4 the calibration still reads 1.95 MHz above them, or 0.63 of a level count. Against 300 ns runs of the same band and level (``make cal-check``) the calibration's counts differ by −0.16 to +0.45 MHz at ss and −0.70 to +0.61 MHz at ff, and neither band nor code changes, but the 300 ns runs at ss have not settled either.

Phase detector in the count decks
---------------------------------

The count decks' operating point left the idle phase detector with upb low while up was low, so the pump's UP switch was on. upb rose to vdd 14.4 ns into the run, inside the 8 to 16 ns count window, after icp had risen by about 4 mV, and icp took about 100 ns to return (tt, band 6 at mid-level, a 300 ns development deck on the calibration's header with the detector's outputs saved, schematic). It came to light when a count deck was run without the phase detector, the pump and the pump DAC. At tt in band 6 at level 4 its 8 to 16 ns reading rose by 1.54 MHz and its 70 to 100 ns reading by 0.12 MHz (100 ns development decks). With the detector's flip-flops preset idle, as in the closed-loop decks, the whole deck read 2406.415 and 2408.227 MHz there and the deck without the three cells 2406.417 and 2408.227 MHz. Holding the detector's outputs at their operating-point levels kept the UP switch on and moved the later reading by −1.47 MHz. Leaving out the pump reference and the op-amp as well moved it by a further 0.03 MHz through the bias lines, so they stay in the deck.

The count decks now leave out the phase detector, the pump and its DAC, which also removes the fault. ``make calibration CORNER=tt`` with the idle preset on the whole deck (commit 26ed3b9) and ``make cal-check CORNER=tt`` without the three cells (commit 08df3c1) print every figure alike within one unit of its last digit, and the count runs cost 1.72 against 3.29 CPU minutes. Against ``make calibration`` on commit 8a4e2b9 the band, the pump code and every count are unchanged at tt, ss and ff. The preset vctrl moved from 0.8844, 0.7068 and 0.7804 V to 0.8839, 0.7087 and 0.7815 V, and G·N/s from 26.955, 29.426 and 24.100 to 26.847, 29.082 and 23.977. The spread of the level settling grew at ss and ff (0.466 to 0.981 MHz and 0.840 to 1.588 MHz), and the settling uncertainty of a level count is now 0.426, 0.316 and 0.512 against 0.487, 0.150 and 0.271. At ff the search step at band 10 is flagged as well. Against the 300 ns runs of the same decks (``make cal-check``) the band counts moved by 0.042 MHz or less. The largest level error went from 0.392 to 0.372 MHz at tt, from 0.452 to 0.590 MHz at ss and from 0.605 to 0.518 MHz at ff, all at level 4. Level 0 at ss moved from −0.118 to −0.506 MHz, and level 3 from −0.012 to +0.179 MHz at tt and from +0.169 to +0.347 MHz at ff. Without the pump's disturbance the levels settle further apart, which the larger uncertainty shows.

The pump bench reads every count from 8 to 16 ns, inside the detector's flip. On the count decks without the three cells its pump code moved in five of its ten samples at tt (four from 11 to 10 and one from 10 to 11), and the spur moved by up to 0.6 dB (``signoff sim signoff/pll.toml pump --corner tt`` on commit 84880d5, against that of commit 8a4e2b9). Its count decks keep the three cells and the operating point as before, so only the settled calibration leaves them out (commit 0a80500).

Shorter count runs were replayed on the stored runs of ``make calibration`` and ``make cal-check`` (commit 8a4e2b9, a development script that reads their raw files), and none kept the calibration as near its 300 ns runs at every corner. Level runs of 80 ns raised the largest level error at ff from 0.605 to 0.843 MHz, and level runs of 50 ns changed a level count at tt. A first band run of 60 ns lowered the largest band error at tt and ss (0.926 to 0.567 and 1.167 to 0.986 MHz) but raised it at ff (0.703 to 0.942 MHz). On the new decks, level runs of 200 ns would bring the largest level error to 0.169, 0.243 and 0.208 MHz at tt, ss and ff, at about three quarters of the former calibration's CPU (the same replay on the runs of commit 08df3c1).

OpenROAD flow of the control logic
----------------------------------

The first constraints declared ref_clk and fdiv asynchronous with ``set_clock_groups -asynchronous`` and bounded the crossings with ``set_max_delay -ignore_clock_latency``. In OpenSTA the clock groups remove every path between the two clocks, the bounded ones too, so ``report_checks`` from fdiv to ref_clk found no path at all (a test session on a synthesised ``freq_counter``). The SDC now gives no clock groups and lists each crossing with a bound of one fdiv period and a false hold path: the Gray count into its synchroniser, the loop and modulation enables into theirs, the channel word into the modulator, and the reset into both synchronisers. A path between the clocks that is not listed is then timed as synchronous and shows in the report, where the groups would hide it.

Synthesis merges the Gray count's top bit with the binary count's, because both hold the same value, so no ``counter.gray[15]`` register is left and that bit crosses from ``counter.binary[15]``. The Gray crossing is therefore named by its destination (``counter.gray_meta``) from the fdiv clock, not by its source registers.

The stock mapping through ABC turns the modulator's and the calibration's adders into ripple chains. Synthesised and timed without wires at ss, the netlist missed setup by 10.2 ns on ref_clk and 14.8 ns on fdiv, against 2.2 and 8.2 ns with ``SYNTH_ARGS = -noabc``, at 5,930 cells against 5,270. The flow keeps ``-noabc``.

``report_checks`` writes to OpenSTA's report stream and returns nothing, so a report cannot be built from its Tcl result. The corner script wraps it in ``sta::redirect_file_append_begin`` and ``sta::redirect_file_end``. ``extract_parasitics`` on a database without detailed routes extracts nothing and writes no SPEF, and the script stops there, so only the routed ``6_final.odb`` can be timed with it.

The flow bench printed no figure for the period that it had timed, so a constraint that lagged the oscillator's range could pass every row. Each corner's session now writes the periods of its clocks as read from the session's own clocks (``get_property`` of the clock's period), and ``muntin.flowreport`` refuses a report without them and two corners that disagree, before the bench prints ``fdiv_period_ns``.

Detailed routing runs pin access twice, about 4 CPU minutes each time, because the antenna repair after the first pass adds diodes (4 in the bench's run) and the router starts again. A development run that repaired antennas after global routing with a ratio margin of 30 % still found 2 violations after detailed routing and inserted 3 diodes, so the second pass stayed. It cost 28.8 CPU minutes against 29.6 for a stock development run on the same shared machine, and was not kept, because the second pass remained.

A run of the flow bench on commit 8a4e2b9, with the logic of 4ed1587, did not finish detailed routing. From the fifth iteration on, 6 met3 spacing violations stayed between three pins on the right edge (``reg_write_data[7]``, ``reg_read_data[7]``, ``reg_read_data[25]``) and VDD. The last met4 strap of the power grid lies on the core's edge and reaches 0.8 µm past it, 0.3 µm from the die's edge with the stock core margin of 1 µm, so the met3 pads of its vias sat beside the pins. The run was stopped after iteration 20, with 24.1 CPU minutes in detailed routing. The core now sits 4 µm inside the die (``CORE_MARGIN``), and no violation is left after the first pass.

Global routing already runs pin access and stores the access points, so detailed routing was given ``-no_pin_access`` through ``DETAILED_ROUTE_ARGS``. Its first pass routed exactly as before, with the same violations in each of its first 11 iterations, and took 3.5 CPU minutes less. The antenna repair after that pass then added 6 diodes, and the second pass, which has no access points for them, stopped on an assertion in ``drt::io::GuideProcessor::coverPins`` (signal 6). The option was dropped, so pin access runs again in both passes of detailed routing.

Lock measure and the loop's static offset
-----------------------------------------

The lock judgement read 1 for loops that removed nothing. It asked for no slip, the residual within ±50 ps of its final mean over the last 0.5 µs and the control voltage's two 0.4 µs windows within 1 mV, and an open loop (pump dead, vctrl flat) with the bench's 1.1 ns preset lead, its 0.5 ns reference step and a free-running error of up to 0.45 MHz meets all three. ``locked`` now also asks that the static offset over the pattern lies within ±100 ps, so that the preset's lead was removed, and that the residual jumps by at least 0.8 of the step at the first reference edge that the step moved, against a line through the six edges before it, so that the step was applied. The loop and settling benches take the same judgement from ``muntin.lock`` and print the jump as ``step_jump_ps``. The transistor loop reads a jump of −492.5 ps at tt and −489.7 ps at ss (loop bench, first divider cell extracted), and the settling bench −493.0 ps at tt with an offset of −11.4 ps. Synthetic open loops with the bench's lead and step at 0 and ±0.3 MHz, which still settle, read 0, as does a settled loop whose step was not applied.

The loop's static offset read +45.3 ps at ss where the model bench's charge balance gave −9.8 ps, and −12.0 against +3.9 ps at tt. The loop had not reached the balance in the final window. A type-2 loop ends on the filter zero's slow tail, in which the pump keeps charging C1 through R1 while vctrl stays almost still, and the phase error that pays for that charge sits in the final mean. At ss v(c1top) still rose by 5.7 mV/µs between its means over the last two 0.2 µs windows, while the control voltage's windows lay 0.35 mV apart, and the mean drop across R1 over the last 0.5 µs carried 1.24 µA into C1, with another 0.04 µA leaving through R3. At 216 µA a cycle of 10 ns needs 59.5 ps of phase error for that current. The same reading at tt is −0.24 µA and −9.5 ps. The divider's delay with its modulus (3.9 ps p-p at ss, div bench) and the sink through R3 cannot move the offset by more than about 2 ps each.

The loop bench now prints the pump's mean net current over the final window (``pump_net_ua``), its share of the offset (``offset_tail_ps``) and the offset less that share (``settled_offset_ps``), where the pump's mean charge is zero as in the model bench's balance. The run's length is unchanged. ``scripts/offsets.py`` prints both offsets and their difference from the runs' logs.

==========================================  ======  ======  ======
figure (ps, loop and model benches)         tt      ss      ff
==========================================  ======  ======  ======
static offset over the pattern              −12.0   +45.3   −12.9
share of the pump's net current             −9.5    +59.5   +8.7
settled offset                              −2.4    −14.2   −21.6
model bench's offset                        +3.9    −9.8    −6.1
settled offset less the model bench's       −6.3    −4.4    −15.5
==========================================  ======  ======  ======

The pump's net current is −0.24, +1.29 and +0.24 µA at tt, ss and ff. The figures come from ``signoff sim`` of the loop and model benches at each corner on this branch, first divider cell extracted. The two offsets agree within 20 ps at every corner, so the model's noise terms stay centred at the model bench's figure. Most of what is left at ff comes from the operating point of the model bench's charge sweep, which takes the code and lock voltage of its own calibration (code 13 at 0.905 V at ff) where the loop runs at code 8 and ends at 0.794 V. The charge bench's static sweep at ff puts the charge at zero phase error at 1.52 fC and the zero-charge phase at −4.3 ps at the model bench's point, and at 4.03 fC and −13.8 ps at the loop's (``benches/charge.py --code 13 --vlock 0.905`` and ``--code 8 --vlock 0.794`` under ``signoff sim``), so the balance at the loop's own point would move the model bench's offset by about −9.5 ps, towards the loop's settled −21.6 ps. The model bench and the loop bench calibrate on different count runs, and which code the logic would pick is a separate open item. A fit of the slow mode alone, with the model's time constant of 1.30 µs at ss, to the difference of the transistor and model residuals read a tail of only 37 ps at ss, because the model's own residual, started from the transistor state less its final means, keeps part of the same tail (35 ps in its final window). The measure therefore takes the tail from the filter's current.

Modulator timing
----------------

The modulator added its three 24-bit accumulators in series and formed the cancellation sum in the same fdiv cycle, so the path from ``acc1`` into ``p`` took 16.6 ns against the 8.26 ns period of the fastest fdiv. ``make sta-estimate`` (Yosys with the flow's recipe, OpenSTA with ideal clocks, commit 07bd46e) read −8.89 ns on the modulator's own paths at the slow library, and −8.96 ns on the channel word's crossing into ``p``. The modulator is now pipelined with one addition a cycle and the cancellation sum, integer add and saturation in a fourth cycle, with ``enable`` and ``n_int`` delayed alongside, so p repeats the old sequence three cycles later. The same estimate at commit 7eefd5f reads +0.29 ns on fdiv at the slow library, on the cancellation sum into ``p``, and +5.67 ns at the fast one. The routed flow has not been run on the pipelined modulator.

From reset the pipeline gives three cycles of fill before the sequence, so every model that stands for the settled dither (the charge decks' pattern, the noise, the spur and the loop bench's loaded state) takes the sequence from the first cycle past the fill. The loaded wrappers then give the old moduli. In a 400 ns d_cosim run of the phase-domain wrapper in ngspice, loaded at the busiest window of 23.6, every one of the 39 fdiv edges fell at the same time as with the single-cycle modulator, and the loop bench's wrapper gave the same 120 codes in Icarus and in Verilator as before.

fdiv was constrained at 8.26 ns, the top of the specification's range over 20, but the calibrated band reaches 2.4465 GHz at ss (8.175 ns over 20) and manual mode can run the top band at 2.655 GHz at ff (7.53 ns), so the fastest fdiv was untimed. The SDC now gives 7.4 ns (2.70 GHz over 20) for fdiv and for the crossings' bound. At that period ``make sta-estimate`` on the pipelined modulator (commit 70e49aa) read −0.530 ns on fdiv at the slow library, from ``carry1_dd`` through the six-term cancellation sum, the integer add and the saturation into ``p``. Every term except the newest c3 is known a cycle early, so the third stage now sums them into ``early`` (3 bits, with 3 added) and the last stage adds only c3 and the integer. Four delay registers (``carry1_dd``, ``carry2_dd``, ``carry3_dd``, ``enable_ddd``) fell away. p keeps its sequence and its three cycles of latency: the modulator's own test and the equivalence test against ``mash111_single`` pass unchanged, and the co-simulation wrappers, which load the registers by name, and the Python copy's state follow the new registers. The estimate then read +2.013 ns into ``p`` and +0.834 ns on fdiv overall, in the third accumulator (commit 9285f8b), and the routed flow +0.463 ns at slow, in the same accumulator's carry (+0.516 ns with the reference watchdog merged, commit 8001c5e).

Serial calibration arithmetic and the channel crossing
------------------------------------------------------

The first serial slope sum added each level's term in the cycle after its count, with the weight (−2, −1, 0, 1 or 2) chosen by the level's index. In the unrouted estimate at ss (``make sta-estimate``) that path missed by 2.26 ns into ``calibration.slope_sum``, since the decoded index drove the add-or-subtract select of every bit ahead of a 20-bit adder, without the buffering that the flow would add. The terms −2c1 − c2 + c4 are now summed in two cycles of the last level's window, and only 2c5 is added after it, with fixed operands. ref_clk then had 2.24 ns of slack at ss.

The new logic bench case for a manual-mode channel change, run on the logic before the crossing, failed as it should: the modulator's word changed on the reference edge of the commit, off every fdiv edge and one fdiv edge after the commit. With the toggle and the fdiv copy it changes on the third fdiv edge after the toggle or later, and the case passes. With the hold-off taken out, two commits three cycles apart changed the copy only once, straight to the second word, because the second commit changed the word 30 ns after the first, before the copy had taken it. A copy loaded in those 30 ns could take a mixed word, so commits are now held 16 cycles apart.

The first run of the Icarus test of ``cal_fsm`` read every count as unknown. Its reset started low, which gives no negedge, so the asynchronous resets never ran. The test bench now drops the reset after time 0, as the reset test does.

Timing estimate of the control logic
------------------------------------

The first form of ``make sta-estimate`` mapped the logic with Yosys's plain ``synth`` and ``abc -D 8260`` on the slow library. Its adders came out as ripple chains of ``maj3`` cells at about 0.9 ns a bit, and it read −9.64 ns on ref_clk and −27.5 ns on fdiv, where the routed flow of the same logic gave −0.55 and −7.03 ns. Its renumbered cell names also missed every crossing in the SDC, so the Gray count and the enables were timed as synchronous paths across the two clocks. The estimate now follows the flow's own recipe (Kogge-Stone carry chains, the kit's full adders and the flow's delay-driven abc script) and keeps the registers' names with ``rename -wire``, and the target fails when the SDC names a cell that the netlist lacks. On the same logic it read −1.84 and −8.96 ns.

Integration model bench
-----------------------

The first runs of the integration model's bench read the pump code one apart from the logic's at 23.1 and 23.6 (tt), with the same band. The bench's oscillator ran at the table's frequency, so a window of the logic could hold one fdiv edge more than the table's count, and one extra count in a level moved the slope enough to change the rounded code. The oscillator now sets its period during each count so that the window holds exactly the table's count, and every read-back, the counts included, is compared whole.

The lock run at 24.2 first locked both at 24.0 and reported 2.4 GHz. The bench formed the fraction with a rounding of its own before a cast that rounds as well, which wrote 24.2 + 2^-24, above the channel limit, so both refused the commit. The fraction is now cast once, and each lock run fails when its commit is refused.

The first check that the clock stays held while ``lock`` is low failed. The clock's frequency was registered on the reference edge after ``lock`` changed, and the edge process toggled before it looked at the frequency, so one more edge came after ``lock`` fell. The frequency now follows ``lock`` in the same step, and the process stops before it toggles.

The model of commit d64ff92, run by hand at tt in the bench of commit 34918e1 against the logic with the reference watchdog, failed nine of the new checks, and 9 of its 1120 register reads differed from the logic's. Its ``lock`` stayed high through every stop in lock and its sequence stayed in LOCK after each return, a stop in KVCO left it in KVCO, and each of the four register cases around a held commit ended with another mode, channel or ``err_chan`` than the logic's. The model now times the watchdog's steps from the last reference edge and judges the held commit and the mode write as the logic does.

The first bench cases that aim a mode write at the held commit's cycle wrote one edge late when aimed 15 and 17 cycles after the first commit, at 16 and 18, while the write aimed at 16 landed on time (tt). The bench counted reference edges in a process of its own and waited for the count at rising edges, where Icarus may run the waiting process before the count has moved. The bench now reads the count at falling edges.

Sequences around the loop model
-------------------------------

The sequences bench's known answer with a dead pump (manual mode at tt, the model's pump current set to zero) read as failed, but not from the ``lock`` pin. The pin rose while the model's residual strayed 2134 ps from its mean over the last 2 µs. With no pump current, vctrl stays at mid-level, where band 6 runs 0.21 % below channel 23.6, so the phase count moves by one count in about 470 cycles. The detector asks only for a movement under 2 in 512 cycles, which a frequency error under 0.39 % can pass, and lock falls again only when the count has moved by 2 from the anchor. The RTL is not changed here. A second, longer window before ``lock`` is set (4096 cycles would catch 0.05 %) would close the gap. The bench judges lock from the model's residual as well as from the pin, so such a loop fails its case.

When CLOSE starts, the phase detector holds the state that it took while the divider ran at 31, slower than the reference, and the divider leaves 31 only a few fdiv edges after ``pump_en`` rises. The pump then sources for several cycles, and vctrl peaks at 1.733, 1.541 and 1.776 V at tt, ss and ff (the last 0.11 V below vdd) before the loop settles within 4.2 µs. Every case still locks. Holding the phase detector in reset while ``pump_en`` is low, or raising ``pump_en`` a few fdiv edges after the divider has left 31, would remove the peak. This is a finding of the model, which leaves out the pump's output range beyond clipping at the rails, and the transistor loop bench, which starts from a preset, does not show it.

The rewritten reference stop failed at every corner against the logic before its reference watchdog, as it must (``python3 benches/sequences.py`` on commit 546c989 with ``SIGNOFF_DIR`` in the worktree's build folder, loop model). The lock detector and the sequencer run on ``ref_clk`` alone, so ``lock`` fell only 25.05 µs after the last reference edge, four cycles after the reference returned. ``pump_en`` stayed high through the gap, DN stayed set and vctrl ran to 0 V, so the model's oscillator stood 3.784, 2.974 and 3.379 % under the channel 1 µs after the last edge at tt, ss and ff. On the return the sequence restarted at BANK and did not lock within the 1612 cycles that a restart at CLOSE needs. The bench printed ``failures = 6``, ``ref_loss_us = 25.050`` and ``holdover_pct = 3.784``. A reference stopped 1500 cycles into KVCO froze the reference domain in the middle of a level's count window while fdiv ran on, so level 1 counted 2634, 2656 and 2644 against the table's 752, 758 and 755. The calibration then set ``err_pump`` and stopped in ERROR without a restart. The fix is the watchdog in the fdiv domain, which stops the pump when the reference's Gray count stands still at two fdiv edges, clears ``lock`` after 16 fdiv cycles without a reference edge and restarts the sequence on the reference's return.

With the watchdog merged every case passed (commit e147262, same command). ``lock`` fell 0.182 to 0.192 µs after the last reference edge, ``pump_en`` 40 to 51 ns after it, and the output stood 0.212, 0.163 and 0.233 % under the channel 1 µs after it at tt, ss and ff. A reference stopped in KVCO restarted at BANK and locked 88.78 µs after its return. The holdover at ff keeps 0.017 % of its row in a model whose pump is ideal, and it comes wholly from the DN burst before the gate falls at the fifth fdiv edge.

The first run of the broken cases through the rewritten bench crashed in the cold start with the pump reversed, with "'dict' object is not callable". The record's values were kept in an attribute named ``measured``, which hid the logic bench's own ``measured`` method that reads the calibration back. The attribute is now ``readings``. The crash came out as an error of the bench with no figure printed, as a crash must, and not as a missed case.

Corner crossings
----------------

At ss_cold (ss, 1.71 V, −40 °C, passives high) the model bench stopped in its first tuning deck. Each block deck starts from a nodeset of its own operating point at −20 °C or warmer, and that warm point failed dynamic gmin stepping in the tuning decks, at −20 °C and again at 0 °C. A warm point that fails is now tried at 0 °C and then at 27 °C, as the loop bench's decks fall back to a warm start. At 27 °C every tuning deck found its point, and the decks at −40 °C then ran from that nodeset.

At ff_hot_low (ff, 1.71 V, 125 °C, passives low) the filter fit of the model and filter benches failed with a log error of 0.087 against its 0.05 tolerance. The filter deck held icp at mid-level through 10 MΩ, and the idle pump, op-amp and released ladder leak about 100 nA into icp at that crossing, so vctrl sat at 1.43 V instead of 0.855 V. The deck now holds icp through an ideal inductor of 1 GH, which fixes the dc point exactly and is open at every frequency of the sweep. The fit still missed (0.058), because the circuits on icp also leave a conductance of about 60 nS there, which the fit had no element for. The fit now takes a conductance from icp to ground with the five elements and prints it (``icp_leak_ns`` in the filter bench, ``filter_leak_ns`` in the model bench). At tt, ss and ff the filter bench gives the same elements, zero and poles as before to the printed digits, with 0.01, 1.8 and 0.01 nS of leak (``make sim-filter`` at each corner).

At ss_cold the div bench failed at its 2.4 GHz foot with the moduli read as 6, 30, 17, 18 and so on. The latches of the 2/3 cells are bistable at DC, and at that crossing the operating point put several of them in the other state from the one that the other corners give, so the first fdiv edges came 2.6 and 8.6 periods in instead of about 22, and the counter's sequence started out of step. The divider counted every later modulus correctly. A foot that fails is now run again with the operating point at 27 °C as a nodeset, which picks the usual state, and every later run of the bench starts from it too (``warm_start = 1`` in the bench's figures). The bench then gave 2.85 GHz at ss_cold. A divider that is too slow still fails, since the second foot is judged as the first.

The model bench at ff_hot_low gives 3.22 ps of integrated jitter against the 2.0 ps limit, 2.92 ps of it from the oscillator, whose phase noise at 1 MHz is −109.6 dBc/Hz and whose flicker corner is 27.9 MHz. The noise of the tank's sources is no larger there than at the other corners, but the impulse sensitivity has a mean over the cycle of −0.37 of its rms, against +0.03 to −0.20 at tt, ss, ff and the other crossings, so the flicker noise of the core's devices is converted into phase far more strongly. With the supply raised to 1.89 V and all else as at ff_hot_low, the mean falls to −0.01 of the rms and the jitter to 1.63 ps (model bench, ``--at vdd=1.89``), so the low supply is what moves it. The mechanism in the core has not been found, and the oscillator is unchanged.

The pump's UP and DN currents differ by up to 4.62 % at ff_hot_low (at 0.45 V) and by 2.33 % at ss_cold (at vdd − 0.45 V) in the pump_dc bench, against the 2 % budget, and the oscillator's local gain at ff_passives_high lies 8.5 % below its five-level slope against ±5 %. At the loop's own code and lock voltage the charge slopes agree within 1.11 % at every crossing. Neither block was changed.

Oscillator jitter at ff_hot_low
-------------------------------

The 3.22 ps of integrated jitter that the model bench gave at ff_hot_low came from the phase noise estimate and not from the oscillator. The impulse sensitivity's 32 kicks are placed seven periods plus 1/32 of a period apart, and the period was taken from the channel (23.6 × 100 MHz) and not from the tank. At ff_hot_low the tank runs in band 8 at mid-level at 2.35794 GHz, 0.09 % below the channel, so each step fell 0.006 of a cycle short and the kicks covered the cycle from phase 0.99 round to 0.75 only. The 0.24 of the cycle left out holds most of the positive lobe of the sensitivity, and the means over the cycle bridge it with a straight line, which lay up to 1.0 × 10¹¹ rad/C (30 %) below the sensitivity measured there later. Over the same phases the tail's flicker current flows into the tank, so the mean of the sensitivity weighted by that noise came out at −0.19 of its rms (−0.02 at tt) and the flicker corner at 27.9 MHz. The −0.37 given before for the mean is the plain average of the 32 samples, which the gap biases the same way. The runs at tt in the same version also left 0.235 of the cycle out, and at ff 0.058.

The oscillator itself was read at ff_hot_low, tt and ff in a 40 ns transient of the same deck without kicks, at the band and level of the estimate (schematic). Nothing sets ff_hot_low apart. The table gives the cycle after 30 ns.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ff
     - ff_hot_low
   * - tank node, lowest and highest (V)
     - 0.48, 1.71
     - 0.53, 1.84
     - 0.37, 1.62
   * - tank common mode (V)
     - 1.10
     - 1.20
     - 1.02
   * - tail current, mean (mA)
     - 4.79
     - 5.07
     - 6.13
   * - tail drain, lowest (V), against the tail's vdsat (V)
     - 0.37, 0.13
     - 0.48, 0.10
     - 0.30, 0.19
   * - share of the cycle in triode, cross-coupled nmos and pmos
     - 0.28, 0.39
     - 0.29, 0.38
     - 0.32, 0.46
   * - thin-oxide varactor, gate against vctrl (V)
     - −0.45 to +0.78
     - −0.44 to +0.87
     - −0.51 to +0.74

The tail stays in saturation over the whole cycle at every one of them. In ``.noise`` at the bias point an eighth of a cycle after the crossing, the differential noise at 1 kHz is flicker of the tail's reference chain at ff_hot_low as at tt: the core's mirror diode (30 and 32 %), the bias block's ``xmn1`` (27 and 27 %), ``xmn2`` (13 and 13 %), ``xmp3`` (13 and 12 %) and ``xmp4`` (7 and 7 %), and the tail device itself 2 %. Its level differs by 8 % between the two.

The kicks are now spaced on the tank's own period, which a first run of the same deck without kicks measures over the kick window, and the sensitivity is refused when its kicks leave more than 1/16 of the cycle without a sample. A unit test with a tank 0.09 % slower than the kicks' period fails that check, as the old spacing would have at ff_hot_low. With the kicks spaced on the tank's period the sampled mean at ff_hot_low was +0.03 of the rms. The model bench then gave:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - ff_hot_low
   * - widest part of the cycle without a kick, before and after
     - 0.235, 0.040
     -  , 0.034
     - 0.058, 0.044
     - 0.240, 0.036
   * - phase noise at 1 MHz (dBc/Hz), before and after
     - −122.3, −124.7
     -  , −123.1
     - −120.4, −119.6
     - −109.6, −121.0
   * - flicker corner (MHz), before and after
     - 0.64, 0.01
     -  , 0.26
     - 2.33, 2.65
     - 27.9, 0.84
   * - oscillator term (ps rms), before and after
     - 0.145, 0.083
     - 0.12, 0.123
     - 0.260, 0.298
     - 2.922, 0.183
   * - integrated jitter (ps rms), before and after
     - 1.168, 1.162
     - 0.99, 0.992
     - 1.445, 1.452
     - 3.215, 1.370

The other three crossings moved by no more than 0.01 ps (``make crossings`` of the model bench with the new spacing): 1.088 ps at ss_cold, 1.308 ps at ss_passives_low and 1.177 ps at ff_passives_high, with oscillator terms of 0.114, 0.132 and 0.090 ps.

The supply dependence seen before came from the same spacing. At 1.89 V with the rest of ff_hot_low the tank ran 0.47 % above the channel, so the old kicks stepped 0.064 of a cycle and went round it twice. With the new spacing that run gives an oscillator term of 0.203 ps and 1.605 ps in all (``signoff sim`` of the model bench with ``--at vdd=1.89``), against 0.183 and 1.370 ps at 1.71 V.

A mean of a few hundredths of the rms is at the resolution of the kicks. The same deck at ff_hot_low with kicks of +25 fC and −50 fC in place of +50 fC gave a mean of +0.068 and −0.045 of the rms against +0.032, and at tt and ff −50 fC gave −0.031 and −0.033 against −0.002 and +0.039. The part that flips with the kick's sign and grows as the kick shrinks is a phase error of each kick's own, from the integration and not from the tank, and the average of the two signs lies within 0.02 of zero at all three. The flicker term takes the square of the weighted mean, and with the tank's own mean that close to zero the error raises it. The white part moved by 0.2 dB or less. The loop's noise sum also scales L at 1 MHz, which already holds the flicker part, by 1 + corner/f, so that part is counted twice near 1 MHz (2.6 dB at ff_hot_low and 5.6 dB at ff after the fix). Both err high and are left as they are.

The oscillator was not changed. The bandwidth and phase margin do not depend on the estimate and stayed at 0.954 MHz and 60.29° (tt), 0.935 MHz and 57.35° (ss), 0.970 MHz and 61.42° (ff) and 0.960 MHz and 60.75° (ff_hot_low). The figures before come from ``make sim-model`` at tt and ff and ``make crossings`` at ff_hot_low on commit 99bde9f, except those at ss, which come from the clean-clone CI run of commit f04f13a, and the figures after from the same benches with the new spacing. Every jitter figure here is the model's estimate from schematic runs of the blocks, with the first divider cell extracted.

Reference loss and the register race
------------------------------------

In the sequences bench's reference stop (commit e575ce3) ``lock`` stayed high for the 20 µs that the reference was stopped and fell only on its return, while the phase detector's DN output, set by the next fdiv edge and never reset, pumped vctrl to 0 V. Nothing on ``ref_clk`` can act without reference edges. The reference watchdog in the fdiv domain now opens the pump and clears ``lock``. A toggle of every reference edge, the first form of the fix, aliases with fdiv in lock. Applied to the watchdog as a test patch, it raised ``ref_lost`` 32, 11 and 41 times in the holdover testbench's sweep at 23.5, 23.6 and 24 + 2^-10, so the watchdog samples a 3-bit Gray count instead.

The first run of the holdover testbench stopped fdiv in its first segment, and ``lock`` fell. The mean of the modulator's accumulated quantisation had been taken from the fdiv edge at which ``pump_en`` rose, while the divider still ran at 31 for a few edges, so the mean held a constant of about 37 oscillator periods. Subtracting it moved the next edge 15.7 ns back, before the present time. The schedule now starts once p has left 15, and an edge placed in the past stops the testbench with an error.

The new logic-bench cases on the register block failed as expected. Committing 24.0, then 23.5 held, with integer mode written on the cycle that applied the held commit, left integer mode at channel 23.5, because the commit was judged against the old mode and the mode write against the old channel. A legal mode write in the cycle of a refused held commit cleared ``err_chan``. The held commit is now judged first and the mode write against the channel it leaves, and a refusal wins over a clear in the same cycle. With only that change, the case still failed when the mode was written one cycle before the held commit was applied (commit 23.5, then 24.0 held, integer mode). The mode write was refused against 23.5, and the held commit, accepted in the next cycle, cleared ``err_chan``, which left fractional mode at 24.0 with no flag. A refusal made while a commit is held now stays set when that commit is applied.

Planted faults and the cost of the ten-cycle and model benches
--------------------------------------------------------------

The settling bench still stopped on the pump_sign fault at tt with "the run's moduli do not follow the modulator's sequence" (``signoff sim signoff/pll.toml settle --corner tt`` on a patched copy of commit 8a4e2b9, schematic but for the extracted first divider cell), after its whole run. The lock measure placed the static offset over the pattern before it judged the run, and the moduli of a run that has slipped, read on the final window's period, match no start of the sequence. A run that slipped is never locked, so the measure now places no offset for it and prints no ``phase_offset_ps``. The same copy then gave locked = 0 and slipped = 1 at tt, ss and ff, with vctrl at 0.102, 0.124 and 0.047 V at the end, for 5.88, 5.47 and 6.08 CPU minutes. The ten-cycle bench on the same fault gave sign_ok = 0 at every corner (dv_early_mv = +19.474, +18.448 and +19.951, dv_late_mv = −19.799, −16.526 and −19.648) for 7.60, 6.10 and 8.13 CPU minutes, so pump_sign is now aimed at lock_settle.

Under the same fault the ten-cycle bench's calibration read the oscillator's settling differently, although the pump is off in every count run: level_settling_3_mhz went from 1.875 to 1.237 and level_settling_1_mhz from 2.247 to 2.557 at tt, kvco_mhz_v from 102.5 to 102.9 and the code's margin from +1.277 to +0.977, with the same band, code and bank counts. The phase detector's outputs reach the disabled pump's switches, so their state moves vctrl in the count runs by a fraction of a count. Nothing was changed.

Three cuts of the model and ten-cycle benches were tried on copies of that run's tt decks and not kept, because each moved a printed figure by more than its last digit. KLU in place of Sparse took the static charge sweep from 74.6 to 69.7 CPU seconds but moved slope_early_ua from 266.42 to 266.40 and slope_late_ua from 264.79 to 264.83. In the tuning and running-load decks it gave the same frequencies to 0.1 Hz and the same load to 1e-10 pF for no measurable gain, and the impulse-sensitivity deck does not run with it, because KLU cannot take a nodeset on a node inside a kit device. The noise estimate's pilot run, taken as the reference of the kicked run in place of the deck's own, moved the sensitivity by up to 3.7 % of its rms and the buffer's slew by 0.14 %, because the two runs step through different breakpoints. The ten-cycle run on time with the modulator in Verilator took 104.6 against 114.7 CPU seconds, but the modulator's first outputs came 24 ps later, the first fdiv edge moved by 3 fs and vctrl at the end by 2.9 µV, against the 1 µV that dv_early_mv and dv_late_mv print. The figures of these benches resolve finer than the runs repeat under any change of the numerics, so only cuts that leave every deck as it was can be kept.

Leaner divider
--------------

The drawn TSPC cell, placed as the second, third and last cells of the divider, read the moduli 31, 28, 17, 18, 19, 16, 21, 22, 23, 20 where the counter asked for 31, 16, 17, 18, 19, 20, 21, 22, 23, 24 (div bench at tt, first cell extracted). p2 and p3 were read from the cycle before. The drawn cell reads p as soon as its mod_in rises, one cell period before the static cell, which reads p through its own registered mod_out, and in the later positions that moment comes before the capture on the rise of mod2. The later cells are now div23_late, a TSPC cell with the static cell's logic, which reads p where div23_cmos did.

With div23_late in all three later positions, the div bench passed at tt, ss and ff but stopped at ff_hot_low on the foot's operating point, because dynamic gmin stepping failed (``make crossings CROSSINGS=ff_hot_low BENCHES=div``). While a TSPC cell's clock rests high, its q, q_pre and q_eval form a loop of three inversions with no clocked break at DC, and at 125 °C an off pfet_01v8 at ff leaks about 0.14 µA per µm (operating point of one device at 1.71 V), so these nodes settle near mid-level. In operating points of the divider deck alone, each of the three cells converged when it was the only TSPC cell after the first, and combinations converged or failed with no pattern, so the deck's operating point is a matter of chance at that crossing. The last cell, whose clock can rest low for two out1 periods, was kept static. That deck's operating point then converged, but the bench's foot, whose operating point also holds the counter's initial state, still failed. A foot whose operating point fails is now run again with the operating point taken from a transient (``optran``), as the loop bench's decks do, and every later run of the bench follows it.

Order of the CI runs
--------------------

The benches in ``signoff/pll.toml`` were declared longest first, the flow beside the loops, so that the flow would start with the loop bench. In the clean-clone ``.ci/run`` of commit da537fd held to two cores the flow still started 65 minutes in, after every corner bench, and ran its last minutes beside the sequences bench alone while the other core stood idle (creation times of the run folders). signoff starts each corner's run in the order of the locked rows that need it, and the flow's rows come late in the locked limits. The declaration order was kept and its comment corrected, and the run order stands in ``signoff/pending`` (bench_order) until the locked limits change.

Two clean-clone runs started at the same moment on one machine, one held to two cores and one to six, and the second stopped at once with apt's "Could not get lock". Both ran ``apt-get update``. The second was started again once the first had passed its installs.

Documents against the circuit
-----------------------------

The datasheet, the control logic reference and the integration model reference said that vctrl holds on C1 once ``pump_en`` falls after a reference loss. That came from the loop model, whose pump current stops at once. A development run of the whole loop on transistors with the reference stopped, not a bench of the project, showed the output beyond the holdover row 1 µs after the last reference edge at tt, ss and ff: the phase detector keeps DN set, and when ``pump_en`` turns off ``pump_ref``'s current the gate of the pump's NMOS mirror keeps its charge, so the DN leg sinks a decaying current. The documents now say so and give the holdover figures as the model's, the circuit is unchanged, and the fault stands in ``signoff/pending`` (holdover_transistors, DR-54).

The documents did not say whether the band and pump code hold when the die's temperature moves after a calibration. In development runs calibrated at one end of the temperature range and run at the other, the chosen band needed a control voltage beyond the pump's range, because the oscillator drifts over temperature by most of that range. The Start-up sequence section of the datasheet now says that the codes suit the temperature of the calibration and that a channel commit recalibrates.

The datasheet and the README called the specification's 1 MHz figure "loop bandwidth", which a reader can take as the closed-loop −3 dB bandwidth, a higher figure. Those rows now name it the open-loop unity-gain frequency after calibration, as the locked limits do.

The CML output's swing was given without its conditions. The vco bench reads it in the highest band in the first 10 ns after the oscillator starts, while the amplitude still falls, and the lower bands swing less. The datasheet and the README now give those conditions beside the figures.
