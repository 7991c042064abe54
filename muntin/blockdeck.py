"""Decks of single blocks at a corner, and the reading of what they write."""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from muntin import ngspice


# At -40 C the oscillator's operating point fails dynamic gmin stepping from a cold start,
# so every deck starts from a nodeset of its own operating point at no colder than this.
WARM_LIMIT = -20.0
# where gmin stepping fails there too, the warm point is taken at these in turn
WARMER = (0.0, 27.0)
LEAST_NODES = 5


class BlockError(Exception):
    pass


@dataclass
class Corner:
    header: str
    netlist: str
    folder: Path
    vdd: float
    name: str = "tt"
    temperature: float = 27.0

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                       os.environ.get("SIGNOFF_CORNER", "tt"), float(os.environ.get("SIGNOFF_TEMP", "27")))
        except KeyError as missing:
            raise BlockError(f"{missing} is not set; run through signoff") from missing

    def preamble(self, title, options="method=trap"):
        # klu is left out, because it breaks .noise
        return [
            f"muntin-loop {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".option {options} num_threads=1",
            "",
        ]


def bits(value, width):
    if not 0 <= value < 2**width:
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> index) & 1 for index in range(width)]


def _table(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BlockError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise BlockError(f"{path}: empty")
    width = len(lines[0].split())
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BlockError(f"{path}: unparsed line ({error})") from error
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != width:
        raise BlockError(f"{path}: expected {width} columns and at least two rows")
    if not np.all(np.isfinite(table)):
        raise BlockError(f"{path}: values that are not finite")
    return table


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, keyed by name."""
    table = _table(path)
    header = [name.lower() for name in Path(path).read_text().splitlines()[0].split()]
    columns = {"scale": table[:, 0]}
    for name in names:
        if name.lower() not in header[1:]:
            raise BlockError(f"{path}: no column {name}")
        columns[name] = table[:, header.index(name.lower())]
    return columns


def read_complex(path, names):
    """Complex columns of an ac wrdata file, where each name heads its real and imaginary columns."""
    columns = read_wrdata(path, [])
    header = [name.lower() for name in Path(path).read_text().splitlines()[0].split()]
    table = _table(path)
    result = {"scale": columns["scale"]}
    for name in names:
        index = header.index(name.lower()) if name.lower() in header else -1
        if index < 1 or index + 1 >= len(header) or header[index + 1] != name.lower():
            raise BlockError(f"{path}: no real and imaginary columns of {name}")
        result[name] = table[:, index] + 1j * table[:, index + 1]
    return result


def echoed(text, tag, count):
    """Values of lines 'tag key... = value' echoed by a deck, exactly count of them."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == tag and words[-2] == "=":
            try:
                found[tuple(words[1:-2])] = float(words[-1])
            except ValueError as error:
                raise BlockError(f"unparsed value in '{line}'") from error
    if len(found) != count:
        raise BlockError(f"{len(found)} '{tag}' values in the log, {count} expected")
    return found


def run(folder, name, text, values=None):
    """Run a deck; return the run and the text of the values file that the deck appends to."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    if values is not None:
        (Path(folder) / values).unlink(missing_ok=True)
    result = ngspice.run(path, raw=False)
    if values is None:
        return result, None
    try:
        return result, (Path(folder) / values).read_text()
    except OSError as error:
        raise BlockError(f"{name} wrote no {values}") from error


def with_nodeset(corner, name, text):
    """The deck with a nodeset from its own circuit's operating point at a warmer temperature.

    A warm point that fails gmin stepping is tried again warmer, as the loop
    bench's decks are.
    """
    marker = text.find("\n.control")
    if marker < 0:
        raise BlockError(f"{name}: the deck has no control block")
    circuit = [line for line in text[:marker].splitlines() if not line.startswith(".ic ")]
    first = max(corner.temperature, WARM_LIMIT)
    states = f"{name}_warm.ic"
    for warm in [first] + [step for step in WARMER if step > first]:
        lines = circuit + [f".temp {warm:g}", ".control", "op", f"wrnodev {states}", ".endc", ".end"]
        try:
            warm_run, _ = run(corner.folder, f"{name}_warm", "\n".join(lines) + "\n")
            break
        except ngspice.OperatingPointError:
            if warm == max([first, *WARMER]):
                raise
            print(f"{name}: the operating point at {warm:g} C failed gmin stepping, trying a warmer one")
    try:
        written = (Path(corner.folder) / states).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"{name}: the warm operating point wrote no states") from error
    nodes = [".nodeset " + line[len(".ic "):] for line in written if line.startswith(".ic v(")]
    if len(nodes) < LEAST_NODES:
        raise BlockError(f"{name}: the warm operating point gave {len(nodes)} nodes")
    path = Path(corner.folder) / f"{name}.nodeset"
    path.write_text("\n".join(nodes) + "\n")
    return text[:marker] + f"\n.include {path}" + text[marker:], warm_run.cpu_s


def run_at(corner, name, text, values=None):
    """Run a deck at the corner, started from its warm nodeset; the CPU counts both runs."""
    started, warm_cpu = with_nodeset(corner, name, text)
    result, found = run(corner.folder, name, started, values)
    return ngspice.Run(result.vectors, result.cpu_s + warm_cpu), found
