"""Pump current of every DAC code, UP and DN apart, at three control voltages (DC)."""

import csv

from muntin.blockdeck import BlockError, bits, echoed

CODES = 32
HEADROOM = 0.45
HEADER = ["code", "vctrl_v", "up_a", "dn_a"]
# values go to a file of their own, because ngspice's notes can split a line of the log
VALUES_FILE = "pump_current_values.txt"


def levels(vdd):
    """Control voltages: the low end, mid-level and the high end of the pump's range."""
    return [HEADROOM, vdd / 2, vdd - HEADROOM]


def pump_lines(vdd):
    """Bias, reference, DAC, pump and op-amp, with the controls through a source resistance."""
    lines = [
        "vvdda vdda 0 {vdd}",
        "ven en_s 0 {vdd}",
        "ren en_s en 1k",
        "xbias en nbias pbias vdda 0 bias",
        "xref en nbias pbias iu vdda 0 pump_ref",
        "xdac c0 c1 c2 c3 c4 iu icp_ref vdda 0 pump_dac",
        "xpump up upb dn dnb icp_ref vctrl vdum vdda 0 pump",
        "xopamp vctrl vdum nbias pbias vdda 0 opamp",
        "",
        "* static controls",
    ]
    for name in ["up", "upb", "dn", "dnb"] + [f"c{index}" for index in range(5)]:
        lines += [f"v{name} {name}_s 0 0", f"r{name} {name}_s {name} 1k"]
    return lines


def code_lines(code, vdd):
    return [f"alter vc{index} dc = {vdd if bit else 0}" for index, bit in enumerate(bits(code, 5))]


def switch_lines(up, dn, vdd):
    return [
        f"alter vup dc = {vdd if up else 0}",
        f"alter vupb dc = {0 if up else vdd}",
        f"alter vdn dc = {vdd if dn else 0}",
        f"alter vdnb dc = {0 if dn else vdd}",
    ]


def deck(corner, codes=range(CODES)):
    """Operating points of the pump into a held control voltage."""
    lines = corner.preamble("pump current of every dac code")
    lines += pump_lines(corner.vdd)
    lines += ["", "* control node held by the filter's voltage", "vctrl vctrl 0 {vdd/2}", "",
              ".control", "set noaskquit"]
    for code in codes:
        lines += code_lines(code, corner.vdd)
        for index, level in enumerate(levels(corner.vdd)):
            lines.append(f"alter vctrl dc = {level:.4f}")
            # the source's branch current flows into vctrl, so UP reads positive and DN negative
            for side, up, sign in (("up", 1, ""), ("dn", 0, "-")):
                lines += switch_lines(up, 1 - up, corner.vdd)
                lines += ["op", f"let current = {sign}i(vctrl)",
                          f"echo \"icp {code} {index} {side} = $&current\" >> {VALUES_FILE}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(values_text, vdd, codes=range(CODES)):
    """Currents keyed by (code, level index): (up, dn) in amperes, both positive when the pump works."""
    codes = list(codes)
    found = echoed(values_text, "icp", 2 * len(codes) * len(levels(vdd)))
    table = {}
    for code in codes:
        for index in range(len(levels(vdd))):
            up = found[(str(code), str(index), "up")]
            dn = found[(str(code), str(index), "dn")]
            if up <= 0 or dn <= 0:
                raise BlockError(f"code {code}, level {index}: UP {up:.3e} A, DN {dn:.3e} A")
            table[code, index] = (up, dn)
    return table


def mismatch_pct(up, dn):
    return 200 * (up - dn) / (up + dn)


def worst_step_pct(table, index=1):
    """Largest step between adjacent codes at a level as a share of the lower code, and monotonicity."""
    codes = sorted(code for code, level in table if level == index)
    mean = [sum(table[code, index]) / 2 for code in codes]
    steps = [100 * (mean[k + 1] / mean[k] - 1) for k in range(len(mean) - 1)]
    return max(steps), min(steps) > 0


def write_csv(path, table, vdd):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for (code, index), (up, dn) in sorted(table.items()):
            writer.writerow([code, f"{levels(vdd)[index]:.4f}", f"{up:.5e}", f"{dn:.5e}"])
