#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py   block runs, model fit, filter against transistors
# ----------------------------------------------------------------------------
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import rodotra_model as model  # noqa: E402

_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench/loop.py")
loop_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop_bench)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)

# nets of the half fed by INP, in the order of the model's nodes, the deck's
# nodes for them, and the other half's nets, held at mid supply
HALF_NETS = ("inp", "xp", "n", "voa")
HALF_NODES = ("pin", "x", "n", "o")
HELD_NETS = ("inn", "xn", "p", "vob")
NETWORK_CELL = "rc_network"
SEGMENT_NET = re.compile(r"^seg(\d+)(b?)$")
# The arrays' band-pass units follow sel, which is low in low-pass mode, so
# the network runs with those units open.
LOW_PASS_SELECTS = {"sel": False, "selb": True}
NETWORK_CODES = (model.CODES[0], model.DEFAULT_CODE, model.CODES[-1])
FEEDBACK_OHM = 100e6
SHUNT_OHM = 4e3
# the orders tried for Rm(s) above its dominant pole, as (zeros, poles)
RM_ORDERS = ((3, 4), (4, 4))
NOISE_BAND = (1e3, 2e6)
HD3_AMPLITUDE_VPP = 0.4
HD3_FREQUENCY_HZ = 200e3

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
CONTROL_START = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""

OTRA_DECK = """\
* rodotra model, OTRA block
.include {header}
.include {netlist}
.include {root}/circuit/otra.sp
.options sparse
vdd    vdd   0  {{vdd}}
venb   enb   0  0

* ------------------------------------------------------------------------
* Small-signal fixture
* ------------------------------------------------------------------------
* The inductors close the loop at DC only, so from 100 Hz up the OTRA runs
* open loop with antiphase input currents.
xac    vdd  0  enb  n  p  voa  vob  otra
lfa    voa  n    1e9
lfb    vob  p    1e9
iinn   0    n    dc 0 ac 1
iinp   0    p    dc 0 ac 1 180
iout   0    voa  dc 0 ac 0
ioutb  0    vob  dc 0 ac 0

* ------------------------------------------------------------------------
* DC fixture
* ------------------------------------------------------------------------
* 100 MOhm of feedback holds the outputs in range while the input current
* stays a tenth or more of the driven one, so it is read to good precision.
xdc    vdd  0  enb  dn  dp  doa  dob  otra
rfa    doa  dn   {feedback}
rfb    dob  dp   {feedback}
idm    dp   dn   dc 0

* ------------------------------------------------------------------------
* Shunted noise fixture
* ------------------------------------------------------------------------
* A noiseless conductance between the inputs, {shunt} Ohm for each half,
* divides the input cells' noise but not the gain stages'.
xsh    vdd  0  enb  sn  sp  soa  sob  otra
lsa    soa  sn   1e9
lsb    sob  sp   1e9
isnn   0    sn   dc 0 ac 1
isnp   0    sp   dc 0 ac 1 180
gsh    sn   sp   sn  sp  {{0.5/{shunt}}}

{control}
noise v(voa,vob) iinn dec 20 1k 2meg
setplot previous
wrdata otra_noise.dat inoise_spectrum

noise v(soa,sob) isnn dec 20 1k 2meg
setplot previous
wrdata otra_noise_shunted.dat inoise_spectrum

ac dec 20 100 1e9
let rm = -v(voa)
let zin = v(n)
wrdata otra_input.dat rm zin

alter iinn acmag=0
alter iinp acmag=0
alter iout acmag=1
alter ioutb acmag=1
alter ioutb acphase=180
ac dec 20 100 1e9
let zout = v(voa)
wrdata otra_output.dat zout

dc idm -6n 6n 0.1n
let vo_dm = (v(doa) - v(dob))/2
let vn_dm = (v(dn) - v(dp))/2
wrdata otra_sweep.dat vo_dm vn_dm
.endc
.end
"""

