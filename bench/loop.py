#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py   filter loop gain through Middlebrook probes
# ----------------------------------------------------------------------------
# With --response the same run also takes the filter's response and a step,
# which puts every figure of a mismatch sample into one load of the netlist.
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("pm_deg", "pm_dm_deg", "fc_mhz", "cm_peak_db")
RESPONSE_FIGURES = ("f3db_mhz", "peaking_db", "overshoot_pct", "step_mv")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
DEFAULT_CODE = 8


class LoopBenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise LoopBenchError("continuation line before any statement")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name, source):
    """Port list and body lines of the one definition of NAME in TEXT."""
    found = []
    body = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            ports = [token for token in tokens[2:] if "=" not in token]
            body = []
            found.append((ports, body))
        elif keyword == ".subckt" and body is not None:
            raise LoopBenchError(f"{source}: nested .subckt inside {name}")
        elif keyword == ".ends" and body is not None:
            body = None
        elif body is not None:
            body.append(line)
    if len(found) != 1:
        raise LoopBenchError(f"{source}: {len(found)} definitions of subcircuit {name}, expected one")
    if body is not None:
        raise LoopBenchError(f"{source}: subcircuit {name} has no .ends")
    return found[0]


def instances(body, cell):
    """Name and nodes of every instance of CELL in a subcircuit body."""
    found = []
    for line in body:
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        if positional and positional[-1].lower() == cell:
            found.append((tokens[0], positional[:-1], line))
    return found


def nets(body):
    names = set()
    for line in body:
        tokens = line.split()
        if tokens[0].startswith("."):
            continue
        names.update(token.lower() for token in tokens[1:] if "=" not in token)
    return names


# ----------------------------------------------------------------------------
# Probed wrapper
# ----------------------------------------------------------------------------
def probed_otra(otra_text, core_ports, source="circuit/otra.sp"):
    """The otra subcircuit with a probe between each core output and its port.

    Returns the wrapper text and the two port names that the probes sit on.
    """
    ports, body = subcircuit(otra_text, "otra", source)
    core_ports = [port.lower() for port in core_ports]
    cores = instances(body, "otra_core")
    if len(cores) != 1:
        raise LoopBenchError(f"{source}: {len(cores)} instances of otra_core in otra, expected one")
    name, nodes, line = cores[0]
    if len(nodes) != len(core_ports):
        raise LoopBenchError(
            f"{source}: {name} has {len(nodes)} nodes, otra_core has {len(core_ports)} ports")
    for output in ("voa", "vob"):
        if output not in core_ports:
            raise LoopBenchError(f"otra_core has no port {output}")

    outputs = [nodes[core_ports.index(output)] for output in ("voa", "vob")]
    lower_ports = [port.lower() for port in ports]
    if outputs[0].lower() == outputs[1].lower():
        raise LoopBenchError(f"{source}: both core outputs of {name} are on net {outputs[0]}")
    for net in outputs:
        if net.lower() not in lower_ports:
            raise LoopBenchError(f"{source}: core output {net} of {name} is not a port of otra")
    used = nets(body) | set(lower_ports)
    for net in outputs:
        if f"{net}_c".lower() in used:
            raise LoopBenchError(f"{source}: net {net}_c already exists in otra")
    names = {statement.split()[0].lower() for statement in body}
    for probe in ("vza", "vzb", "iza", "izb"):
        if probe in names:
            raise LoopBenchError(f"{source}: otra already holds an element named {probe}")

    tokens = line.split()
    renamed = []
    for position, token in enumerate(tokens):
        if 0 < position <= len(nodes) and position - 1 in (
                core_ports.index("voa"), core_ports.index("vob")):
            renamed.append(f"{token}_c")
        else:
            renamed.append(token)
    core_line = " ".join(renamed)

    out_a, out_b = outputs
    lines = [".subckt otra " + " ".join(ports)]
    lines += [core_line if statement == line else statement for statement in body]
    lines += [
        f"vza    {out_a}  {out_a}_c  dc 0 ac 0",
        f"vzb    {out_b}  {out_b}_c  dc 0 ac 0",
        f"iza    0    {out_a}    dc 0 ac 0",
        f"izb    0    {out_b}    dc 0 ac 0",
        ".ends otra",
    ]
    return "\n".join(lines) + "\n", ports, outputs


def otra_in_top(rodotra_text, otra_ports, source="circuit/rodotra.sp"):
    """Instance name of the OTRA in the top cell and the net on each port."""
    _, body = subcircuit(rodotra_text, "rodotra", source)
    found = instances(body, "otra")
    if len(found) != 1:
        raise LoopBenchError(f"{source}: {len(found)} instances of otra in rodotra, expected one")
    name, nodes, _ = found[0]
    if len(nodes) != len(otra_ports):
        raise LoopBenchError(f"{source}: {name} has {len(nodes)} nodes, otra has {len(otra_ports)} ports")
    return name.lower(), {port.lower(): net.lower() for port, net in zip(otra_ports, nodes)}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The filter's pins as the filter benches drive them: supply, inputs through
