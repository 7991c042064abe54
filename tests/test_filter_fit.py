import subprocess
import sys
from pathlib import Path

import numpy as np

from muntin import loopfilter
from muntin.loopfilter import Elements

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(3, 9, 121)
KNOWN = Elements(6.0e3, 185e-12, 3.4e-12, 9.1e3, 0.45e-12)


def run_fit(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/filter_fit.py")], capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def write_ac(folder, elements, load_farads):
    s = 2j * np.pi * FREQUENCY
    load = s * load_farads
    z11, z21 = loopfilter.impedances(elements, FREQUENCY, load=load)
    rows = [" frequency v(icp) v(icp) v(vctrl) v(vctrl) i(vsense) i(vsense)"]
    rows += [f" {f:.8e} {a.real:.8e} {a.imag:.8e} {b.real:.8e} {b.imag:.8e} {c.real:.8e} {c.imag:.8e}"
             for f, a, b, c in zip(FREQUENCY, z11, z21, z21 * load)]
    (Path(folder) / loopfilter.AC_FILE).write_text("\n".join(rows) + "\n")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_printed_figures_of_a_known_filter(tmp_path):
    write_ac(tmp_path, KNOWN, 2.2e-12)
    result = run_fit(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    zero, pole2, pole3 = KNOWN.loaded(2.2e-12).poles()
    assert printed["fz_khz"] == round(zero / 1e3, 1)
    assert printed["fp2_mhz"] == round(pole2 / 1e6, 2)
    assert printed["fp3_mhz"] == round(pole3 / 1e6, 2)
    assert printed["c2_pf"] == 3.4
    assert printed["c3_pf"] == 0.45
    assert printed["varactor_load_rest_pf"] == 2.2


def test_unequal_loads_move_the_third_pole_the_right_way(tmp_path):
    poles = []
    for load in (2.6e-12, 1.3e-12):
        write_ac(tmp_path, KNOWN, load)
        poles.append(figures(run_fit(tmp_path).stdout)["fp3_mhz"])
    assert poles[1] > 1.15 * poles[0]


def test_missing_data_fails_without_figures(tmp_path):
    result = run_fit(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_garbled_data_fails_without_figures(tmp_path):
    (tmp_path / loopfilter.AC_FILE).write_text("frequency real imaginary\nnot numbers here\n")
    result = run_fit(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
