"""Checks before a long run: the corner is one of the configuration's, the kit and the tools are installed."""

import os
import shutil
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pll.limits.toml"
KIT_MODELS = Path("libs.tech") / "ngspice" / "sky130.lib.spice"
DEFAULT_KIT = "sky130A"
TOOLS = ("signoff", "ngspice", "iverilog", "verilator")


class PreflightError(Exception):
    pass


def corners(limits=LIMITS):
    try:
        record = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PreflightError(f"cannot read the corners from {limits}: {error}") from None
    names = [corner.get("name") for corner in record.get("corner", [])]
    if not names or None in names:
        raise PreflightError(f"{limits} names no corners")
    return names


def check_corner(name, limits=LIMITS):
    known = corners(limits)
    if name not in known:
        raise PreflightError(f"corner '{name}' is not one of {', '.join(known)}")


def check_kit(environment=None):
    """The kit's ngspice models under $PDK_ROOT/$PDK; returns their path."""
    environment = os.environ if environment is None else environment
    root = environment.get("PDK_ROOT")
    if not root:
        raise PreflightError("PDK_ROOT is not set; it must hold the SKY130 kit (for example /opt/pdk)")
    kit = environment.get("PDK") or DEFAULT_KIT
    models = Path(root) / kit / KIT_MODELS
    if not models.is_file():
        raise PreflightError(f"kit '{kit}' has no ngspice models under {root} ({models} is missing)")
    return models


def check_tools(tools=TOOLS, which=shutil.which):
    missing = [tool for tool in tools if which(tool) is None]
    if missing:
        raise PreflightError(f"not installed or not on PATH: {', '.join(missing)}")


def check(corner, environment=None, tools=TOOLS):
    check_corner(corner)
    check_kit(environment)
    check_tools(tools)


def main(arguments=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python3 -m muntin.preflight")
    parser.add_argument("--corner", help="a corner that the run will take")
    parser.add_argument("--tools", default=",".join(TOOLS))
    parsed = parser.parse_args(arguments)
    try:
        if parsed.corner is not None:
            check_corner(parsed.corner)
        check_kit()
        check_tools(tuple(name for name in parsed.tools.split(",") if name))
    except PreflightError as error:
        sys.exit(f"preflight: {error}")


if __name__ == "__main__":
    main()