BUFFER_DECK = """\
* rodotra model, output buffers with their select gates
.include {header}
.include {netlist}
.options sparse
vdd    vdd   0  {{vdd}}
vena   ena   0  {{vdd}}
venb   enb   0  0
vshunt shunt 0  0
vshntb shuntb 0 {{vdd}}
vsel   sel   0  0
vselb  selb  0  {{vdd}}
vinj   inj   0  0
vinjb  injb  0  {{vdd}}
vmid   mid   0  {{vdd/2}}

* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
* x is driven in antiphase about mid supply; the reference feeds both
* buffers as in the filter, so its noise cancels in the difference.
vxp     xp    0  dc {{vdd/2}} ac 1
exn     xn    0  vdd  xp  1
xbias   vdd 0 ena enb ib_bufp ib_bufn vdd                 bias_ref
xswitch vdd 0 mid mid xp xn mid mid binp binn mid mid shunt shuntb sel selb inj injb  test_switch
xbufp   vdd 0 binp outp outp ib_bufp ena enb              out_buffer
xbufn   vdd 0 binn outn outn ib_bufn ena enb              out_buffer
clp     outp  0  2p
cln     outn  0  2p

{control}
noise v(outp,outn) vxp dec 20 1k 2meg
setplot previous
wrdata buffer_noise.dat onoise_spectrum

* x swings 0.1 V each way at 400 mVpp; the sweeps cover twice that
op
let vlow = v(vdd)/2 - 0.2
let vhigh = v(vdd)/2 + 0.2
set level = "$&vlow"
dc vxp $&vlow $&vhigh 0.005
let vin_dm = (v(xp) - v(xn))/2
let vout_dm = (v(outp) - v(outn))/2
wrdata buffer_sweep.dat vin_dm vout_dm

ac dec 20 100 1e9
let gain = (v(outp) - v(outn))/(v(xp) - v(xn))
let yx = -i(vxp)/v(xp)
wrdata buffer_ac.dat gain yx

* Delay and input capacitance at the HD3 frequency over the swing of x.
* Each level is printed, since every analysis starts a new plot.
repeat 17
  alter vxp dc = $level
  ac lin 1 {hd3_frequency} {hd3_frequency}
  let delay = -cph((v(outp) - v(outn))/(v(xp) - v(xn)))/(2*pi*frequency)
  let cx = imag(-i(vxp)/v(xp))/(2*pi*frequency)
  echo "level $level $&delay $&cx"
  let next = $level + 0.025
  set level = "$&next"
end
.endc
.end
"""

NETWORK_DECK = """\
* rodotra model, passive network of one half and the resistor unit
.include {header}
.include {netlist}
.options sparse
vdd    vdd   0  {{vdd}}

* ------------------------------------------------------------------------
* Network
* ------------------------------------------------------------------------
* The half fed by inp is driven node by node; the other half's nodes are
* held. The segment selects are static sources, set to each code in turn.
{network}
{loads}
{selects}
vpin   pin  0  dc {{vdd/2}} ac 0
vx     x    0  dc {{vdd/2}} ac 0
vn     n    0  dc {{vdd/2}} ac 0
vo     o    0  dc {{vdd/2}} ac 0
vhin   hin  0  dc {{vdd/2}}
vhx    hx   0  dc {{vdd/2}}
vhn    hn   0  dc {{vdd/2}}
vho    ho   0  dc {{vdd/2}}

* ------------------------------------------------------------------------
* Resistor unit
* ------------------------------------------------------------------------
xnoise rn   0    0  res_unit
inoise 0    rn   dc 0 ac 1
vra    ra   0    dc {{vdd/2}}
erb    rb   0    vdd  ra  1
xsweep ra   rb   0  res_unit

{control}
noise v(rn) inoise dec 20 1k 2meg
setplot previous
wrdata unit_noise.dat onoise_spectrum

op
let vlow = v(vdd)/2 - 0.3
let vhigh = v(vdd)/2 + 0.3
dc vra $&vlow $&vhigh 0.01
let v_unit = v(ra) - v(rb)
let i_unit = -i(vra)
wrdata unit_sweep.dat v_unit i_unit
{admittance}
.endc
.end
"""

