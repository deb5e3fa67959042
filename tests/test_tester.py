# ----------------------------------------------------------------------------
# test_tester.py   production screen, bins and readings files
# ----------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/tester"
SCRIPT = ROOT / "tester/rodotra_test.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tester = load("rodotra_test", SCRIPT)
bench_readings = load("bench_readings", ROOT / "tester/bench_readings.py")

LIMITS = tester.load_limits()


def screen(name, limits=LIMITS):
    return tester.screens(tester.read_readings(CASES / name), limits)


def bin_of(name):
    return tester.bin_of(screen(name))


def failing(results):
    return [result.name for result in results if not result.passed]


def with_readings(tmp_path, source, readings):
    """SOURCE case with some readings replaced, written to tmp_path."""
    lines = []
    for line in (CASES / source).read_text().splitlines():
        name = line.split("=")[0].strip()
        lines.append(f"{name} = {readings[name]}" if name in readings else line)
    path = tmp_path / source
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
def test_limits_come_from_the_rows():
    assert LIMITS == {
        "powerdown_max":   Decimal("2.0"),
        "supply_max":      Decimal("2.5"),
        "offset_max":      Decimal("16.0"),
        "otra_offset_max": Decimal("120"),
        "injection_min":   Decimal("-15"),
        "injection_max":   Decimal("15"),
    }


LIMITS_TEXT = """
[[spec]]
name = "powerdown_current"
figure = "powerdown.idd_ua"
max = 2.0
unit = "uA"

[[spec]]
name = "supply_current"
figure = "supply.idd_ma"
max = 2.5
unit = "mA"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 4.0
unit = "mV"
samples = 40
statistic = "sigma"

[[spec]]
name = "otra_offset"
figure = "offset.otra_vos_mv"
max = 40
unit = "mV"
samples = 40
statistic = "sigma"

[[spec]]
name = "injection"
figure = "inject.error_pct"
min = -15
max = 15
unit = "%"
"""


def write_limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_changed_row_moves_its_screen(tmp_path):
    path = write_limits(tmp_path, LIMITS_TEXT.replace("max = 2.0", "max = 0.05"))
    limits = tester.load_limits(path)
    assert limits["powerdown_max"] == Decimal("0.05")
    assert tester.bin_of(screen("good.txt", limits)) == 2


def test_offset_screens_scale_with_their_sigma_rows(tmp_path):
    text = LIMITS_TEXT.replace("max = 4.0", "max = 5.0").replace("max = 40\n", "max = 30\n")
    limits = tester.load_limits(write_limits(tmp_path, text))
    assert limits["offset_max"] == 4 * Decimal("5.0")
    assert limits["otra_offset_max"] == 3 * Decimal(30)


@pytest.mark.parametrize("old, new, message", [
    ('name = "supply_current"', 'name = "supply_typical"', "no row supply_current"),
    ('unit = "uA"', 'unit = "nA"', "row powerdown_current is in nA, expected uA"),
    ('statistic = "sigma"\n\n[[spec]]\nname = "otra_offset"', '\n[[spec]]\nname = "otra_offset"',
     "row offset has statistic None, expected sigma"),
    ("min = -15\n", "", "row injection has no numeric min"),
    ("max = 2.5\n", 'max = "2.5"\n', "row supply_current has no numeric max"),
    ("[[spec]]", "[[spec]", "cannot read limits"),
])
def test_bad_limits_fail(tmp_path, old, new, message):
    assert old in LIMITS_TEXT
    path = write_limits(tmp_path, LIMITS_TEXT.replace(old, new, 1))
    with pytest.raises(tester.TesterError, match=message):
        tester.load_limits(path)


# ----------------------------------------------------------------------------
# Good part
# ----------------------------------------------------------------------------
def test_good_part_bins_good():
    results = screen("good.txt")
    assert [result.passed for result in results] == [True] * 5
    assert tester.bin_of(results) == 1


def test_reading_order_and_number_forms_do_not_matter():
    assert tester.read_readings(CASES / "good_reordered.txt") == tester.read_readings(CASES / "good.txt")


def test_injection_error_of_good_part():
    # dVod = -532.4 - 31.0 = -563.4 mV against 563.0 mV
    error = tester.injection_error_pct(tester.read_readings(CASES / "good.txt"))
    assert abs(error - Decimal("0.0710479573712256")) < Decimal("1e-12")


def test_injection_takes_the_offset_reading_off():
    results = screen("large_tm01.txt")
    assert results[4].value == 0
    assert tester.bin_of(results) == 1


# ----------------------------------------------------------------------------
# One screen failing
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case, name, number", [
    ("powerdown_high.txt", "power-down current", 2),
    ("supply_high.txt", "supply current", 3),
    ("offset_high.txt", "output offset", 4),
    ("offset_low.txt", "output offset", 4),
    ("otra_offset_high.txt", "OTRA offset, TM = 01", 5),
    ("otra_offset_low.txt", "OTRA offset, TM = 01", 5),
    ("injection_high.txt", "injection error", 6),
    ("injection_low.txt", "injection error", 6),
    ("injection_half.txt", "injection error", 6),
    ("injection_reversed.txt", "injection error", 6),
])
def test_single_failure_gives_its_bin(case, name, number):
    results = screen(case)
    assert failing(results) == [name]
    assert tester.bin_of(results) == number


