# ----------------------------------------------------------------------------
# test_model_bench.py   half network, printed levels and figures of the bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_bench as bench  # noqa: E402

TOP = (ROOT / "circuit/rodotra.sp").read_text()
SELECTS = ["seg3", "seg3b", "seg2", "seg2b", "seg1", "seg1b", "seg0", "seg0b"]


# ----------------------------------------------------------------------------
# Half network
# ----------------------------------------------------------------------------
def test_half_network_of_the_top_cell():
    text, controls = bench.half_network(TOP)
    lines = text.splitlines()
    assert lines[0] == ".subckt half_network inp xp n voa vss " + " ".join(SELECTS) + " vdd"
    assert lines[-1] == ".ends half_network"
    assert controls == SELECTS + ["vdd"]
    names = sorted(line.split()[0] for line in lines[1:-1])
    assert names == sorted(["xr2p", "xr1pa", "xr1pb", "xc1p", "xc2p", "cw_xp", "cw_n", "cw_voa"])
    arrays = [line.split() for line in lines if line.endswith("cap_array")]
    assert [tokens[1:3] for tokens in arrays] == [["xp", "n"], ["xp", "voa"]]


def test_half_network_follows_a_redrawn_r1():
    text = TOP.replace("xr1pa   voa   r1pm  vss  res_unit\n", "").replace(
        "xr1pb   r1pm  n     vss  res_unit", "xr1pb   voa   n     vss  res_unit")
    names = [line.split()[0] for line in bench.half_network(text)[0].splitlines()[1:-1]]
    assert "xr1pa" not in names
    assert "xr1pb" in names


def test_half_network_with_a_select_on_a_signal_net_fails():
    text = TOP.replace("xc1p    xp  n    seg3 ", "xc1p    xp  n    voa ")
    with pytest.raises(bench.BenchError, match="xc1p takes signal net voa as a control"):
        bench.half_network(text)


def test_switched_element_without_select_fails():
    with pytest.raises(bench.BenchError, match="fewer than two terminals and a select"):
        bench.element_nodes("xc1p  xp  n  cap_array")


def test_half_network_without_x_fails():
    text = TOP.replace(" xp ", " xq ").replace(" xp\n", " xq\n")
    with pytest.raises(bench.BenchError, match="no passive element of the half reaches net"):
        bench.half_network(text)


def test_half_network_with_shared_inner_net_fails():
    text = TOP.replace("cw_vob  vob   vss  40f", "cw_vob  vob   r1pm  40f")
    with pytest.raises(bench.BenchError, match="inner net"):
        bench.half_network(text)


# ----------------------------------------------------------------------------
# Segment selects
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("code, low", [
    (0, []),
    (1, ["seg0"]),
    (8, ["seg3"]),
    (9, ["seg3", "seg0"]),
    (15, ["seg3", "seg2", "seg1", "seg0"]),
])
def test_segment_levels(code, low):
    levels = bench.segment_levels(SELECTS + ["vdd"], code, 1.8)
    assert set(levels) == set(SELECTS)
    for bit in range(4):
        connected = f"seg{bit}" not in low
        assert levels[f"seg{bit}"] == (1.8 if connected else 0.0)
        assert levels[f"seg{bit}b"] == (0.0 if connected else 1.8)


@pytest.mark.parametrize("controls, code, message", [
    (["seg4"], 0, "seg4 is no segment select"),
    (["bias"], 0, "bias is no segment select"),
    (["seg1c"], 0, "seg1c is no segment select"),
])
def test_unknown_select_fails(controls, code, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.segment_levels(controls, code, 1.8)


def test_select_levels_at_no_code_fail():
    with pytest.raises(bench.model.ModelError, match="whole number"):
        bench.segment_levels(SELECTS, 16, 1.8)


def test_network_deck_runs_each_code():
    deck = bench.network_deck("header.spice", "cells.spice", 1.8)
    assert "xhalf  pin  x  n  o  0  " + " ".join(SELECTS) + " vdd  half_network" in deck
    assert "vseg3   seg3   0  dc 1.8" in deck
    assert "vseg3b  seg3b  0  dc 0" in deck
    for code in (0, 8, 15):
        for node in ("pin", "x", "n", "o"):
            assert deck.count(f"wrdata network_{code}_{node}.dat ") == 1

    def alters(net):
        return [line.split()[-1] for line in deck.splitlines() if line.startswith(f"alter v{net} dc")]

    assert alters("seg3") == ["1.8", "0", "0"]
    assert alters("seg3b") == ["0", "1.8", "1.8"]
    assert alters("seg0") == ["1.8", "1.8", "0"]
    assert deck.index("alter vseg0 dc = 0") < deck.index("wrdata network_15_pin.dat")
    assert deck.index("alter vseg0 dc = 0") > deck.index("wrdata network_8_o.dat")


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------
LEVELS = "".join(f"level {0.7 + 0.025 * k:g} {1.1e-8 + 1e-11 * k:g} {3.8e-14:g}\n" for k in range(17))


def test_level_sweep():
    level, delay, capacitance = bench.level_sweep("noise\n" + LEVELS + "done\n")
    assert level[0] == pytest.approx(0.7)
    assert level[-1] == pytest.approx(1.1)
    assert np.all(np.diff(delay) > 0)
    assert capacitance == pytest.approx(np.full(17, 3.8e-14))


@pytest.mark.parametrize("log, message", [
    (LEVELS.replace("level 0.7 ", "level 0.7x "), "garbled"),
    ("".join(LEVELS.splitlines(True)[:16]), "printed 16 buffer levels"),
    (LEVELS.replace("level 0.7 ", "level 0.7 1 "), "of three values"),
])
def test_bad_level_sweep_fails(log, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.level_sweep(log)


def test_printed_value():
    assert bench.printed("x\noffset_v = -1.5e-06\n", "offset_v") == -1.5e-6
    with pytest.raises(bench.BenchError, match="printed 0 values"):
        bench.printed("offset = 1\n", "offset_v")
    with pytest.raises(bench.BenchError, match="printed 2 values"):
        bench.printed("offset_v = 1\noffset_v = 2\n", "offset_v")


def test_missing_table_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="wrote no filter_ac.dat"):
        bench.table(tmp_path, "filter_ac.dat", ("gain",))


def test_bench_outside_signoff_fails(capsys):
    assert bench.main({}) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
