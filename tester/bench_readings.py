#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_readings.py   readings file from a tester_readings bench log
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

# bench figure: reading, unit
FIGURES = {
    "idd_powerdown_ua": ("idd_powerdown", "uA"),
    "idd_enabled_ma":   ("idd_enabled",   "mA"),
    "vod_normal_mv":    ("vod_normal",    "mV"),
    "vod_tm01_mv":      ("vod_tm01",      "mV"),
    "vod_tm10_mv":      ("vod_tm10",      "mV"),
    "vref_v":           ("vref",          "V"),
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")


def readings(log_text, source):
    found = {}
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        figure, value = match.groups()
        if figure in found:
            raise ValueError(f"{source}: figure {figure} printed twice")
        found[figure] = value

    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        raise ValueError(f"{source}: no figure {', '.join(missing)}")

    lines = [f"# readings of {source}"]
    for figure, (name, unit) in FIGURES.items():
        lines.append(f"{name:<14} = {found[figure]} {unit}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: bench_readings.py RUN_LOG", file=sys.stderr)
        return 2
    try:
        text = readings(Path(argv[1]).read_text(), argv[1])
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