ADMITTANCE_RUN = """
alter {source} acmag=1
ac lin 2 1e3 2e6
wrdata network_{code}_{node}.dat i(vpin) i(vx) i(vn) i(vo)
alter {source} acmag=0
"""

# The whole filter with the pins of the filter benches (loop.py). Its input
# sources come in as SOURCES, on nodes sp and sn.
FILTER_INCLUDES = """\
.include {header}
.include {netlist}
.include {root}/circuit/otra.sp
.include {root}/circuit/mode_logic.sp
.include {root}/circuit/rodotra.sp
"""


def filter_fixture(header, netlist, root, sources, fc_code=model.DEFAULT_CODE):
    """The whole filter in low-pass mode at FC_CODE, with SOURCES on its inputs."""
    return (FILTER_INCLUDES.format(header=header, netlist=netlist, root=root)
            + loop_bench.pins(root, sources, fc_code))


FILTER_SOURCES = """\
vsp    sp    0  dc {vdd/2} ac 0.5
vsn    sn    0  dc {vdd/2} ac 0.5 180"""

FILTER_DECK = """\
* rodotra model, the filter on transistors
{fixture}
.options sparse

{control}
noise v(outp,outn) vsp dec 20 1k 2meg
setplot previous
wrdata filter_noise.dat onoise_spectrum

op
let offset_v = v(xdut.voa) - v(xdut.vob)
print offset_v

ac dec 50 100 1e8
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
wrdata filter_ac.dat gain
.endc
.end
"""

# The same fixture and ac sweep at one FC code, for the code search
CODE_DECK = """\
* rodotra model, the filter on transistors at FC code {code}
{fixture}
.options sparse

{control}
ac dec 50 100 1e8
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
wrdata filter_ac_{code}.dat gain
.endc
.end
"""


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Network of the top cell
# ----------------------------------------------------------------------------
def network_instance(network_text, source="circuit/rc_network.sp"):
    """The network's instance line and its select nets.

    The half on HALF_NETS lands on the deck's HALF_NODES, the other half on
    held nodes, vss on ground; every other port is a select.
    """
    ports, _ = loop_bench.subcircuit(network_text, NETWORK_CELL, source)
    ports = [port.lower() for port in ports]
    nodes = dict(zip(HALF_NETS, HALF_NODES))
    nodes.update(zip(HELD_NETS, ("hin", "hx", "hn", "ho")))
    nodes.update(vss="0", vdd="vdd")
    missing = [net for net in nodes if net not in ports]
    if missing:
        raise BenchError(f"{source}: {NETWORK_CELL} has no port " + ", ".join(missing))
    controls = [port for port in ports if port not in nodes]
    line = "xnet   " + " ".join(nodes.get(port, port) for port in ports) + "  " + NETWORK_CELL
    return line, controls


def wire_loads(rodotra_text, source="circuit/rodotra.sp"):
    """The top cell's plain R and C elements on the half's nets and vss.

    These are the estimated loads between blocks, which the model's network
    takes in with the drawn block.
    """
    _, body = loop_bench.subcircuit(rodotra_text, "rodotra", source)
    nodes = dict(zip(HALF_NETS, HALF_NODES), vss="0")
    loads = []
    for line in body:
        tokens = line.split()
        if tokens[0][0].lower() not in "rc" or len(tokens) < 4:
            continue
        ends = [token.lower() for token in tokens[1:3]]
        if set(ends) <= set(nodes) and set(ends) & set(HALF_NETS):
            loads.append(" ".join([tokens[0], nodes[ends[0]], nodes[ends[1]], *tokens[3:]]))
    return loads


