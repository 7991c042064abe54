"""The loop's static offset against the model bench's, corner by corner, from the benches' printed figures."""

import re
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
LOOP_FIGURES = ("phase_offset_ps", "offset_tail_ps", "settled_offset_ps")
MODEL_FIGURE = "model_offset_ps"
# the two offsets must agree within this
AGREEMENT = 20.0


class OffsetError(Exception):
    pass


def printed(text, name):
    """The last value printed under a name, as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise OffsetError(f"nothing is printed as {name}")
    try:
        return float(found[-1])
    except ValueError as error:
        raise OffsetError(f"{name} = {found[-1]} is not a number") from error


def run_logs(root, bench):
    """The command log of each corner's run of a bench under a sign-off build folder, planted faults left out."""
    logs = {}
    for log in Path(root).rglob("command.log"):
        parts = log.parts
        if len(parts) < 4 or parts[-3] != bench or parts[-4] != "spec" or "faults" in parts:
            continue
        corner = parts[-2]
        if corner in logs:
            raise OffsetError(f"two {bench} runs at {corner} under {root}: {logs[corner]} and {log}")
        logs[corner] = log
    return logs


def rows(loop_root, model_root, corners=CORNERS):
    """Per corner: the loop's offset, its slow tail, the settled offset, the model's and their difference."""
    loops, models = run_logs(loop_root, "loop"), run_logs(model_root, "model")
    found = []
    for corner in corners:
        if corner not in loops or corner not in models:
            missing = [bench for bench, logs in (("loop", loops), ("model", models)) if corner not in logs]
            raise OffsetError(f"no {' or '.join(missing)} run at {corner}")
        loop_text = loops[corner].read_text(errors="replace")
        offset, tail, settled = (printed(loop_text, name) for name in LOOP_FIGURES)
        model = printed(models[corner].read_text(errors="replace"), MODEL_FIGURE)
        found.append((corner, offset, tail, settled, model, settled - model))
    return found


def lines(found):
    header = f"{'corner':<7}{'loop':>8}{'tail':>8}{'settled':>9}{'model':>8}{'difference':>12}"
    body = [f"{corner:<7}{offset:8.1f}{tail:8.1f}{settled:9.1f}{model:8.1f}{difference:+12.1f}"
            for corner, offset, tail, settled, model, difference in found]
    worst = max(abs(row[-1]) for row in found)
    verdict = "within" if worst <= AGREEMENT else "outside"
    return [header] + body + [f"largest difference {worst:.1f} ps, {verdict} {AGREEMENT:.0f} ps"]
