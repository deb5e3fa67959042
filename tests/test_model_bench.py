# ----------------------------------------------------------------------------
# test_model_bench.py   network, printed levels and figures of the bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_bench as bench  # noqa: E402

TOP = (ROOT / "circuit/rodotra.sp").read_text()
NETWORK = (ROOT / "circuit/rc_network.sp").read_text()
SELECTS = ["seg3", "seg3b", "seg2", "seg2b", "seg1", "seg1b", "seg0", "seg0b", "sel", "selb"]


# ----------------------------------------------------------------------------
# Network of the top cell
# ----------------------------------------------------------------------------
def test_network_instance_of_the_block():
    line, controls = bench.network_instance(NETWORK)
    assert line.split() == ["xnet", "pin", "hin", "x", "hx", "n", "hn", "o", "ho",
                            *SELECTS, "vdd", "0", "rc_network"]
    assert controls == SELECTS


def test_network_instance_follows_the_port_order():
    text = NETWORK.replace(".subckt rc_network inp inn xp xn n p voa vob",
                           ".subckt rc_network voa vob inp inn xp xn n p")
    line, _ = bench.network_instance(text)
    assert line.split()[1:9] == ["o", "ho", "pin", "hin", "x", "hx", "n", "hn"]


def test_network_without_x_fails():
    text = NETWORK.replace(" xp xn ", " xq xn ")
    with pytest.raises(bench.BenchError, match="has no port xp"):
        bench.network_instance(text)


def test_wire_loads_of_the_half():
    loads = bench.wire_loads(TOP)
    nets = {tuple(load.split()[1:3]) for load in loads}
    assert nets and nets <= {("pin", "0"), ("x", "0"), ("n", "0"), ("o", "0")}


def test_wire_load_between_halves_is_left_out():
    text = TOP.replace("cw_vob  vob   vss", "cw_vob  vob   voa")
    assert not any(load.startswith("cw_vob") for load in bench.wire_loads(text))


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
    assert (levels["sel"], levels["selb"]) == (0.0, 1.8)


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
    assert "xnet   pin hin x hx n hn o ho " + " ".join(SELECTS) + " vdd 0  rc_network" in deck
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
# Code search
# ----------------------------------------------------------------------------
# transistor cutoffs of the tt run, in MHz
TT_CUTOFFS = [1.446, 1.492, 1.540, 1.592, 1.648, 1.708, 1.772, 1.841,
              1.915, 1.996, 2.084, 2.180, 2.285, 2.401, 2.529, 2.671]


def counted(cutoffs_mhz):
    runs = []

    def cutoff_at(code):
        runs.append(code)
        return 1e6 * cutoffs_mhz[code]
    return cutoff_at, runs


@pytest.mark.parametrize("start, expected_runs", [
    (9, [9, 10]),
    (3, [3, 4, 5, 6, 7, 8, 9, 10]),
    (14, [14, 13, 12, 11, 10, 9, 8]),
    (0, list(range(11))),
])
def test_walk_finds_the_nearest_code(start, expected_runs):
    cutoff_at, runs = counted(TT_CUTOFFS)
    best, cutoffs = bench.walk_best_code(start, cutoff_at)
    assert best == 9
    assert runs == expected_runs
    assert sorted(cutoffs) == sorted(expected_runs)


@pytest.mark.parametrize("low, high, best", [(1.98, 2.03, 5), (1.97, 2.02, 6), (1.90, 2.10, 5)])
@pytest.mark.parametrize("start", [0, 5, 6, 15])
def test_walk_picks_the_smaller_error_from_either_side(low, high, best, start):
    cutoffs = [low - 0.06 * (5 - code) for code in range(6)] + [high + 0.06 * (code - 6) for code in range(6, 16)]
    assert bench.walk_best_code(start, counted(cutoffs)[0])[0] == best


@pytest.mark.parametrize("cutoffs, start, best", [
    ([1.0 + 0.05 * code for code in range(16)], 12, 15),
    ([2.5 + 0.05 * code for code in range(16)], 3, 0),
])
def test_walk_stops_at_the_end_codes(cutoffs, start, best):
    assert bench.walk_best_code(start, counted(cutoffs)[0])[0] == best


def test_walk_agrees_with_a_full_sweep():
    generator = np.random.default_rng(7)
    for _ in range(200):
        cutoffs = list(1.2 + np.cumsum(generator.uniform(0.01, 0.12, 16)))
        start = int(generator.integers(16))
        full, _ = bench.model.best_code({code: 1e6 * value for code, value in enumerate(cutoffs)})
        assert bench.walk_best_code(start, counted(cutoffs)[0])[0] == full


def test_walk_over_a_falling_cutoff_fails():
    cutoffs = list(TT_CUTOFFS)
    cutoffs[10] = 1.99
    with pytest.raises(bench.BenchError, match="does not rise from code 9 to 10"):
        bench.walk_best_code(8, counted(cutoffs)[0])


