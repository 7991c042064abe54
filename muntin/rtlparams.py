"""Sequencer state lengths read from the logic's parameter package."""

import re
from pathlib import Path

SEQUENCE_NAMES = (
    "BIAS_CYCLES", "FORCE_CYCLES", "BANK_SETTLE", "BANK_COUNT", "BANK_STEPS",
    "LEVEL_SETTLE", "LEVEL_COUNT", "LEVELS", "CLOSE_CYCLES", "LOCK_CYCLES",
)

DECLARATION = re.compile(r"^\s*localparam\s+int\s+(?:unsigned\s+)?([A-Za-z_]\w*)\s*=\s*([^;]*);")
DECIMAL = re.compile(r"^(?:32'd)?([0-9][0-9_]*)$")


class ParameterError(Exception):
    pass


def read_localparams(path, names):
    """Integer values of the named `localparam int` lines of a SystemVerilog file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error

    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = DECLARATION.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in found:
            raise ParameterError(f"{path}:{number}: {name} is declared twice")
        literal = DECIMAL.match(value)
        if not literal:
            raise ParameterError(f"{path}:{number}: {name} = {value!r} is not a decimal integer")
        found[name] = int(literal.group(1).replace("_", ""))

    missing = [name for name in names if name not in found]
    if missing:
        raise ParameterError(f"{path}: no localparam int for {', '.join(missing)}")
    return found


def sequence_cycles(path):
    """Reference cycles from enable to the lock flag, settling of the closed loop not included."""
    p = read_localparams(path, SEQUENCE_NAMES)
    return (p["BIAS_CYCLES"] + p["FORCE_CYCLES"]
            + p["BANK_STEPS"] * (p["BANK_SETTLE"] + p["BANK_COUNT"])
            + p["LEVELS"] * (p["LEVEL_SETTLE"] + p["LEVEL_COUNT"])
            + p["CLOSE_CYCLES"] + p["LOCK_CYCLES"])
