"""The calibration's serial arithmetic in Icarus against muntin.calibration fed the RTL's own counts."""

import random
import re
import subprocess
from pathlib import Path

import pytest

from muntin import calibration as cal

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "pll_pkg.sv", ROOT / "rtl" / "cal_fsm.sv", ROOT / "tests" / "rtl" / "cal_fsm_tb.sv"]
BANDS = 16
RATE_BITS = 24
RESULT = re.compile(r"^case (\d+) band (\d+) code (\d+) err_bank (\d) err_pump (\d) cycles (\d+) "
                    r"steps((?: \d+:\d+){5}) levels((?: \d+){5})$")


class Case:
    def __init__(self, word, gain, zone, frequencies):
        self.word, self.gain, self.zone = word, gain, zone
        self.rates = {key: round(value / (cal.CAL_MODULUS * cal.REF_HZ) * 2**RATE_BITS)
                      for key, value in frequencies.items()}

    def words(self):
        yield self.word
        yield self.gain
        yield self.zone
        for band in range(BANDS):
            for level in range(cal.LEVELS):
                yield self.rates[band, level]


def oscillator(rng):
    top = rng.uniform(2.45e9, 2.75e9)
    step = rng.uniform(15e6, 35e6)
    per_level = rng.choice([rng.uniform(5e6, 40e6), rng.uniform(-3e6, 1e6)])
    return {(band, level): top - step * band + per_level * (level - cal.MID_LEVEL)
            for band in range(BANDS) for level in range(cal.LEVELS)}


def cases(count=400, seed=11):
    rng = random.Random(seed)
    # 23.25 puts the target on exactly 300 counts, 24.21875 on 312.5
    words = [cal.channel_word(23.25), (24 << 24) + (7 << 21)]
    while len(words) < count:
        words.append(rng.randrange(cal.CHANNEL_MIN, cal.CHANNEL_MAX + 1))
    found = []
    for word in words:
        gain = rng.choice([round(cal.GAIN_WORD * rng.uniform(0.3, 3.0)), rng.randrange(2**16)])
        found.append(Case(word, gain, rng.choice([1, 2, 3, 3, 3, 6, 20]), oscillator(rng)))
    return found


def simulate(tmp_path, found):
    vectors = tmp_path / "vectors.hex"
    vectors.write_text("".join(f"{value:08x}\n" for case in found for value in case.words()))
    binary = tmp_path / "cal_fsm_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in SOURCES],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+vectors={vectors}", f"+cases={len(found)}"],
                          check=True, capture_output=True, text=True, timeout=600)
    return done.stdout


def parse(text, count):
    """Band, code, flags and counts of every case; a missing, repeated or timed-out case raises."""
    results = {}
    for line in text.splitlines():
        if line.startswith("case "):
            match = RESULT.match(line)
            if not match:
                raise ValueError(f"unreadable result line: {line!r}")
            index = int(match.group(1))
            if index in results:
                raise ValueError(f"case {index} reported twice")
            steps = [tuple(int(x) for x in pair.split(":")) for pair in match.group(7).split()]
            results[index] = {
                "band": int(match.group(2)), "code": int(match.group(3)),
                "err_bank": bool(int(match.group(4))), "err_pump": bool(int(match.group(5))),
                "cycles": int(match.group(6)), "steps": steps,
                "levels": [int(x) for x in match.group(8).split()],
            }
        elif line.startswith("error"):
            raise ValueError(line)
    missing = sorted(set(range(count)) - set(results))
    if missing:
        raise ValueError(f"no result for cases {missing[:10]}")
    return [results[index] for index in range(count)]


