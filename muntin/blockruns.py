"""Block runs at a corner that feed the phase-domain model: tuning, pump current, filter, load, charge and noise."""

import numpy as np

from muntin import blockdeck, channels, charge, lockpoint, loopfilter, ngspice, phasenoise, pumpcurrent, pumpnoise
from muntin import spur, tuning, varactorload
from muntin import calibration as cal

CHANNEL = 23.6
REF_PERIOD = 1 / cal.REF_HZ
# mid-level in the current table, the level at which the loop locks near the band's centre
MID_INDEX = 1
PUMP_NOISE_HZ = 1e6
# the modulator's pattern over which the loop's static offset balances, as long as the conduction duty's
OFFSET_CYCLES = 4096
# the slopes are fitted out to 1.5 ns, and the modulator's phase stays within 0.85 ns of the offset
SWEEP_SPAN = charge.SLOPE_OUTER
# 50 ps in place of 20 ps left the jitter sum and every term of it unchanged at tt (1.231 ps)
# and cost 40 % less in the charge decks
CHARGE_STEP = 50e-12


def run(corner, name, text, values=None):
    """A block deck at the corner, started from its own operating point at a warmer temperature."""
    return blockdeck.run_at(corner, name, text, values)


def tuning_points(corner):
    """Tuning points measured as the calibration reads them."""
    return tuning.PointTable(corner, lambda name, text: run(corner, name, text)[0])


def report_tuning(corner, table):
    """The tuning table's cost, and the table itself: whole as tuning.csv, or the points measured."""
    print(f"tuning_cpu_min = {table.cpu / 60:.2f}")
    print(f"tuning_points = {len(table.frequency)}")
    print(f"tuning_decks = {table.decks}")
    tuning.write_csv(corner.folder / ("tuning.csv" if table.whole else "tuning_points.csv"), table.frequency)


def pump_currents(corner, codes=range(cal.CODE_MAX + 1)):
    codes = list(codes)
    result, values = run(corner, "pump_current", pumpcurrent.deck(corner, codes), pumpcurrent.VALUES_FILE)
    table = pumpcurrent.measure(values, corner.vdd, codes)
    pumpcurrent.write_csv(corner.folder / "pump_current.csv", table, corner.vdd)
    print(f"pump_current_cpu_min = {result.cpu_s / 60:.2f}")
    return {code: sum(table[code, MID_INDEX]) / 2 for code in codes}


def loop_filter(corner):
    """The filter bench's deck: elements with C3 the filter's own, and the oscillator's load at rest."""
    result, _ = run(corner, "filter", loopfilter.deck(corner))
    measured = loopfilter.measure(corner.folder / loopfilter.AC_FILE)
    rest = measured.rest_load()
    loopfilter.write_csv(corner.folder / "filter.csv", measured.elements, rest)
    print(f"filter_cpu_min = {result.cpu_s / 60:.2f}")
    for line in loopfilter.report_lines(measured.elements, rest):
        print(line)
    print(f"filter_load_rest_pf = {rest * 1e12:.3f}")
    print(f"filter_leak_ns = {measured.leak * 1e9:.2f}")
    elements = measured.elements
    return channels.Filter(elements.r1, elements.c1, elements.c2, elements.r3, elements.c3, varactor=rest)


def running_load(corner, band, vctrl, rest_voltages=()):
    """The oscillator's load on vctrl with the tank running at a band and lock voltage.

    The loads at rest at rest_voltages come from the same deck. The result's
    running field is the capacitance in farads that the loop's C3 holds
    beside the filter's own.
    """
    name = "running_load"
    text = varactorload.deck(corner, name, band, vctrl, rest_voltages)
    started, warm_cpu = blockdeck.with_nodeset(corner, name, text)
    path = corner.folder / f"{name}.sp"
    path.write_text(started)
    (corner.folder / varactorload.VALUES_FILE).unlink(missing_ok=True)
    result = ngspice.run(path)
    try:
        values = (corner.folder / varactorload.VALUES_FILE).read_text()
    except OSError as error:
        raise varactorload.LoadError(f"{name} wrote no {varactorload.VALUES_FILE}") from error
    voltages, rest = varactorload.read_rest(values, 1 + len(rest_voltages))
    running = varactorload.checked_load(varactorload.read_run(result.vectors))
    print(f"varactor_load_cpu_min = {(result.cpu_s + warm_cpu) / 60:.2f}")
    print(f"varactor_load_rest_pf = {rest[0] * 1e12:.3f}")
    print(f"varactor_load_running_pf = {running * 1e12:.3f}")
    print(f"varactor_load_band = {band}")
    print(f"varactor_load_vctrl_v = {vctrl:.4f}")
    return varactorload.Loads(running, vctrl, voltages, rest)


