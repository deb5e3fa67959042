# ----------------------------------------------------------------------------
# test_loop.py   probed OTRA wrapper and figures of the loop bench
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/loop"

spec = importlib.util.spec_from_file_location("loop", ROOT / "bench/loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

CORE_PORTS = "top bes n p voa vob g1 g2 h1 h2".split()


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Wrapper
# ----------------------------------------------------------------------------
def test_wrapper_breaks_both_core_outputs():
    wrapper, ports, outputs = loop.probed_otra(case("otra.sp"), CORE_PORTS)
    lines = wrapper.splitlines()
    assert ports == "vdd vss en enb n p voa vob".split()
    assert outputs == ["voa", "vob"]
    assert lines[0] == ".subckt otra vdd vss en enb n p voa vob"
    assert "xcore top bes n p voa_c vob_c g1 g2 h1 h2 otra_core" in lines
    assert "xgate  vdd  vss  en   enb  top  bes       otra_gate" in lines
    assert "xcomp  g1   g2   h1   h2   vss            otra_comp" in lines
    assert lines[-5:] == [
        "vza    voa  voa_c  dc 0 ac 0",
        "vzb    vob  vob_c  dc 0 ac 0",
        "iza    0    voa    dc 0 ac 0",
        "izb    0    vob    dc 0 ac 0",
        ".ends otra",
    ]


def test_outputs_follow_core_port_order():
    text = case("otra.sp").replace("voa  vob  g1", "oa   ob   g1").replace(
        "n p voa vob", "n p oa ob")
    swapped = "top bes n p vob voa g1 g2 h1 h2".split()
    wrapper, _, outputs = loop.probed_otra(text, swapped)
    assert outputs == ["ob", "oa"]
    assert "xcore top bes n p oa_c ob_c g1 g2 h1 h2 otra_core" in wrapper
    assert "vza    ob  ob_c  dc 0 ac 0" in wrapper
    assert "vzb    oa  oa_c  dc 0 ac 0" in wrapper


def test_deck_probes_the_project_otra():
    text = (ROOT / "circuit/otra.sp").read_text()
    top = (ROOT / "circuit/rodotra.sp").read_text()
    deck = loop.deck("header.spice", CASES / "core_ports.sp", text, top)
    assert "let tv = -v(xdut.xotra.voa_c)/v(xdut.voa)" in deck
    assert "let ti = i(v.xdut.xotra.vza)/(1 - i(v.xdut.xotra.vza))" in deck
    assert deck.count("alter @v.xdut.xotra.vzb[acphase]=180") == 1


# ----------------------------------------------------------------------------
# Netlists the bench must refuse
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("otra_two_cores.sp", "2 instances of otra_core"),
    ("otra_short_core.sp", "has 8 nodes, otra_core has 10 ports"),
    ("otra_garbled.sp", "has no .ends"),
])
def test_bad_otra_fails(name, message):
    with pytest.raises(loop.LoopBenchError, match=message):
        loop.probed_otra(case(name), CORE_PORTS)


def test_core_without_outputs_fails():
    with pytest.raises(loop.LoopBenchError, match="no port voa"):
        loop.probed_otra(case("otra.sp"), "top bes n p oa ob g1 g2 h1 h2".split())


def test_missing_otra_exits_non_zero(tmp_path, capsys):
    environ = {
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(CASES / "core_ports.sp"),
        "SIGNOFF_DIR": str(tmp_path),
    }
    assert loop.main(root=tmp_path, environ=environ) == 1
    assert "circuit/otra.sp" in capsys.readouterr().err
    assert not (tmp_path / "loop.sp").exists()


def test_missing_environment_exits_non_zero(capsys):
    assert loop.main(environ={}) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_unknown_argument_exits_non_zero(tmp_path, capsys):
    environ = {
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(CASES / "core_ports.sp"),
        "SIGNOFF_DIR": str(tmp_path),
    }
    assert loop.main(environ=environ, arguments=["--respons"]) == 1
    assert "--respons" in capsys.readouterr().err
    assert not (tmp_path / "loop.sp").exists()


# ----------------------------------------------------------------------------
# Response and step after the loop
# ----------------------------------------------------------------------------
def response_deck():
    text = (ROOT / "circuit/otra.sp").read_text()
    top = (ROOT / "circuit/rodotra.sp").read_text()
    return loop.deck("header.spice", CASES / "core_ports.sp", text, top, response=True)


