"""Reading the logic bench's results: the cocotb report and the reset test's log."""

import re
import xml.etree.ElementTree as ElementTree


class ResultError(Exception):
    pass


def case_results(text):
    """Name and pass or fail of every case in a cocotb results file."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ResultError(f"results file does not parse: {error}") from None
    cases = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultError("a case has no name")
        if case.find("skipped") is not None:
            raise ResultError(f"case {name} was skipped")
        cases[name] = case.find("failure") is None and case.find("error") is None
    if not cases:
        raise ResultError("results file holds no case")
    return cases


def declared_cases(source):
    """Names of the cocotb tests that a case module declares."""
    return re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)\(", source)


def figure(text, name):
    """The last integer printed as 'name = N'."""
    found = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", text, re.MULTILINE)
    if not found:
        raise ResultError(f"no '{name} = N' line in the log")
    return int(found[-1])
