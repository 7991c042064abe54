"""Compact record of a closed-loop run: its edge times, vctrl in bin means and the figures that place them."""

import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from muntin.lock import MeasureError

# the lock windows are 0.4 and 0.5 us long, and vctrl's 100 MHz ripple is a few tens of uV
VCTRL_BIN = 1e-9
SECTIONS = ("reference", "fdiv", "vctrl")
SCALARS = ("t_osc_s", "channel", "pattern_skip", "step_time_s", "step_s")


@dataclass
class Record:
    origin: str
    t_osc: float
    channel: float
    pattern_skip: int
    step_time: float
    step: float
    reference: np.ndarray
    fdiv: np.ndarray
    time: np.ndarray
    vctrl: np.ndarray


def commit(root):
    """The work tree's commit, marked when it holds changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head} with changes" if changed else head


def bin_means(time, values, width=VCTRL_BIN):
    """Means of a sampled waveform, linear between samples, over bins of a given width from its start."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    count = int(np.floor((time[-1] - time[0]) / width + 1e-9))
    if count < 1:
        raise MeasureError("the waveform is shorter than one bin")
    total = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    edges = time[0] + width * np.arange(count + 1)
    at_edges = np.interp(edges, time, total)
    return edges[:-1] + width / 2, np.diff(at_edges) / width


def write(path, origin, t_osc, channel, pattern_skip, step_time, step, reference, fdiv, time, vctrl):
    centres, means = bin_means(time, vctrl)
    lines = [f"# {origin}",
             f"t_osc_s = {t_osc:.9e}", f"channel = {channel}", f"pattern_skip = {pattern_skip}",
             f"step_time_s = {step_time:.6e}", f"step_s = {step:.6e}"]
    lines += ["[reference]"] + [f"{edge:.10e}" for edge in reference]
    lines += ["[fdiv]"] + [f"{edge:.10e}" for edge in fdiv]
    lines += ["[vctrl]"] + [f"{at:.6e} {value:.7f}" for at, value in zip(centres, means)]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """A record written by write; anything missing or garbled is refused."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"no lock record at {path}") from error
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# "):
        raise MeasureError(f"{path} does not start with the line that names its run")
    scalars, sections, current = {}, {name: [] for name in SECTIONS}, None
    for number, line in enumerate(lines[1:], start=2):
        line = line.strip()
        if not line:
            continue
        if line.startswith("[") and line.endswith("]"):
            current = line[1:-1]
            if current not in sections:
                raise MeasureError(f"{path}:{number}: unknown section {line}")
            continue
        try:
            if current is None:
                name, value = (part.strip() for part in line.split("=", 1))
                scalars[name] = float(value)
            else:
                row = [float(part) for part in line.split()]
                if len(row) != (2 if current == "vctrl" else 1):
                    raise ValueError(line)
                sections[current].append(row)
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: cannot read '{line}'") from error
    missing = [name for name in SCALARS if name not in scalars] + [name for name in SECTIONS if not sections[name]]
    if missing:
        raise MeasureError(f"{path} holds no {', '.join(missing)}")
    vctrl = np.array(sections["vctrl"])
    return Record(lines[0][2:], scalars["t_osc_s"], scalars["channel"], int(scalars["pattern_skip"]),
                  scalars["step_time_s"], scalars["step_s"], np.array(sections["reference"])[:, 0],
                  np.array(sections["fdiv"])[:, 0], vctrl[:, 0], vctrl[:, 1])
