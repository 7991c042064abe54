"""Charge of the phase detector and pump: static sweep, then the modulator's pattern."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from muntin import charge, ngspice  # noqa: E402


def run(folder, name, text, raw=True):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = ngspice.run(path, raw=raw)
    return result, path.with_suffix(".log")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, help="pump code, the corner's calibrated code by default")
    parser.add_argument("--vlock", type=float, help="control voltage, vdd/2 by default")
    arguments = parser.parse_args()

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        raise charge.ChargeError(f"{missing} is not set; run through signoff") from missing
    code = charge.code_for(corner) if arguments.code is None else arguments.code
    vlock = vdd / 2 if arguments.vlock is None else arguments.vlock
    print(f"pump_code = {code}")

    # dc current at the lock voltage
    _, log = run(folder, "dc", charge.dc_deck(header, netlist, vdd, code, vlock), raw=False)
    iup, idn = charge.read_dc(log.read_text(errors="replace"))
    icp = (iup + idn) / 2
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"dc_mismatch_pct = {200 * (iup - idn) / (iup + idn):.3f}")

    # static sweep
    steps = charge.sweep_steps(fine_span=charge.FINE_SPAN)
    reference, feedback, measured = charge.sweep_edges(steps)
    stop = reference[-1] + charge.REF_PERIOD
    text = charge.transient_deck("sweep", header, netlist, vdd, code, vlock, reference, feedback, stop)
    sweep, _ = run(folder, "sweep", text)
    errors, charges = charge.measure(sweep.vectors, vdd, measured)
    slopes = charge.fit_slopes(errors, charges)
    np.savetxt(folder / "sweep.csv", np.column_stack([steps, errors, charges]), delimiter=",",
               header="step_s,phase_error_s,charge_c", comments="")
    print(f"sweep_cpu_min = {sweep.cpu_s / 60:.2f}")
    print(f"slope_early_ua = {slopes.early * 1e6:.2f}")
    print(f"slope_late_ua = {slopes.late * 1e6:.2f}")
    print(f"slope_mismatch_pct = {slopes.mismatch_pct():.3f}")
    print(f"slope_mean_err_pct = {slopes.mean_err_pct(icp):.3f}")
    print(f"offset_fc = {slopes.offset * 1e15:.2f}")
    print(f"zero_charge_ps = {slopes.zero_phase * 1e12:.1f}")
    print(f"zero_departure_fc = {slopes.departure(errors, charges) * 1e15:.2f}")

    # the modulator's pattern around the zero-charge phase, so the filter stays near lock
    skip = charge.busiest_window(charge.CHANNEL, charge.PATTERN_CYCLES)
    reference, feedback = charge.pattern_edges(charge.CHANNEL, charge.PATTERN_CYCLES, slopes.zero_phase, skip)
    stop = reference[-1] + charge.REF_PERIOD
    text = charge.transient_deck("pattern", header, netlist, vdd, code, vlock, reference, feedback, stop)
    pattern, _ = run(folder, "pattern", text)
    cycles = charge.WARM_CYCLES + np.arange(charge.PATTERN_CYCLES)
    errors, charges = charge.measure(pattern.vectors, vdd, cycles)
    charge.write_sequence(folder / "charge_error.csv", errors, charges, icp)
    residual = charge.charge_error(errors, charges, icp)
    start = reference[charge.WARM_CYCLES] - charge.REF_PERIOD / 2
    print(f"pattern_cpu_min = {pattern.cpu_s / 60:.2f}")
    print(f"pattern_skip = {skip}")
    print(f"pattern_span_ns = {np.ptp(errors) * 1e9:.3f}")
    print(f"charge_error_rms_fc = {np.std(residual) * 1e15:.3f}")
    print(f"charge_error_mean_fc = {np.mean(residual) * 1e15:.3f}")
    print(f"charge_error_nonlinear_rms_fc = {np.std(charge.nonlinear_error(errors, charges)) * 1e15:.3f}")
    print(f"vdum_mv = {charge.vdum_peak(pattern.vectors, start) * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (charge.ChargeError, ngspice.SimulationError) as error:
        sys.exit(f"charge bench: {error}")