def pump_sweep(corner, code, vlock):
    """The pump's dc current and a static sweep of its charge against phase error."""
    header, netlist, folder, vdd = corner.header, corner.netlist, corner.folder, corner.vdd
    run(corner, "charge_dc", charge.dc_deck(header, netlist, vdd, code, vlock))
    up, down = charge.read_dc((folder / "charge_dc.log").read_text(errors="replace"))
    icp = (up + down) / 2

    steps = charge.sweep_steps(SWEEP_SPAN, fine_span=charge.FINE_SPAN)
    reference, feedback, measured = charge.sweep_edges(steps)
    text = charge.transient_deck("sweep", header, netlist, vdd, code, vlock, reference, feedback,
                                 reference[-1] + REF_PERIOD, CHARGE_STEP)
    sweep = transient(corner, "sweep", text)
    errors, charges = charge.measure(sweep.vectors, vdd, measured)
    slopes = charge.fit_slopes(errors, charges)
    print(f"charge_sweep_cpu_min = {sweep.cpu_s / 60:.2f}")
    print(f"slope_early_ua = {slopes.early * 1e6:.2f}")
    print(f"slope_late_ua = {slopes.late * 1e6:.2f}")
    print(f"slope_mismatch_pct = {slopes.mismatch_pct():.3f}")
    print(f"slope_mean_err_pct = {slopes.mean_err_pct(icp):.3f}")
    print(f"charge_offset_fc = {slopes.offset * 1e15:.2f}")
    return icp, slopes, spur.ChargeTable(errors, charges)


def pump_pattern(corner, code, vlock, icp, offset, channel=CHANNEL):
    """The charge error of each cycle in the modulator's busiest pattern about the loop's offset."""
    header, netlist, vdd = corner.header, corner.netlist, corner.vdd
    skip = charge.busiest_window(channel, charge.PATTERN_CYCLES)
    reference, feedback = charge.pattern_edges(channel, charge.PATTERN_CYCLES, offset, skip)
    text = charge.transient_deck("pattern", header, netlist, vdd, code, vlock, reference, feedback,
                                 reference[-1] + REF_PERIOD, CHARGE_STEP)
    pattern = transient(corner, "pattern", text)
    cycles = charge.WARM_CYCLES + np.arange(charge.PATTERN_CYCLES)
    errors, charges = charge.measure(pattern.vectors, vdd, cycles)
    charge.write_sequence(corner.folder / "charge_error.csv", errors, charges, icp)
    rest = charge.charge_error(errors, charges, icp)
    start = reference[charge.WARM_CYCLES] - REF_PERIOD / 2
    print(f"charge_pattern_cpu_min = {pattern.cpu_s / 60:.2f}")
    print(f"charge_error_rms_fc = {np.std(rest) * 1e15:.3f}")
    print(f"pattern_vdum_mv = {charge.vdum_peak(pattern.vectors, start) * 1e3:.1f}")
    return errors, rest


def loop_offset(table, channel, cycles=OFFSET_CYCLES):
    """The loop's static offset at a channel, where the pump's mean charge over the modulator's pattern is zero."""
    try:
        return lockpoint.pattern_offset(table, charge.quantisation_phase(channel, cycles))
    except lockpoint.LockPointError as error:
        raise blockdeck.BlockError(f"channel {channel}: {error}") from error


def transient(corner, name, text):
    started, warm_cpu = blockdeck.with_nodeset(corner, name, text)
    path = corner.folder / f"{name}.sp"
    path.write_text(started)
    result = ngspice.run(path)
    return ngspice.Run(result.vectors, result.cpu_s + warm_cpu)


def pump_noise(corner, code):
    result, _ = run(corner, "pump_noise", pumpnoise.deck(corner, code))
    frequency, density = pumpnoise.measure(corner.folder / pumpnoise.NOISE_FILE)
    pumpnoise.write_csv(corner.folder / "pump_noise.csv", frequency, density)
    print(f"pump_noise_cpu_min = {result.cpu_s / 60:.2f}")
    # the pump's white noise within the loop's band
    return pumpnoise.at(frequency, density, PUMP_NOISE_HZ)


def oscillator_noise(corner, band, frequency):
    # space the kicks on the tank's own period from a run without kicks, because on the
    # channel's period they stepped through only part of the cycle
    text, _ = phasenoise.isf_deck(corner, band, cal.MID_LEVEL, 1 / frequency, kicked=False)
    pilot, _ = run(corner, "isf_period", text)
    period = phasenoise.reference_period(corner.folder)
    print(f"vco_isf_period_ps = {period * 1e12:.3f}")
    text, times = phasenoise.isf_deck(corner, band, cal.MID_LEVEL, period)
    kicks, _ = run(corner, "isf", text)
    isf = phasenoise.read_isf(corner.folder, times, corner.vdd)
    devices, _ = run(corner, "tank_noise", phasenoise.noise_deck(corner, band, cal.MID_LEVEL,
                                                                 isf.positive, isf.negative))
    estimate = phasenoise.read_noise(corner.folder, isf)
    # estimates: no periodic noise analysis, and the devices are silent in a transient
    print(f"vco_noise_cpu_min = {(pilot.cpu_s + kicks.cpu_s + devices.cpu_s) / 60:.2f}")
    print(f"vco_pn_1mhz_dbc_hz = {estimate.phase_noise_dbc:.1f}")
    print(f"vco_flicker_corner_khz = {estimate.corner_hz / 1e3:.1f}")
    print(f"div_buf_jitter_fs = {estimate.buffer_jitter * 1e15:.1f}")
    return estimate
