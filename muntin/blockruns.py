"""Block runs at a corner that feed the phase-domain model: tuning, pump current, filter, charge and noise."""

import numpy as np

from muntin import blockdeck, channels, charge, loopfilter, ngspice, phasenoise, pumpcurrent, pumpnoise, spur, tuning
from muntin import calibration as cal

CHANNEL = 23.6
REF_PERIOD = 1 / cal.REF_HZ
# mid-level in the current table, the level at which the loop locks near the band's centre
MID_INDEX = 1
PUMP_NOISE_HZ = 1e6


def run(corner, name, text, values=None):
    """A block deck at the corner, started from its own operating point at a warmer temperature."""
    return blockdeck.run_at(corner, name, text, values)


def tuning_table(corner):
    table, cpu = tuning.run_table(corner, lambda name, text, values: run(corner, name, text, values))
    tuning.write_csv(corner.folder / "tuning.csv", table)
    print(f"tuning_cpu_min = {cpu / 60:.2f}")
    for level, value in sorted(table.varactor.items()):
        print(f"varactor_l{level}_ff = {value * 1e15:.1f}")
    return channels.tuning_array(table.frequency)


def pump_currents(corner, codes=range(cal.CODE_MAX + 1)):
    codes = list(codes)
    result, values = run(corner, "pump_current", pumpcurrent.deck(corner, codes), pumpcurrent.VALUES_FILE)
    table = pumpcurrent.measure(values, corner.vdd, codes)
    pumpcurrent.write_csv(corner.folder / "pump_current.csv", table, corner.vdd)
    print(f"pump_current_cpu_min = {result.cpu_s / 60:.2f}")
    return {code: sum(table[code, MID_INDEX]) / 2 for code in codes}


def loop_filter(corner):
    result, _ = run(corner, "filter", loopfilter.deck(corner))
    elements = loopfilter.measure(corner.folder / loopfilter.AC_FILE)
    loopfilter.write_csv(corner.folder / "filter.csv", elements)
    zero, pole2, pole3 = elements.poles()
    print(f"filter_cpu_min = {result.cpu_s / 60:.2f}")
    print(f"filter_c2_pf = {elements.c2 * 1e12:.3f}")
    print(f"filter_c3_pf = {elements.c3 * 1e12:.3f}")
    print(f"filter_fz_khz = {zero / 1e3:.1f}")
    print(f"filter_fp2_mhz = {pole2 / 1e6:.2f}")
    print(f"filter_fp3_mhz = {pole3 / 1e6:.2f}")
    # the fitted c3 holds the varactors' load
    return channels.Filter(elements.r1, elements.c1, elements.c2, elements.r3, elements.c3)


def pump_charge(corner, code, vlock):
    """Static sweep for the slopes, then the modulator's own pattern for the charge error."""
    header, netlist, folder, vdd = corner.header, corner.netlist, corner.folder, corner.vdd
    run(corner, "charge_dc", charge.dc_deck(header, netlist, vdd, code, vlock))
    up, down = charge.read_dc((folder / "charge_dc.log").read_text(errors="replace"))
    icp = (up + down) / 2

    steps = charge.sweep_steps(fine_span=charge.FINE_SPAN)
    reference, feedback, measured = charge.sweep_edges(steps)
    text = charge.transient_deck("sweep", header, netlist, vdd, code, vlock, reference, feedback,
                                 reference[-1] + REF_PERIOD)
    sweep = transient(corner, "sweep", text)
    errors, charges = charge.measure(sweep.vectors, vdd, measured)
    slopes = charge.fit_slopes(errors, charges)
    static = spur.ChargeTable(errors, charges)
    print(f"charge_sweep_cpu_min = {sweep.cpu_s / 60:.2f}")
    print(f"slope_early_ua = {slopes.early * 1e6:.2f}")
    print(f"slope_late_ua = {slopes.late * 1e6:.2f}")
    print(f"slope_mismatch_pct = {slopes.mismatch_pct():.3f}")
    print(f"slope_mean_err_pct = {slopes.mean_err_pct(icp):.3f}")
    print(f"charge_offset_fc = {slopes.offset * 1e15:.2f}")

    skip = charge.busiest_window(CHANNEL, charge.PATTERN_CYCLES)
    reference, feedback = charge.pattern_edges(CHANNEL, charge.PATTERN_CYCLES, slopes.zero_phase, skip)
    text = charge.transient_deck("pattern", header, netlist, vdd, code, vlock, reference, feedback,
                                 reference[-1] + REF_PERIOD)
    pattern = transient(corner, "pattern", text)
    cycles = charge.WARM_CYCLES + np.arange(charge.PATTERN_CYCLES)
    errors, charges = charge.measure(pattern.vectors, vdd, cycles)
    charge.write_sequence(folder / "charge_error.csv", errors, charges, icp)
    rest = charge.charge_error(errors, charges, icp)
    start = reference[charge.WARM_CYCLES] - REF_PERIOD / 2
    print(f"charge_pattern_cpu_min = {pattern.cpu_s / 60:.2f}")
    print(f"charge_error_rms_fc = {np.std(rest) * 1e15:.3f}")
    print(f"pattern_vdum_mv = {charge.vdum_peak(pattern.vectors, start) * 1e3:.1f}")
    return slopes, static, errors, rest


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
    text, times = phasenoise.isf_deck(corner, band, cal.MID_LEVEL, 1 / frequency)
    kicks, _ = run(corner, "isf", text)
    isf = phasenoise.read_isf(corner.folder, times, corner.vdd)
    devices, _ = run(corner, "tank_noise", phasenoise.noise_deck(corner, band, cal.MID_LEVEL,
                                                                 isf.positive, isf.negative))
    estimate = phasenoise.read_noise(corner.folder, isf)
    # estimates: no periodic noise analysis, and the devices are silent in a transient
    print(f"vco_noise_cpu_min = {(kicks.cpu_s + devices.cpu_s) / 60:.2f}")
    print(f"vco_pn_1mhz_dbc_hz = {estimate.phase_noise_dbc:.1f}")
    print(f"vco_flicker_corner_khz = {estimate.corner_hz / 1e3:.1f}")
    print(f"div_buf_jitter_fs = {estimate.buffer_jitter * 1e15:.1f}")
    return estimate
