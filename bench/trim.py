#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py   cutoff at every FC code and the code search
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_bench as bench  # noqa: E402
import rodotra_model as model  # noqa: E402

ROOM_C = 27.0

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# The filter in the model bench's fixture, with AC on both inputs for the
# sweep and DC alone for the load deck
SWEEP_SOURCES = bench.FILTER_SOURCES
LOAD_SOURCES = bench.loop_bench.DC_SOURCES

SWEEP_DECK = """\
* rodotra low-pass and band-pass response at every FC code
{fixture}
{control}{runs}.endc
.end
"""

LOW_PASS_RUN = """
{code_lines}alter vbp dc = 0
ac dec 40 100 1e8
let lowpass = (v(outp) - v(outn))/(v(inp) - v(inn))
let otra = (v(xdut.voa) - v(xdut.vob))/(v(inp) - v(inn))
wrdata {name}_{code}.dat lowpass otra
"""

BAND_PASS_RUN = """
alter vbp dc = {vdd}
ac dec 40 1e3 1e8
let bandpass = (v(outp) - v(outn))/(v(inp) - v(inn))
wrdata bandpass_{code}.dat bandpass
"""

# Every low-impedance node is held at AC ground by 1 uF, so a current into
# xp sees only C1, C2 and what else loads x. C1 and C2 are read from their
# bottom nodes and taken out.
LOAD_DECK = """\
* rodotra load on x at the low-pass codes
{fixture}
vcn    xdut.n    held_n    0
vco    xdut.voa  held_o    0
chn    held_n    0  1u
cho    held_o    0  1u
chp    xdut.p    0  1u
chb    xdut.vob  0  1u
chi    inp       0  1u
chj    inn       0  1u
ixp    0  xdut.xp  dc 0 ac 1

{control}{runs}.endc
.end
"""

LOAD_RUN = """
{code_lines}ac lin 1 1meg 1meg
let vx = v(xdut.xp)
let into_n = i(vcn)
let into_o = i(vco)
wrdata load_{code}.dat vx into_n into_o
"""


class TrimError(Exception):
    pass


def code_lines(code, vdd):
    """alter lines that set the FC pins' sources to CODE."""
    return "".join(f"alter vfc{bit} dc = {vdd * ((code >> bit) & 1):g}\n" for bit in (3, 2, 1, 0))


def sweep_deck(header, netlist, vdd, root=ROOT):
    runs = []
    for code in model.CODES:
        runs.append(LOW_PASS_RUN.format(code_lines=code_lines(code, vdd), name="lowpass", code=code))
        runs.append(BAND_PASS_RUN.format(vdd=f"{vdd:g}", code=code))
    runs.append(f"\noption temp={ROOM_C:g}\n")
    for code in model.CODES:
        runs.append(LOW_PASS_RUN.format(code_lines=code_lines(code, vdd), name="room", code=code))
    return SWEEP_DECK.format(fixture=bench.filter_fixture(header, netlist, root, SWEEP_SOURCES),
                             control=bench.CONTROL_START, runs="".join(runs))


def load_deck(header, netlist, vdd, root=ROOT):
    runs = "".join(LOAD_RUN.format(code_lines=code_lines(code, vdd), code=code)
                   for code in (0, model.DEFAULT_CODE))
    return LOAD_DECK.format(fixture=bench.filter_fixture(header, netlist, root, LOAD_SOURCES),
                            control=bench.CONTROL_START, runs=runs)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def x_load_ff(load):
    """Capacitance on x besides C1 and C2, from one row of the load deck."""
    omega = 2 * math.pi * float(load["scale"][0])
    vx = complex(load["vx"][0])
    if vx == 0:
        raise TrimError("the load deck gave no voltage on x")
    total = (1 / vx).imag / omega
    c1 = (complex(load["into_n"][0]) / vx).imag / omega
    c2 = (complex(load["into_o"][0]) / vx).imag / omega
    return 1e15 * (total - c1 - c2)