# 100 Ohm, EN high, TM = 00, BP and FC through mode_pins.sp, 2 pF loads.
# SOURCES puts the input sources on sp and sn.
PINS = """\
vdd    vdd   0  {{vdd}}
{sources}
rsp    sp    inp   100
rsn    sn    inn   100
ven    en_s  0  {{vdd}}
ren    en_s  en    100
vtm1   tm1   0  0
vtm0   tm0   0  0
vref   vref  0  0.563
.param bp_level = {bp_level}
.param fc_code = {fc_code}
.include {root}/bench/mode_pins.sp
xdut   vdd 0 inp inn outp outn en tm1 tm0 vref bp fc3 fc2 fc1 fc0  rodotra
clp    outp  0  2p
cln    outn  0  2p
"""

DC_SOURCES = """\
vsp    sp    0  {vdd/2}
vsn    sn    0  {vdd/2}"""

# 100 mV differential step with 1 ns edges at 0.5 us; the AC drive is off
# until the loop has been measured
STEP_SOURCES = """\
vsp    sp    0  dc {vdd/2} ac 0 pwl(0 {vdd/2} 0.5u {vdd/2} 0.501u {vdd/2+0.05})
vsn    sn    0  dc {vdd/2} ac 0 pwl(0 {vdd/2} 0.5u {vdd/2} 0.501u {vdd/2-0.05})"""


def pins(root, sources, fc_code, bp_level=0):
    """The filter's pin drive, with SOURCES on sp and sn."""
    return PINS.format(root=root, sources=sources, fc_code=fc_code, bp_level=bp_level)


FIXTURE = """\
.include {root}/circuit/mode_logic.sp
.include {root}/circuit/rodotra.sp

* ------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------
{pins}"""

# Middlebrook's two injections with both outputs driven, in antiphase (180)
# for the differential loop and in phase (0) for the common mode
INJECTION = """\
alter @v.{otra}.vza[acmag]=1
alter @v.{otra}.vzb[acmag]=1
alter @v.{otra}.vzb[acphase]={phase}
alter @i.{otra}.iza[acmag]=0
alter @i.{otra}.izb[acmag]=0
ac dec 40 1e3 1e9
let tv = -v({otra}.{core_a})/v({net_a})

alter @v.{otra}.vza[acmag]=0
alter @v.{otra}.vzb[acmag]=0
alter @i.{otra}.iza[acmag]=1
alter @i.{otra}.izb[acmag]=1
alter @i.{otra}.izb[acphase]={phase}
ac dec 40 1e3 1e9
let ti = i(v.{otra}.vza)/(1 - i(v.{otra}.vza))
let t_{mode} = ({voltage_plot}.tv*ti - 1)/({voltage_plot}.tv + ti + 2)
let mag_{mode} = db(t_{mode})
"""

# cph unwraps from 1 kHz, so a loop that turns the wrong way can cross at
# +117 deg and read a margin of 297. The phase is brought into (-360, 0]
# first, so an unstable loop reads a negative margin.
MARGIN = """\
let ph_{mode} = 180/pi*cph(t_{mode})
meas ac fc_{mode}_hz when mag_{mode}=0 fall=last
meas ac phase_{mode} find ph_{mode} at=fc_{mode}_hz
let pm_{mode}_deg = 180 + phase_{mode} - 360*ceil(phase_{mode}/360)
"""

ANALYSIS = """\
.control
set num_threads=1

* ------------------------------------------------------------------------
* Differential loop
* ------------------------------------------------------------------------
{differential}
{differential_margin}
let fc_mhz = fc_dm_hz/1e6

* ------------------------------------------------------------------------
* Common-mode loop
* ------------------------------------------------------------------------
{common_mode}
meas ac cm_peak_db max mag_cm

* A common-mode loop whose gain stays below 1 has no crossing and counts
* as stable. Where it crosses, its margin joins the differential one.
let pm_dm_deg = ac2.pm_dm_deg
let fc_mhz = ac2.fc_mhz
let pm_deg = pm_dm_deg
if cm_peak_db ge 0
{common_mode_margin}
  let pm_deg = (pm_dm_deg + pm_cm_deg - abs(pm_dm_deg - pm_cm_deg))/2
  print pm_cm_deg
end
print pm_deg pm_dm_deg fc_mhz cm_peak_db
{response}.endc
.end
"""

# The figures of the ac and step benches, from the same operating point
RESPONSE = """
* ------------------------------------------------------------------------
* Response
* ------------------------------------------------------------------------
alter @i.{otra}.iza[acmag]=0
alter @i.{otra}.izb[acmag]=0
alter @vsp[acmag]=0.5
alter @vsn[acmag]=0.5
alter @vsn[acphase]=180
ac dec 50 100 1e8
let h = db(mag((v(outp) - v(outn))/(v(inp) - v(inn))))
meas ac dc_gain_db find h at=100
let h3 = dc_gain_db - 3
meas ac f3db_hz when h=h3 fall=1
meas ac hmax_db max h
let peaking_db = hmax_db - dc_gain_db
let f3db_mhz = f3db_hz/1e6
print f3db_mhz peaking_db

* ------------------------------------------------------------------------
* Step
* ------------------------------------------------------------------------
tran 2n 2.5u 0 2n
let vod = v(outp) - v(outn)
meas tran initial_v avg vod from=0.3u to=0.5u
meas tran final_v avg vod from=2u to=2.5u
meas tran peak_v max vod from=0.5u to=2.5u
let overshoot_pct = 100*(peak_v - final_v)/(final_v - initial_v)
let step_mv = 1000*(final_v - initial_v)
print overshoot_pct step_mv
"""