def test_response_follows_the_loop_with_its_drive():
    deck = response_deck()
    loop_end = deck.index("print pm_deg pm_dm_deg fc_mhz cm_peak_db")
    response = deck.index("ac dec 50 100 1e8")
    step = deck.index("tran 2n 2.5u 0 2n")
    assert loop_end < response < step < deck.index(".endc")
    assert "vsp    sp    0  dc {vdd/2} ac 0 pwl(" in deck
    assert "vsn    sn    0  dc {vdd/2} ac 0 pwl(" in deck
    assert "{vdd/2+0.05}" in deck and "{vdd/2-0.05}" in deck
    for line in ("alter @i.xdut.xotra.iza[acmag]=0", "alter @i.xdut.xotra.izb[acmag]=0",
                 "alter @vsp[acmag]=0.5", "alter @vsn[acmag]=0.5", "alter @vsn[acphase]=180"):
        assert deck.index(line) < response


def test_response_prints_each_figure_in_its_own_plot():
    deck = response_deck()
    assert deck.index("print f3db_mhz peaking_db") < deck.index("tran 2n 2.5u 0 2n")
    assert deck.index("print overshoot_pct step_mv") > deck.index("tran 2n 2.5u 0 2n")


def test_loop_deck_has_no_response():
    text = (ROOT / "circuit/otra.sp").read_text()
    top = (ROOT / "circuit/rodotra.sp").read_text()
    deck = loop.deck("header.spice", CASES / "core_ports.sp", text, top)
    assert "tran" not in deck and "pwl" not in deck
    assert "vsp    sp    0  {vdd/2}" in deck


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_figures_of_a_met_run():
    values = loop.figures(case("loop_met.log"))
    assert values == {
        "pm_deg": pytest.approx(52.9513),
        "pm_dm_deg": pytest.approx(52.9513),
        "fc_mhz": pytest.approx(45.55386),
        "cm_peak_db": pytest.approx(-24.24707),
    }


def test_crossing_common_mode_loop_needs_its_margin():
    values = loop.figures(case("loop_cm_crossing.log"))
    assert values["pm_cm_deg"] == pytest.approx(30)
    assert values["pm_deg"] == pytest.approx(30)
    text = "\n".join(line for line in case("loop_cm_crossing.log").splitlines()
                     if not line.startswith("pm_cm_deg"))
    with pytest.raises(loop.LoopBenchError, match="pm_cm_deg"):
        loop.figures(text)


def test_missing_figure_fails():
    text = "\n".join(line for line in case("loop_met.log").splitlines()
                     if not line.startswith("pm_deg"))
    with pytest.raises(loop.LoopBenchError, match="no pm_deg"):
        loop.figures(text)


def test_ngspice_error_fails():
    text = case("loop_met.log") + "Error: no such vector fc_hz\n"
    with pytest.raises(loop.LoopBenchError, match="no such vector"):
        loop.figures(text)


def test_figures_of_a_response_run():
    values = loop.figures(case("response_met.log"), response=True)
    assert values == {
        "pm_deg": pytest.approx(44.645),
        "pm_dm_deg": pytest.approx(44.645),
        "fc_mhz": pytest.approx(29.19856),
        "cm_peak_db": pytest.approx(-6.493316),
        "f3db_mhz": pytest.approx(1.537733),
        "peaking_db": pytest.approx(0),
        "overshoot_pct": pytest.approx(3.6775193761),
        "step_mv": pytest.approx(99.985877),
    }


@pytest.mark.parametrize("name", ["f3db_mhz", "peaking_db", "overshoot_pct", "step_mv"])
def test_response_run_without_a_figure_fails(name):
    text = "\n".join(line for line in case("response_met.log").splitlines()
                     if not line.startswith(name + " ="))
    with pytest.raises(loop.LoopBenchError, match=f"no {name}"):
        loop.figures(text, response=True)


def test_loop_run_lacks_response_figures():
    with pytest.raises(loop.LoopBenchError, match="no f3db_mhz, peaking_db, overshoot_pct, step_mv"):
        loop.figures(case("loop_met.log"), response=True)


def test_nan_figure_fails():
    text = case("loop_met.log").replace("pm_deg = 5.2951300000e+01", "pm_deg = nan")
    with pytest.raises(loop.LoopBenchError, match="no pm_deg"):
        loop.figures(text)