def segment_levels(controls, code, vdd):
    """Voltage of each segment select of CONTROLS at CODE, low-pass mode.

    Segment K is connected (segK high, segKb low) when FC bit K is 0. The
    supply is fed from the deck's own vdd, so it is left out.
    """
    model.connected_units(code)
    levels = {}
    for net in controls:
        if net == "vdd":
            continue
        if net in LOW_PASS_SELECTS:
            levels[net] = vdd if LOW_PASS_SELECTS[net] else 0.0
            continue
        match = SEGMENT_NET.match(net)
        if not match or int(match.group(1)) >= len(model.SEGMENT_UNITS):
            raise BenchError(f"half network: control net {net} is no segment select")
        connected = not (code >> int(match.group(1))) & 1
        inverted = match.group(2) == "b"
        levels[net] = vdd if connected != inverted else 0.0
    return levels


def network_deck(header, netlist, vdd, root=ROOT, codes=NETWORK_CODES):
    """The network deck, with the admittance runs at each of CODES."""
    network, controls = network_instance((root / "circuit/rc_network.sp").read_text())
    loads = wire_loads((root / "circuit/rodotra.sp").read_text())
    selects = "\n".join(f"v{net:<6} {net:<6} 0  dc {level:g}"
                        for net, level in segment_levels(controls, codes[0], vdd).items())
    runs = []
    for code in codes:
        runs.append("".join(f"\nalter v{net} dc = {level:g}"
                            for net, level in segment_levels(controls, code, vdd).items()))
        runs.extend(ADMITTANCE_RUN.format(source="v" + node, node=node, code=code)
                    for node in ("pin", "x", "n", "o"))
    return NETWORK_DECK.format(header=header, netlist=netlist, root=root, control=CONTROL_START,
                               network=network, loads="\n".join(loads), selects=selects,
                               admittance="".join(runs))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_deck(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}.sp, see {folder}/{name}.log")
    for line in log.splitlines():
        if ERROR_LINE.match(line):
            raise BenchError(f"ngspice on {name}.sp: {line.strip()}")
    return log


def printed(log, name):
    values = [float(match.group(2)) for match in map(FIGURE_LINE.match, log.splitlines())
              if match and match.group(1).lower() == name]
    if len(values) != 1 or not math.isfinite(values[0]):
        raise BenchError(f"ngspice printed {len(values)} values of {name}")
    return values[0]


def level_sweep(log, count=17):
    """Input level, delay and x capacitance of each printed buffer level."""
    rows = []
    for line in log.splitlines():
        tokens = line.split()
        if tokens and tokens[0] == "level":
            try:
                rows.append([float(token) for token in tokens[1:]])
            except ValueError:
                raise BenchError(f"buffer level line is garbled: {line.strip()}") from None
    if len(rows) != count or any(len(row) != 3 for row in rows):
        raise BenchError(f"ngspice printed {len(rows)} buffer levels of three values, expected {count}")
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise BenchError("a buffer level is not finite")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def table(folder, name, columns):
    path = folder / name
    if not path.exists():
        raise BenchError(f"ngspice wrote no {name}")
    try:
        return model.read_table(path, columns)
    except model.ModelError as error:
        raise BenchError(f"{name}: {error}") from None


def simulate(folder, header, netlist, vdd, root=ROOT):
    common = {"header": header, "netlist": netlist, "root": root, "control": CONTROL_START}
    run_deck(folder, "otra", OTRA_DECK.format(feedback=f"{FEEDBACK_OHM:g}", shunt=f"{SHUNT_OHM:g}", **common))
    run_deck(folder, "buffer", BUFFER_DECK.format(hd3_frequency=f"{HD3_FREQUENCY_HZ:g}", **common))
    run_deck(folder, "network", network_deck(header, netlist, vdd, root))
    fixture = filter_fixture(header, netlist, root, FILTER_SOURCES)
    filter_log = run_deck(folder, "filter", FILTER_DECK.format(fixture=fixture, control=common["control"]))
    return filter_log


