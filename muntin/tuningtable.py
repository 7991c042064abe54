"""Oscillator tuning by band and forced ladder level, and the logic bench's loop model."""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

HEADER = ["band", "level", "frequency_hz"]
BANDS = 16
LEVELS = 5
ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tests" / "cases" / "tuning"


class TuningError(Exception):
    pass


@dataclass(frozen=True)
class Tuning:
    frequencies: dict

    def frequency(self, band, level):
        return self.frequencies[band, level]

    def span(self, band):
        values = [self.frequencies[band, level] for level in range(LEVELS)]
        return min(values), max(values)

    def scaled(self, factor):
        return Tuning({key: value * factor for key, value in self.frequencies.items()})


def read_tuning(path):
    """Table with one row for each band and level, as the model bench writes it.

    Lines that begin with # are comments, such as the generator's first line.
    """
    path = Path(path)
    if not path.is_file():
        raise TuningError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.reader(line for line in handle if not line.startswith("#")))
    if not rows or [cell.strip() for cell in rows[0]] != HEADER:
        raise TuningError(f"{path}: header is not {','.join(HEADER)}")
    frequencies = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        try:
            band, level, frequency = int(row[0]), int(row[1]), float(row[2])
        except (ValueError, IndexError) as error:
            raise TuningError(f"{path}:{number}: {error}") from None
        if len(row) != 3 or not 0 <= band < BANDS or not 0 <= level < LEVELS:
            raise TuningError(f"{path}:{number}: row {row} is out of range")
        if not math.isfinite(frequency) or frequency <= 0:
            raise TuningError(f"{path}:{number}: frequency {row[2]} is not positive")
        if (band, level) in frequencies:
            raise TuningError(f"{path}:{number}: band {band} level {level} given twice")
        frequencies[band, level] = frequency
    if len(frequencies) != BANDS * LEVELS:
        raise TuningError(f"{path}: {len(frequencies)} rows, expected {BANDS * LEVELS}")
    return Tuning(frequencies)


def load(corner, folder=TABLES):
    return read_tuning(Path(folder) / f"{corner}.csv")


def loop_frequency(tuning, band, channel_hz):
    """Oscillator frequency that the closed loop reaches in a band.

    The loop reaches the channel when the band's range over the ladder's
    levels holds it, and otherwise stops at the nearer end of the range.
    """
    low, high = tuning.span(band)
    return min(max(channel_hz, low), high)
