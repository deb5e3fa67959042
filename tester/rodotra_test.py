#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rodotra_test.py   production DC screen of one part
# ----------------------------------------------------------------------------
import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/rodotra.toml"

# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------
READINGS = {
    "idd_powerdown": "uA",
    "idd_enabled":   "mA",
    "vod_normal":    "mV",
    "vod_tm01":      "mV",
    "vod_tm10":      "mV",
    "vref":          "V",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d{1,3})?"
READING_LINE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s+(\S+)$")
UNITLESS_LINE = re.compile(rf"^(\w+)\s*=\s*{NUMBER}$")

# ----------------------------------------------------------------------------
# Screen limits on statistical rows
# ----------------------------------------------------------------------------
# The offset row limits the sigma over parts, so each part is screened at
# four times that sigma. A population that just meets the row loses about
# 6e-5 of its parts, and an offset beyond it points to a defect, not mismatch.
OFFSET_SIGMAS = 4

# VOA and VOB are designed to hold the injection step with a 3 sigma OTRA
# offset (otra_offset row). A larger TM = 01 reading may leave an OTRA
# output clipped in injection mode, so the part is screened at 3 sigma.
OTRA_OFFSET_SIGMAS = 3

# R1 and the test source's replica are both two filter units
R1_OVER_RREP = Decimal(1)


class TesterError(Exception):
    pass


@dataclass
class Screen:
    name: str
    bin: int
    value: Decimal
    unit: str
    low: Decimal | None
    high: Decimal

    @property
    def passed(self):
        if self.low is not None and self.value < self.low:
            return False
        return self.value <= self.high

    def limit_text(self):
        if self.low is None:
            return f"<= {self.high} {self.unit}"
        return f"{self.low} to {self.high} {self.unit}"


# ----------------------------------------------------------------------------
# Readings file
# ----------------------------------------------------------------------------
def read_readings(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TesterError(f"{path}: cannot read ({error})") from None

    values = {}
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path}:{line_number}"
        match = READING_LINE.match(line)
        unitless = UNITLESS_LINE.match(line)
        if unitless:
            raise TesterError(f"{where}: reading {unitless.group(1)} has no unit")
        if not match:
            raise TesterError(f"{where}: not 'name = value unit': {line!r}")
        name, value, unit = match.groups()
        if name not in READINGS:
            raise TesterError(f"{where}: unknown reading {name}")
        if name in values:
            raise TesterError(f"{where}: reading {name} given twice")
        if unit != READINGS[name]:
            raise TesterError(f"{where}: reading {name} in {unit}, expected {READINGS[name]}")
        values[name] = Decimal(value)

    missing = [name for name in READINGS if name not in values]
    if missing:
        raise TesterError(f"{path}: missing reading {', '.join(missing)}")
    if values["vref"] <= 0:
        raise TesterError(f"{path}: vref of {values['vref']} V leaves no injection reference")
    return values


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
def spec_rows(path):
    """Every [[spec]] row of a configuration and the files it includes."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TesterError(f"{path}: cannot read limits ({error})") from None

    rows = {}
    if "include" in config:
        rows.update(spec_rows(ROOT / config["include"]))
    for row in config.get("spec", []):
        rows[row.get("name")] = row
    return rows


def limit(rows, name, unit, key, statistic=None):
    row = rows.get(name)
    if row is None:
        raise TesterError(f"limits: no row {name}")
    if row.get("unit") != unit:
        raise TesterError(f"limits: row {name} is in {row.get('unit')}, expected {unit}")
    if row.get("statistic") != statistic:
        raise TesterError(f"limits: row {name} has statistic {row.get('statistic')}, expected {statistic}")
    value = row.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TesterError(f"limits: row {name} has no numeric {key}")
    return Decimal(str(value))


def load_limits(path=CONFIG):
    rows = spec_rows(path)
    offset_sigma = limit(rows, "offset", "mV", "max", "sigma")
    otra_sigma = limit(rows, "otra_offset", "mV", "max", "sigma")
    return {
        "powerdown_max":   limit(rows, "powerdown_current", "uA", "max"),
        "supply_max":      limit(rows, "supply_current", "mA", "max"),
        "offset_max":      OFFSET_SIGMAS * offset_sigma,
        "otra_offset_max": OTRA_OFFSET_SIGMAS * otra_sigma,
        "injection_min":   limit(rows, "injection", "%", "min"),
        "injection_max":   limit(rows, "injection", "%", "max"),
    }


# ----------------------------------------------------------------------------
# Screens
# ----------------------------------------------------------------------------
def injection_error_pct(values):
    step = values["vod_tm10"] - values["vod_tm01"]
    expected = 1000 * values["vref"] * R1_OVER_RREP
    return 100 * (-step / expected - 1)


def screens(values, limits):
    """The screens in test order; the first that fails gives the bin."""
    offset = limits["offset_max"]
    otra_offset = limits["otra_offset_max"]
    return [
        Screen("power-down current", 2, values["idd_powerdown"], "uA",
               None, limits["powerdown_max"]),
        Screen("supply current", 3, values["idd_enabled"], "mA",
               None, limits["supply_max"]),
        Screen("output offset", 4, values["vod_normal"], "mV", -offset, offset),
        Screen("OTRA offset, TM = 01", 5, values["vod_tm01"], "mV", -otra_offset, otra_offset),
        Screen("injection error", 6, injection_error_pct(values), "%",
               limits["injection_min"], limits["injection_max"]),
    ]


def bin_of(results):
    for screen in results:
        if not screen.passed:
            return screen.bin
    return 1


def report(results):
    lines = [f"{'screen':<22} {'value':>14}  {'limit':<18} result"]
    for screen in results:
        value = f"{float(screen.value):.4g} {screen.unit}"
        result = "pass" if screen.passed else f"FAIL, bin {screen.bin}"
        lines.append(f"{screen.name:<22} {value:>14}  {screen.limit_text():<18} {result}")
    number = bin_of(results)
    lines.append(f"bin {number} " + ("good" if number == 1 else "fail"))
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Screen one rodotra part from its DC readings.")
    parser.add_argument("readings", help="readings file, one 'name = value unit' a line")
    parser.add_argument("--limits", default=str(CONFIG),
                        help="configuration whose [[spec]] rows give the limits")
    args = parser.parse_args(argv)

    try:
        limits = load_limits(args.limits)
        values = read_readings(args.readings)
    except TesterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    results = screens(values, limits)
    print(report(results))
    return 0 if bin_of(results) == 1 else 1


if __name__ == "__main__":
    sys.exit(main())