def code_figures(lowpass, bandpass, room):
    """Per-code cutoff, Q and band-pass centre from the response tables.

    Each argument maps a code to its table. Q is taken in low-pass mode from
    the band-pass response that the OTRA outputs carry in every mode, as
    centre over -3 dB bandwidth. Returns a dictionary of per-code
    dictionaries.
    """
    rows = {}
    for code in model.CODES:
        centre, centre_db, _, _ = model.band_centre(bandpass[code]["scale"], bandpass[code]["bandpass"])
        natural, _, low_hz, high_hz = model.band_centre(lowpass[code]["scale"], lowpass[code]["otra"])
        one_khz = 20 * math.log10(abs(np.interp(3.0, np.log10(bandpass[code]["scale"]),
                                                np.abs(bandpass[code]["bandpass"]))))
        rows[code] = {
            "lowpass_hz": model.cutoff(lowpass[code]["scale"], lowpass[code]["lowpass"]),
            "q": natural / (high_hz - low_hz),
            "centre_hz": centre,
            "centre_db": centre_db,
            "one_khz_db": one_khz,
            "room_hz": model.cutoff(room[code]["scale"], room[code]["lowpass"]),
        }
    return rows


def summary(rows, default=model.DEFAULT_CODE, target_hz=model.TARGET_HZ):
    """The search's figures from the per-code rows."""
    lowpass = {code: row["lowpass_hz"] for code, row in rows.items()}
    room = {code: row["room_hz"] for code, row in rows.items()}
    codes = sorted(lowpass)
    if codes != list(model.CODES):
        raise TrimError(f"the search holds codes {codes}, not 0 to {model.CODES[-1]}")

    best, best_error = model.best_code(lowpass, target_hz)
    room_code, _ = model.best_code(room, target_hz)
    steps = [100 * (lowpass[code + 1] / lowpass[code] - 1) for code in codes[:-1]]
    return {
        "default_mhz": lowpass[default] / 1e6,
        "best_code": best,
        "best_error_pct": best_error,
        "room_code": room_code,
        "temp_error_pct": 100 * (lowpass[room_code] / target_hz - 1),
        "range_low_ratio": lowpass[codes[0]] / lowpass[default],
        "range_high_ratio": lowpass[codes[-1]] / lowpass[default],
        "step_max_pct": max(steps),
        "step_min_pct": min(steps),
        "q_min": min(row["q"] for row in rows.values()),
    }


def code_table(rows):
    lines = ["code  lowpass_MHz  Q      bandpass_centre_MHz  centre_gain_dB  gain_1kHz_dB  lowpass_27C_MHz"]
    for code, row in sorted(rows.items()):
        lines.append(f"{code:4d}  {row['lowpass_hz'] / 1e6:11.4f}  {row['q']:5.3f}  "
                     f"{row['centre_hz'] / 1e6:19.4f}  {row['centre_db']:14.3f}  "
                     f"{row['one_khz_db']:12.2f}  {row['room_hz'] / 1e6:15.4f}")
    return "\n".join(lines)


def main(environ=os.environ):
    try:
        header = environ["SIGNOFF_HEADER"]
        netlist = environ["SIGNOFF_NETLIST"]
        folder = Path(environ["SIGNOFF_DIR"])
        vdd = float(environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"trim: {missing} is not set; run the bench through signoff", file=sys.stderr)
        return 1

    try:
        bench.run_deck(folder, "sweep", sweep_deck(header, netlist, vdd))
        bench.run_deck(folder, "load", load_deck(header, netlist, vdd))
        columns = ("lowpass", "otra")
        lowpass = {code: bench.table(folder, f"lowpass_{code}.dat", columns) for code in model.CODES}
        room = {code: bench.table(folder, f"room_{code}.dat", columns) for code in model.CODES}
        bandpass = {code: bench.table(folder, f"bandpass_{code}.dat", ("bandpass",)) for code in model.CODES}
        rows = code_figures(lowpass, bandpass, room)
        figures = summary(rows)
        loads = {code: x_load_ff(bench.table(folder, f"load_{code}.dat", ("vx", "into_n", "into_o")))
                 for code in (0, model.DEFAULT_CODE)}
    except (OSError, TrimError, bench.BenchError, model.ModelError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    figures["x_load_code0_ff"] = loads[0]
    figures["x_load_default_ff"] = loads[model.DEFAULT_CODE]
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"trim: {name} is {value}", file=sys.stderr)
            return 1

    print(code_table(rows))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