def transistor_cutoff(folder, header, netlist, code, root=ROOT):
    """Cutoff of the filter on transistors at one FC code."""
    fixture = filter_fixture(header, netlist, root, FILTER_SOURCES, code)
    run_deck(folder, f"filter_{code}", CODE_DECK.format(fixture=fixture, control=CONTROL_START, code=code))
    ac = table(folder, f"filter_ac_{code}.dat", ("gain",))
    return model.cutoff(ac["scale"], ac["gain"])


# ----------------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------------
def walk_best_code(start, cutoff_at, target_hz=model.TARGET_HZ):
    """Code whose cutoff lies nearest TARGET_HZ, walking from START.

    CUTOFF_AT(code) gives the cutoff at one code. The cutoff rises with the
    code, so the walk steps the way that lowers the error and stops where
    the error rises. A step that does not move the cutoff the expected way
    is refused, since the walk would then miss codes. Returns the best code
    and the cutoffs that were run.
    """
    if start not in model.CODES:
        raise BenchError(f"code search: start code {start} is outside 0 to {model.CODES[-1]}")

    def error(code):
        return abs(cutoffs[code] / target_hz - 1)

    cutoffs = {start: cutoff_at(start)}
    step = 1 if cutoffs[start] < target_hz else -1
    code = start
    while code + step in model.CODES:
        cutoffs[code + step] = cutoff_at(code + step)
        if (cutoffs[code + step] - cutoffs[code]) * step <= 0:
            raise BenchError(f"code search: the cutoff does not rise from code "
                             f"{min(code, code + step)} to {max(code, code + step)}")
        if error(code + step) >= error(code):
            break
        code += step
    best, _ = model.best_code(cutoffs, target_hz)
    return best, cutoffs


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def network_at_code(folder, code):
    """Elements of the half network from its admittance runs at CODE."""
    columns = ("i(vpin)", "i(vx)", "i(vn)", "i(vo)")
    runs = [table(folder, f"network_{code}_{node}.dat", columns) for node in ("pin", "x", "n", "o")]
    frequency = runs[0]["scale"]
    admittance = np.zeros((frequency.size, 4, 4), complex)
    for column, run in enumerate(runs):
        if run["scale"].shape != frequency.shape:
            raise BenchError(f"the network runs at code {code} differ in their frequency grids")
        for row, name in enumerate(columns):
            admittance[:, row, column] = -run[name]
    try:
        return model.network_elements(frequency, admittance)
    except model.ModelError as error:
        raise BenchError(f"code {code}: {error}") from None


