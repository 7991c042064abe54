"""Figures of the sequences bench, read from the records that its cases write."""

import json
import math
from dataclasses import dataclass

CORNERS = ("tt", "ss", "ff")
HOLD_EARLY = 1e-6
HOLD_LATE = 20e-6
# a sample is taken on the bench's picosecond grid, so a nanosecond is ample
SAMPLE_TOLERANCE = 1e-9
FIGURE_CASES = {
    "cold_lock_us": "cold_start",
    "ref_loss_us": "reference_stop",
    "holdover_pct": "reference_stop",
    "holdover_drift_pct": "reference_stop",
}


class RecordError(Exception):
    pass


@dataclass(frozen=True)
class CaseRecord:
    case: str
    corner: str
    passed: bool
    line: str
    crash: str | None
    measured: dict


# reading

def read_records(text):
    """One record a line, each a JSON object with case, corner, passed, line, crash and measured."""
    records = []
    seen = set()
    for number, row in enumerate(text.splitlines(), 1):
        if not row.strip():
            continue
        try:
            value = json.loads(row)
        except json.JSONDecodeError as error:
            raise RecordError(f"record {number} does not parse: {error}") from None
        record = _record(value, number)
        if (record.case, record.corner) in seen:
            raise RecordError(f"record {number} repeats {record.case} at {record.corner}")
        seen.add((record.case, record.corner))
        records.append(record)
    if not records:
        raise RecordError("no case record")
    return records


def _record(value, number):
    if not isinstance(value, dict) or set(value) != {"case", "corner", "passed", "line", "crash", "measured"}:
        raise RecordError(f"record {number} is not a case record: {str(value)[:120]}")
    text = {key: value[key] for key in ("case", "corner", "line")}
    if not all(isinstance(item, str) and item for item in text.values()):
        raise RecordError(f"record {number} has an empty or garbled name, corner or line")
    if not isinstance(value["passed"], bool):
        raise RecordError(f"record {number} has no pass or fail")
    if value["crash"] is not None and not isinstance(value["crash"], str):
        raise RecordError(f"record {number} has a garbled crash")
    measured = value["measured"]
    if not isinstance(measured, dict):
        raise RecordError(f"record {number} has no measured values")
    for key, item in measured.items():
        number = isinstance(item, (int, float)) and not isinstance(item, bool)
        if item is not None and not (number and math.isfinite(item)):
            raise RecordError(f"record {number} holds {key} = {item!r}")
    return CaseRecord(value["case"], value["corner"], value["passed"], value["line"], value["crash"],
                      {key: None if item is None else float(item) for key, item in measured.items()})


def check_ran(records):
    """Every case ran to its end: a crash is an error of the bench, never a miss."""
    crashed = [f"{record.case} {record.corner}: {record.crash}" for record in records if record.crash]
    if crashed:
        raise RecordError(f"cases crashed: {'; '.join(crashed)}")


# measures of one record

def _value(record, key):
    if key not in record.measured:
        raise RecordError(f"{record.case} at {record.corner} has no {key}")
    value = record.measured[key]
    if value is None:
        raise RecordError(f"{record.case} at {record.corner} measured no {key}")
    return value


def cold_lock_us(record):
    """Release of reset to the rise of lock."""
    release, lock = _value(record, "release_s"), _value(record, "lock_s")
    if lock <= release:
        raise RecordError(f"{record.case} at {record.corner}: lock at {lock:.4e} s, "
                          f"before the release at {release:.4e} s")
    return (lock - release) * 1e6


def ref_loss_us(record):
    """Last reference edge to the fall of lock."""
    last, fall = _value(record, "last_edge_s"), _value(record, "lock_fall_s")
    if fall < last:
        raise RecordError(f"{record.case} at {record.corner}: lock fell at {fall:.4e} s, "
                          f"before the last reference edge at {last:.4e} s")
    return (fall - last) * 1e6


def _holdover(record, name, delay):
    last, channel = _value(record, "last_edge_s"), _value(record, "channel_hz")
    time, frequency = _value(record, f"{name}_s"), _value(record, f"{name}_hz")
    if abs(time - last - delay) > SAMPLE_TOLERANCE:
        raise RecordError(f"{record.case} at {record.corner}: the {name} sample lies {(time - last) * 1e6:.4f} us "
                          f"after the last reference edge against {delay * 1e6:g} us")
    if channel <= 0:
        raise RecordError(f"{record.case} at {record.corner}: channel at {channel} Hz")
    return abs(frequency - channel) / channel * 100


def holdover_pct(record):
    """Output against the channel 1 us after the last reference edge."""
    return _holdover(record, "early", HOLD_EARLY)


def holdover_drift_pct(record):
    """Output against the channel 20 us after the last reference edge."""
    return _holdover(record, "late", HOLD_LATE)


MEASURES = {
    "cold_lock_us": cold_lock_us,
    "ref_loss_us": ref_loss_us,
    "holdover_pct": holdover_pct,
    "holdover_drift_pct": holdover_drift_pct,
}


# worst over the corners

def worst(values):
    """Highest value of a corner's figure and its corner; every corner must be there."""
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise RecordError(f"no value at {', '.join(missing)}")
    extra = sorted(set(values) - set(CORNERS))
    if extra:
        raise RecordError(f"values at unknown corners {extra}")
    corner = max(CORNERS, key=lambda name: values[name])
    return values[corner], corner


def figures(records):
    """Each figure whose case was run, worst over tt, ss and ff, with its corner."""
    run = {record.case for record in records}
    result = {}
    for name, case in FIGURE_CASES.items():
        if case not in run:
            continue
        values = {record.corner: MEASURES[name](record) for record in records if record.case == case}
        try:
            result[name] = worst(values)
        except RecordError as error:
            raise RecordError(f"{name} from {case}: {error}") from None
    return result