def analysis(names, response=False):
    """The control block, both loops from the same injection and margin steps."""
    def indent(text):
        return "".join("  " + line + "\n" for line in text.splitlines())

    return ANALYSIS.format(
        differential=INJECTION.format(mode="dm", phase=180, voltage_plot="ac1", **names),
        differential_margin=MARGIN.format(mode="dm"),
        common_mode=INJECTION.format(mode="cm", phase=0, voltage_plot="ac3", **names),
        common_mode_margin=indent(MARGIN.format(mode="cm")).rstrip("\n"),
        response=RESPONSE.format(**names) if response else "",
    )


def pin_setting(environ, name, default, highest):
    """A whole-number pin setting from SIGNOFF_<NAME> where a row sets it, else DEFAULT."""
    text = environ.get(f"SIGNOFF_{name}", str(default))
    try:
        value = float(text)
    except ValueError:
        raise LoopBenchError(f"{name.lower()} {text!r} is not a number") from None
    if value != int(value) or not 0 <= value <= highest:
        raise LoopBenchError(f"{name.lower()} {text} is not a whole number from 0 to {highest}")
    return int(value)


def deck(header, netlist, otra_text, rodotra_text, root=ROOT, fc_code=DEFAULT_CODE, bp_level=0,
         response=False):
    core_ports, _ = subcircuit(Path(netlist).read_text(), "otra_core", "$SIGNOFF_NETLIST")
    wrapper, otra_ports, outputs = probed_otra(otra_text, core_ports)
    instance, port_nets = otra_in_top(rodotra_text, otra_ports)
    names = {
        "otra": f"xdut.{instance}",
        "core_a": f"{outputs[0]}_c".lower(),
        "net_a": f"xdut.{port_nets[outputs[0].lower()]}",
    }
    title = "* rodotra filter loop gain, both OTRA outputs broken at once"
    if response:
        title += ", then response and step"
    sources = STEP_SOURCES if response else DC_SOURCES
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        "",
        "* ------------------------------------------------------------------------",
        "* OTRA with loop probes, written from circuit/otra.sp",
        "* ------------------------------------------------------------------------",
        wrapper,
        FIXTURE.format(root=root, pins=pins(root, sources, fc_code, bp_level)),
        analysis(names, response),
    ])


# ----------------------------------------------------------------------------
# Run and figures
# ----------------------------------------------------------------------------
def figures(log, response=False):
    values = {}
    for line in log.splitlines():
        if ERROR_LINE.match(line):
            raise LoopBenchError(f"ngspice: {line.strip()}")
        match = FIGURE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))

    wanted = list(FIGURES) + (list(RESPONSE_FIGURES) if response else [])
    if "cm_peak_db" in values and values["cm_peak_db"] >= 0:
        wanted.append("pm_cm_deg")
    missing = [name for name in wanted if name not in values]
    if missing:
        raise LoopBenchError("ngspice printed no " + ", ".join(missing))
    for name in wanted:
        if not math.isfinite(values[name]):
            raise LoopBenchError(f"{name} is {values[name]}")
    return {name: values[name] for name in wanted}


def main(root=ROOT, environ=os.environ, arguments=()):
    if any(argument != "--response" for argument in arguments):
        print(f"loop: unknown argument in {' '.join(arguments)}; the only option is --response",
              file=sys.stderr)
        return 1
    response = "--response" in arguments

    try:
        header = environ["SIGNOFF_HEADER"]
        netlist = environ["SIGNOFF_NETLIST"]
        folder = Path(environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"loop: {missing.args[0]} is not set; run the bench through signoff", file=sys.stderr)
        return 1

    try:
        otra_text = (root / "circuit/otra.sp").read_text()
        rodotra_text = (root / "circuit/rodotra.sp").read_text()
        text = deck(header, netlist, otra_text, rodotra_text, root,
                    pin_setting(environ, "FC_CODE", DEFAULT_CODE, 15),
                    pin_setting(environ, "BP_LEVEL", 0, 1), response)
    except (OSError, LoopBenchError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    (folder / "loop.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "loop.log").write_text(log)
    if result.returncode != 0:
        print(f"loop: ngspice exited with {result.returncode}, see {folder}/loop.log", file=sys.stderr)
        return 1

    try:
        values = figures(log, response)
    except LoopBenchError as error:
        print(f"loop: {error}, see {folder}/loop.log", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(arguments=sys.argv[1:]))