def disagreements(case, result):
    """What the RTL's result gets wrong against the copy fed its own counts."""
    replay = iter(result["steps"])
    wrong = []

    def count(band, level, cycles):
        if cycles == cal.BANK_CYCLES:
            measured_band, value = next(replay)
            if measured_band != band:
                wrong.append(f"the RTL measured band {measured_band} where the copy measures {band}")
            return value
        return result["levels"][level]

    channel = case.word / 2**cal.FRACTION_BITS
    try:
        expected = cal.calibrate(count, channel, case.gain, case.zone)
        flag = None
    except cal.CalibrationError as error:
        expected, flag = None, error.flag
    got = "err_bank" if result["err_bank"] else "err_pump" if result["err_pump"] else None
    if got != flag:
        wrong.append(f"the RTL gives {got or 'a code'}, the copy {flag or 'a code'}")
    elif expected and (result["band"], result["code"]) != (expected.band, expected.code):
        wrong.append(f"RTL band {result['band']} code {result['code']}, copy {expected.band} {expected.code}")
    return wrong


def window_errors(case, result):
    """Counts off their window's length at the driven rate."""
    wrong = []
    windows = [(band, cal.MID_LEVEL, cal.BANK_CYCLES, value) for band, value in result["steps"]]
    if not result["err_bank"]:
        windows += [(result["band"], level, cal.LEVEL_CYCLES, value) for level, value in enumerate(result["levels"])]
    for band, level, cycles, value in windows:
        ideal = case.rates[band, level] * cycles / 2**RATE_BITS
        if not int(ideal) <= value <= int(ideal) + 1:
            wrong.append(f"band {band} level {level} counted {value} in {cycles} cycles, rate gives {ideal:.2f}")
    return wrong


def channel_of(word):
    return word / 2**cal.FRACTION_BITS


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    found = cases()
    return found, parse(simulate(tmp_path_factory.mktemp("cal_fsm"), found), len(found))


def test_rtl_calibration_matches_the_copy(run):
    found, results = run
    wrong = [f"case {index}: {message}" for index, (case, result) in enumerate(zip(found, results))
             for message in disagreements(case, result) + window_errors(case, result)]
    assert not wrong, "\n".join(wrong[:20])


def test_cases_reach_every_outcome(run):
    _, results = run
    codes = [r for r in results if not r["err_bank"] and not r["err_pump"]]
    assert len(codes) >= 20
    assert sum(r["err_bank"] for r in results) >= 5
    assert sum(r["err_pump"] for r in results) >= 5
    assert len({r["code"] for r in codes}) >= 10


def test_arithmetic_ends_ten_cycles_after_the_last_window(run):
    _, results = run
    # the windows end 7750 edges after the edge that takes the start, and the
    # level count, slope, offset, seven division steps and finish follow
    cycles = {r["cycles"] for r in results if not r["err_bank"] and not r["err_pump"]}
    assert cycles == {cal.BANK_STEPS * 450 + cal.LEVELS * 1100 + 10}


def test_a_wrong_code_is_found():
    # 23.25 puts the target on exactly 300 counts; the search keeps 8 and 10
    case = Case(cal.channel_word(23.25), cal.GAIN_WORD, 3, {(b, l): 2.4e9 for b in range(BANDS) for l in range(5)})
    levels = [286, 293, 300, 307, 314]
    result = {"band": 10, "err_bank": False, "err_pump": False, "levels": levels,
              "steps": [(8, 305), (12, 295), (10, 301), (11, 298), (11, 298)],
              "code": cal.pump_code(23.25, cal.slope_sum(levels), cal.GAIN_WORD)}
    assert disagreements(case, result) == []
    result["code"] += 1
    assert disagreements(case, result)
    result["code"] -= 1
    result["band"] = 11
    assert disagreements(case, result)


def test_missing_or_garbled_results_raise():
    line = "case 0 band 8 code 11 err_bank 0 err_pump 0 cycles 7761 steps 8:1 12:2 10:3 9:4 9:5 levels 1 2 3 4 5"
    assert parse(line, 1)[0]["levels"] == [1, 2, 3, 4, 5]
    with pytest.raises(ValueError, match="no result"):
        parse(line, 2)
    with pytest.raises(ValueError, match="unreadable"):
        parse("case 1 timeout", 1)
    with pytest.raises(ValueError, match="twice"):
        parse(line + "\n" + line, 1)
