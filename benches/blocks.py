"""Block measurements at the corner for the phase-domain model: tuning, pump current, filter, noise."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from muntin import blockdeck, loopfilter, ngspice, phasenoise, pumpcurrent, pumpnoise, tuning  # noqa: E402
from muntin.blockdeck import BlockError, Corner  # noqa: E402
from muntin.lock import MeasureError  # noqa: E402

CHANNEL_HZ = 23.6 * 100e6


def run(corner, name, text, values=None):
    return blockdeck.run_at(corner, name, text, values)


def tuning_table(corner, found):
    table, cpu = tuning.run_table(corner, lambda name, text, values: run(corner, name, text, values))
    tuning.write_csv(corner.folder / "tuning.csv", table)
    tuning.varactor_csv(corner.folder / "varactor.csv", table)
    frequency = table.frequency
    band = tuning.nearest_band(frequency, CHANNEL_HZ)
    print(f"tuning_cpu_min = {cpu / 60:.2f}")
    print(f"tuning_fmin_ghz = {min(frequency.values()) / 1e9:.4f}")
    print(f"tuning_fmax_ghz = {max(frequency.values()) / 1e9:.4f}")
    print(f"tuning_band = {band}")
    print(f"tuning_band_mid_ghz = {frequency[band, 2] / 1e9:.4f}")
    print(f"tuning_slope5_mhz_v = {tuning.five_level_slope(frequency, band, corner.vdd) / 1e6:.2f}")
    print(f"tuning_kvco_mid_mhz_v = {tuning.mid_gain(frequency, band, corner.vdd) / 1e6:.2f}")
    for level, value in sorted(table.varactor.items()):
        print(f"varactor_l{level}_ff = {value * 1e15:.1f}")

    # the short runs leave out a slow settling, measured at the channel's band
    result, _ = run(corner, "drift", tuning.deck(corner, [band], varactor=False,
                                                 run=tuning.DRIFT_RUN, prefix="drift"))
    early, late = tuning.drift_table(corner.folder, band)
    tuning.drift_csv(corner.folder / "drift.csv", early, late)
    print(f"tuning_drift_cpu_min = {result.cpu_s / 60:.2f}")
    print(f"tuning_drift_mhz = {(late[2] - early[2]) / 1e6:.2f}")
    print(f"tuning_late_slope5_mhz_v = {tuning.slope_of(late, corner.vdd) / 1e6:.2f}")
    found["band"], found["frequency"] = band, frequency[band, 2]


def pump_current(corner, found):
    result, values = run(corner, "pump_current", pumpcurrent.deck(corner), pumpcurrent.VALUES_FILE)
    table = pumpcurrent.measure(values, corner.vdd)
    pumpcurrent.write_csv(corner.folder / "pump_current.csv", table, corner.vdd)
    print(f"pump_current_cpu_min = {result.cpu_s / 60:.2f}")
    for code in (0, 11, 31):
        print(f"icp_code{code}_ua = {sum(table[code, 1]) / 2 * 1e6:.2f}")
    for index, name in enumerate(["low", "mid", "high"]):
        up, dn = table[11, index]
        print(f"mismatch_code11_{name}_pct = {pumpcurrent.mismatch_pct(up, dn):.2f}")
    step, monotonic = pumpcurrent.worst_step_pct(table)
    print(f"dac_step_max_pct = {step:.2f}")
    print(f"dac_monotonic = {int(monotonic)}")


def loop_filter(corner, found):
    result, _ = run(corner, "filter", loopfilter.deck(corner))
    elements = loopfilter.measure(corner.folder / loopfilter.AC_FILE)
    loopfilter.write_csv(corner.folder / "filter.csv", elements)
    zero, pole2, pole3 = elements.poles()
    print(f"filter_cpu_min = {result.cpu_s / 60:.2f}")
    print(f"filter_r1_kohm = {elements.r1 / 1e3:.3f}")
    print(f"filter_c1_pf = {elements.c1 * 1e12:.2f}")
    print(f"filter_c2_pf = {elements.c2 * 1e12:.3f}")
    print(f"filter_r3_kohm = {elements.r3 / 1e3:.3f}")
    print(f"filter_c3_pf = {elements.c3 * 1e12:.3f}")
    print(f"filter_fz_khz = {zero / 1e3:.1f}")
    print(f"filter_fp2_mhz = {pole2 / 1e6:.2f}")
    print(f"filter_fp3_mhz = {pole3 / 1e6:.2f}")


def pump_noise(corner, found):
    result, _ = run(corner, "pump_noise", pumpnoise.deck(corner))
    frequency, density = pumpnoise.measure(corner.folder / pumpnoise.NOISE_FILE)
    pumpnoise.write_csv(corner.folder / "pump_noise.csv", frequency, density)
    print(f"pump_noise_cpu_min = {result.cpu_s / 60:.2f}")
    # estimates: .noise of the pump held with both switches on, not a periodic analysis
    for offset in pumpnoise.OFFSETS_HZ:
        value = pumpnoise.at(frequency, density, offset)
        print(f"pump_noise_on_{offset / 1e3:g}k_a2_hz = {value:.3e}")
        value = pumpnoise.at_lock(value, pumpnoise.LOCK_ON_TIME)
        print(f"pump_noise_lock_{offset / 1e3:g}k_a2_hz = {value:.3e}")


def oscillator_noise(corner, found):
    if "band" not in found:
        raise BlockError("the oscillator noise needs the tuning table of the same run")
    band = found["band"]
    text, times = phasenoise.isf_deck(corner, band, 2, 1 / found["frequency"])
    kicks, _ = run(corner, "isf", text)
    isf = phasenoise.read_isf(corner.folder, times, corner.vdd)
    noise, _ = run(corner, "tank_noise", phasenoise.noise_deck(corner, band, 2, isf.positive, isf.negative))
    result = phasenoise.read_noise(corner.folder, isf)

    # estimates: no periodic noise analysis, devices silent in the transient
    print(f"vco_noise_cpu_min = {(kicks.cpu_s + noise.cpu_s) / 60:.2f}")
    print(f"vco_pn_1mhz_dbc_hz = {result.phase_noise_dbc:.1f}")
    print(f"vco_pn_white_1mhz_dbc_hz = {result.white_dbc:.1f}")
    print(f"vco_pn_flicker_1mhz_dbc_hz = {result.flicker_dbc:.1f}")
    print(f"vco_flicker_corner_khz = {result.corner_hz / 1e3:.1f}")
    print(f"vco_isf_rms_rad_pc = {result.isf_rms * 1e-12:.4f}")
    print(f"vco_isf_mean_rad_pc = {result.isf_mean * 1e-12:.4f}")
    print(f"div_buf_jitter_fs = {result.buffer_jitter * 1e15:.1f}")
    print(f"div_buf_slew_v_ns = {isf.clock_slew * 1e-9:.2f}")


MEASUREMENTS = {
    "tuning": tuning_table,
    "pump": pump_current,
    "filter": loop_filter,
    "pump_noise": pump_noise,
    "vco_noise": oscillator_noise,
}


def main():
    names = sys.argv[1:] or list(MEASUREMENTS)
    corner = Corner.from_environment()
    found = {}
    for name in names:
        MEASUREMENTS[name](corner, found)


if __name__ == "__main__":
    try:
        main()
    except (BlockError, MeasureError, ngspice.SimulationError) as error:
        sys.exit(f"blocks bench: {error}")