@pytest.mark.parametrize("case, error", [
    ("injection_high.txt", "20"),
    ("injection_low.txt", "-20"),
    ("injection_half.txt", "-50"),
    ("injection_reversed.txt", "-200"),
])
def test_injection_error_value(case, error):
    assert screen(case)[4].value == Decimal(error)


# ----------------------------------------------------------------------------
# Several screens failing
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case, number", [
    ("supply_and_offset.txt", 3),
    ("offset_and_supply.txt", 3),
    ("every_screen_failing.txt", 2),
])
def test_first_failing_screen_wins(case, number):
    assert bin_of(case) == number


def test_every_screen_fails_in_order():
    results = screen("every_screen_failing.txt")
    assert [result.bin for result in results] == [2, 3, 4, 5, 6]
    assert failing(results) == [result.name for result in results]


# ----------------------------------------------------------------------------
# Limits at the edge
# ----------------------------------------------------------------------------
def test_every_reading_on_its_limit_passes():
    results = screen("edges.txt")
    assert results[4].value == Decimal(15)
    assert tester.bin_of(results) == 1


# With VREF at 0.5 V the injection error is +15% at a dVod of -575 mV and
# -15% at -425 mV.
@pytest.mark.parametrize("readings, number", [
    ({"idd_powerdown": "2.001 uA"}, 2),
    ({"idd_enabled": "2.501 mA"}, 3),
    ({"vod_normal": "-16.01 mV"}, 4),
    ({"vod_normal": "16.01 mV"}, 4),
    ({"vod_normal": "16.0 mV"}, 1),
    ({"vod_tm01": "120.1 mV", "vod_tm10": "-454.9 mV"}, 5),
    ({"vod_tm01": "-120.0 mV", "vod_tm10": "-695.0 mV"}, 1),
    ({"vod_tm01": "-120.1 mV", "vod_tm10": "-695.1 mV"}, 5),
    ({"vod_tm10": "-455.1 mV"}, 6),
    ({"vod_tm10": "-305.0 mV"}, 1),
    ({"vod_tm10": "-304.9 mV"}, 6),
])
def test_just_past_the_edge(tmp_path, readings, number):
    path = with_readings(tmp_path, "edges.txt", readings)
    assert tester.bin_of(tester.screens(tester.read_readings(path), LIMITS)) == number


# ----------------------------------------------------------------------------
# Broken readings files
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("missing_reading.txt", "missing reading vref"),
    ("garbled_number.txt", r":3: not 'name = value unit'"),
    ("not_a_number.txt", r":2: not 'name = value unit'"),
    ("wrong_unit.txt", ":2: reading idd_enabled in uA, expected mA"),
    ("duplicate.txt", ":6: reading vod_tm01 given twice"),
    ("no_unit.txt", ":6: reading vref has no unit"),
    ("unknown_reading.txt", ":3: unknown reading idd_standby"),
    ("vref_zero.txt", "no injection reference"),
    ("empty.txt", "missing reading idd_powerdown, idd_enabled"),
    ("absent.txt", "cannot read"),
])
def test_broken_file_fails(case, message):
    with pytest.raises(tester.TesterError, match=message):
        tester.read_readings(CASES / case)


def test_unit_case_matters(tmp_path):
    path = with_readings(tmp_path, "good.txt", {"idd_enabled": "1.54 MA"})
    with pytest.raises(tester.TesterError, match="in MA, expected mA"):
        tester.read_readings(path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def run(case):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / case)],
                          capture_output=True, text=True)


def test_command_good_part():
    result = run("good.txt")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "bin 1 good"


def test_command_failing_part():
    result = run("injection_half.txt")
    assert result.returncode == 1
    assert "FAIL, bin 6" in result.stdout
    assert result.stdout.splitlines()[-1] == "bin 6 fail"


@pytest.mark.parametrize("case", ["duplicate.txt", "wrong_unit.txt", "missing_reading.txt"])
def test_command_broken_file_gives_no_bin(case):
    result = run(case)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")


# ----------------------------------------------------------------------------
# Readings from the bench log
# ----------------------------------------------------------------------------
def test_bench_log_gives_a_readings_file(tmp_path):
    text = bench_readings.readings((CASES / "bench_run.log").read_text(), "run.log")
    path = tmp_path / "readings.txt"
    path.write_text(text)
    values = tester.read_readings(path)
    assert values["idd_enabled"] == Decimal("1.5384320000")
    assert values["vod_tm10"] == Decimal("-560.98080")
    assert values["vref"] == Decimal("0.563")
    assert tester.bin_of(tester.screens(values, LIMITS)) == 1


def test_bench_log_without_a_figure_fails():
    text = (CASES / "bench_run.log").read_text().replace("vod_tm01_mv =", "vod_tm01 =")
    with pytest.raises(ValueError, match="no figure vod_tm01_mv"):
        bench_readings.readings(text, "run.log")