def fit_parameters(folder, corner="", temperature_c=27.0):
    p = model.Parameters(corner=corner, temperature_c=temperature_c)
    quality = {}

    # passive network at each measured code
    elements = {code: network_at_code(folder, code) for code in NETWORK_CODES}
    p.r1_ohm = elements[model.DEFAULT_CODE]["r1_ohm"]
    p.r2_ohm = elements[model.DEFAULT_CODE]["r2_ohm"]
    fitted, network_error = model.fit_code_network(elements)
    for name, value in fitted.items():
        setattr(p, name, value)
    quality["network_fit_error_pct"] = 100 * network_error

    # resistor unit
    unit = table(folder, "unit_sweep.dat", ("v_unit", "i_unit"))
    conductance, p.unit_cubic = model.fit_odd_terms(unit["v_unit"], unit["i_unit"])
    p.unit_ohm = 1 / conductance
    unit_noise = table(folder, "unit_noise.dat", ("onoise_spectrum",))

    # OTRA
    otra = table(folder, "otra_input.dat", ("rm", "zin"))
    frequency = otra["scale"]
    # Rm's dominant pole lies at 11 to 40 kHz over the corners, so its slope
    # is read from 0.2 to 2 MHz, below the first-stage mirror pole near 8 MHz
    p.rm_ohm, dominant = model.fit_dominant_pole(frequency, otra["rm"], 2e5, 2e6)
    excess = otra["rm"] * (1 + 1j * frequency / dominant) / p.rm_ohm
    band = (frequency >= 1e5) & (frequency <= 3e8)
    zeros, poles, quality["rm_fit_error_pct"] = model.fit_pole_zero_stable(
        frequency[band], excess[band], RM_ORDERS)
    p.rm_zeros_hz = list(zeros)
    p.rm_poles_hz = [complex(-dominant)] + list(poles)
    p.rin_ohm, p.cin_f = model.fit_shunt(frequency, otra["zin"], 1e3, 1e8)
    output = table(folder, "otra_output.dat", ("zout",))
    p.ro_ohm, p.co_f = model.fit_shunt(output["scale"], output["zout"], 1e3, 1e8)

    sweep = table(folder, "otra_sweep.dat", ("vo_dm", "vn_dm"))
    p.offset_current_a, rm_static, p.otra_cubic = model.fit_transfer_curve(
        sweep["scale"], sweep["vo_dm"], sweep["vn_dm"], FEEDBACK_OHM)
    quality["rm_static_ratio"] = rm_static / p.rm_ohm
    otra_noise = table(folder, "otra_noise.dat", ("inoise_spectrum",))
    shunted = table(folder, "otra_noise_shunted.dat", ("inoise_spectrum",))
    if shunted["scale"].shape != otra_noise["scale"].shape:
        raise BenchError("the two OTRA noise runs differ in their frequency grids")
    input_admittance = 1 / p.rin_ohm + 2j * math.pi * otra_noise["scale"] * p.cin_f
    cells, stages = model.split_input_noise(otra_noise["inoise_spectrum"], shunted["inoise_spectrum"],
                                            1 / SHUNT_OHM, input_admittance)

    # buffers
    buffer = table(folder, "buffer_ac.dat", ("gain", "yx"))
    frequency = buffer["scale"]
    p.buffer_gain = float(buffer["gain"][0].real)
    band = (frequency >= 1e5) & (frequency <= 6e7)
    zeros, poles, quality["buffer_fit_error_pct"] = model.fit_pole_zero(
        frequency[band], buffer["gain"][band] / p.buffer_gain, 3, 4)
    p.buffer_zeros_hz, p.buffer_poles_hz = list(zeros), list(poles)
    p.buffer_x_f = model.fit_capacitance(frequency, buffer["yx"], 1e5, 3e6)
    sweep = table(folder, "buffer_sweep.dat", ("vin_dm", "vout_dm"))
    _, p.buffer_cubic = model.fit_odd_terms(sweep["vin_dm"], sweep["vout_dm"])
    level, delay, capacitance = level_sweep((folder / "buffer.log").read_text())
    level = level - np.median(level)
    p.buffer_delay_s, p.buffer_delay_even = model.fit_even_terms(level, delay)
    _, p.buffer_x_even = model.fit_even_terms(level, capacitance)
    buffer_noise = table(folder, "buffer_noise.dat", ("onoise_spectrum",))

    # noise tables share the grid of the block runs
    grids = [unit_noise["scale"], otra_noise["scale"], buffer_noise["scale"]]
    if any(grid.shape != grids[0].shape or not np.allclose(grid, grids[0]) for grid in grids):
        raise BenchError("the block noise runs differ in their frequency grids")
    p.noise_hz = grids[0].tolist()
    p.unit_noise_v = unit_noise["onoise_spectrum"].tolist()
    p.otra_noise_a = cells.tolist()
    p.otra_stage_noise_a = stages.tolist()
    p.buffer_noise_v = buffer_noise["onoise_spectrum"].tolist()

    quality["rm_fit_error_pct"] *= 100
    quality["buffer_fit_error_pct"] *= 100
    p.check()
    return p, quality