@pytest.mark.parametrize("start", [-1, 16])
def test_walk_from_no_code_fails(start):
    with pytest.raises(bench.BenchError, match="start code"):
        bench.walk_best_code(start, counted(TT_CUTOFFS)[0])


def test_code_table():
    model_cutoffs = {code: 1e6 * value for code, value in enumerate(TT_CUTOFFS)}
    lines = bench.code_table(model_cutoffs, {8: 1.896e6, 9: 2.016e6}).splitlines()
    assert lines[0].split() == ["code", "units", "model_MHz", "transistor_MHz", "error_pct"]
    assert len(lines) == 17
    assert lines[1].split() == ["0", "29", "1.4460"]
    assert lines[9].split() == ["8", "21", "1.9150", "1.8960", "1.00"]
    assert lines[10].split() == ["9", "20", "1.9960", "2.0160", "-0.99"]
    assert all("=" not in line for line in lines)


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


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
class FittedParameters:
    def to_json(self):
        return "{}"


@pytest.fixture
def quiet_bench(monkeypatch, tmp_path):
    """The bench with its simulations and fits replaced by fixed results."""
    model_cutoffs = {code: 1e6 * value for code, value in enumerate(TT_CUTOFFS)}
    monkeypatch.setattr(bench, "simulate", lambda *arguments: "offset_v = 0\n")
    monkeypatch.setattr(bench, "fit_parameters", lambda *arguments: (
        FittedParameters(), {"rm_fit_error_pct": 0.8, "buffer_fit_error_pct": 0.02,
                             "rm_static_ratio": 1.0, "network_fit_error_pct": 0.15}))
    monkeypatch.setattr(bench, "model_figures", lambda parameters: {
        "cutoff_mhz": 1.915, "gain_db": 0.0, "noise_uvrms": 188.0, "offset_mv": 0.0, "hd3_dbc": -104.0})
    monkeypatch.setattr(bench, "transistor_figures", lambda folder, log: {
        "tr_cutoff_mhz": 1.896, "tr_gain_db": 0.0, "tr_noise_uvrms": 188.0, "tr_offset_mv": 0.0})
    monkeypatch.setattr(bench.model, "model_cutoffs", lambda parameters: model_cutoffs)
    environ = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}
    return environ


def figures_of(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_bench_prints_both_best_codes(quiet_bench, monkeypatch, capsys):
    runs = []
    transistors = {9: 1.94e6, 10: 2.03e6, 11: 2.13e6}

    def transistor_cutoff(folder, header, netlist, code):
        runs.append(code)
        return transistors[code]
    monkeypatch.setattr(bench, "transistor_cutoff", transistor_cutoff)

    assert bench.main(quiet_bench) == 0
    output = capsys.readouterr().out
    figures = figures_of(output)
    assert runs == [9, 10, 11]
    assert figures["model_best_code"] == 9
    assert figures["tr_best_code"] == 10
    assert figures["best_code_difference"] == 1
    assert figures["cutoff_error_pct"] == pytest.approx(100 * (1.915 / 1.896 - 1), rel=1e-5)
    assert "   8     21     1.9150          1.8960       1.00" in output
    assert output.splitlines()[0].startswith("code  units")


def test_bench_reuses_the_default_code_run(quiet_bench, monkeypatch, capsys):
    runs = []
    transistors = {9: 2.12e6, 7: 1.80e6}

    def transistor_cutoff(folder, header, netlist, code):
        runs.append(code)
        return transistors[code]
    monkeypatch.setattr(bench, "transistor_cutoff", transistor_cutoff)

    assert bench.main(quiet_bench) == 0
    figures = figures_of(capsys.readouterr().out)
    assert runs == [9, 7]
    assert figures["tr_best_code"] == 8
    assert figures["best_code_difference"] == 1


def test_failed_search_run_fails_the_bench(quiet_bench, monkeypatch, capsys):
    def transistor_cutoff(folder, header, netlist, code):
        raise bench.BenchError(f"ngspice exited with 1 on filter_{code}.sp")
    monkeypatch.setattr(bench, "transistor_cutoff", transistor_cutoff)

    assert bench.main(quiet_bench) == 1
    captured = capsys.readouterr()
    assert "filter_9.sp" in captured.err
    assert "tr_best_code" not in captured.out


def test_failed_block_run_fails_the_bench(quiet_bench, monkeypatch, capsys):
    def simulate(*arguments):
        raise bench.BenchError("ngspice exited with 1 on network.sp")
    monkeypatch.setattr(bench, "simulate", simulate)

    assert bench.main(quiet_bench) == 1
    assert "network.sp" in capsys.readouterr().err


def test_bench_without_supply_fails(quiet_bench, capsys):
    del quiet_bench["SIGNOFF_VDD"]
    assert bench.main(quiet_bench) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err