def transistor_figures(folder, filter_log):
    ac = table(folder, "filter_ac.dat", ("gain",))
    noise = table(folder, "filter_noise.dat", ("onoise_spectrum",))
    return {
        "tr_cutoff_mhz": model.cutoff(ac["scale"], ac["gain"]) / 1e6,
        "tr_gain_db": 20 * math.log10(abs(np.interp(100.0, ac["scale"], np.abs(ac["gain"])))),
        "tr_noise_uvrms": 1e6 * model.integrate_noise(noise["scale"], noise["onoise_spectrum"]),
        "tr_offset_mv": 1e3 * printed(filter_log, "offset_v"),
    }


def code_table(model_cutoffs, transistor_cutoffs):
    """The model's cutoff at every code, beside the transistors' where run."""
    lines = ["code  units  model_MHz  transistor_MHz  error_pct"]
    for code in sorted(model_cutoffs):
        line = f"{code:4d}  {model.connected_units(code):5d}  {model_cutoffs[code] / 1e6:9.4f}"
        if code in transistor_cutoffs:
            error = 100 * (model_cutoffs[code] / transistor_cutoffs[code] - 1)
            line += f"  {transistor_cutoffs[code] / 1e6:14.4f}  {error:9.2f}"
        lines.append(line)
    return "\n".join(lines)


def model_figures(parameters):
    return {
        "cutoff_mhz": model.model_cutoff(parameters) / 1e6,
        "gain_db": model.dc_gain_db(parameters),
        "noise_uvrms": 1e6 * model.output_noise_v(parameters, *NOISE_BAND),
        "offset_mv": 1e3 * model.offset_v(parameters),
        "hd3_dbc": model.hd3(parameters, HD3_AMPLITUDE_VPP, HD3_FREQUENCY_HZ),
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(environ=os.environ):
    try:
        header = environ["SIGNOFF_HEADER"]
        netlist = environ["SIGNOFF_NETLIST"]
        folder = Path(environ["SIGNOFF_DIR"])
        corner = environ.get("SIGNOFF_CORNER", "")
        temperature_c = float(environ["SIGNOFF_TEMP"])
        vdd = float(environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"model: {missing} is not set; run the bench through signoff", file=sys.stderr)
        return 1

    try:
        filter_log = simulate(folder, header, netlist, vdd)
        parameters, quality = fit_parameters(folder, corner, temperature_c)
        (folder / "model_parameters.json").write_text(parameters.to_json())
        figures = model_figures(parameters)
        figures.update(transistor_figures(folder, filter_log))

        # code search, on the model and then on transistors from its code
        model_cutoffs = model.model_cutoffs(parameters)
        figures["model_best_code"], _ = model.best_code(model_cutoffs)
        known = {model.DEFAULT_CODE: 1e6 * figures["tr_cutoff_mhz"]}

        def cutoff_at(code):
            if code not in known:
                known[code] = transistor_cutoff(folder, header, netlist, code)
            return known[code]

        figures["tr_best_code"], _ = walk_best_code(figures["model_best_code"], cutoff_at)
    except (OSError, BenchError, model.ModelError, loop_bench.LoopBenchError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures["cutoff_error_pct"] = 100 * (figures["cutoff_mhz"] / figures["tr_cutoff_mhz"] - 1)
    figures["best_code_difference"] = abs(figures["model_best_code"] - figures["tr_best_code"])
    figures.update(quality)
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is {value}", file=sys.stderr)
            return 1

    print(code_table(model_cutoffs, known))
    for name in ("cutoff_error_pct", "cutoff_mhz", "tr_cutoff_mhz", "gain_db", "tr_gain_db",
                 "noise_uvrms", "tr_noise_uvrms", "offset_mv", "tr_offset_mv", "hd3_dbc",
                 "model_best_code", "tr_best_code", "best_code_difference",
                 "rm_fit_error_pct", "buffer_fit_error_pct", "rm_static_ratio", "network_fit_error_pct"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
