#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# hd3_check.py   model HD3 against a transistor transient
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_bench as bench  # noqa: E402
import rodotra_model as model  # noqa: E402

FREQUENCY_HZ = 200e3
SETTLE_PERIODS = 4
FFT_PERIODS = 10
POINTS_PER_PERIOD = 1024

# Differential peak-to-peak amplitudes: the specification's, and half of it,
# since a true third harmonic falls 12 dB when the amplitude halves and a
# numerical floor does not.
AMPLITUDES_VPP = (0.4, 0.2)

SOURCES = """\
vcm    cm    0  {{vdd/2}}
vsp    sp    cm sin(0 {peak} {frequency})
vsn    cm    sn sin(0 {peak} {frequency})"""

TRANSIENT_DECK = """\
* rodotra HD3 check, whole filter in transient
{fixture}
.options reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran {step} {stop} 0 {step}
let vod = v(outp) - v(outn)
wrdata {name}.dat vod
.endc
.end
"""


def transient_hd3(folder, header, netlist, amplitude_vpp, root=ROOT):
    name = f"transient_{round(amplitude_vpp * 1000)}mvpp"
    period = 1 / FREQUENCY_HZ
    sources = SOURCES.format(peak=f"{amplitude_vpp / 4:g}", frequency=f"{FREQUENCY_HZ:g}")
    fixture = bench.filter_fixture(header, netlist, root, sources)
    text = TRANSIENT_DECK.format(fixture=fixture, name=name,
                                 step=f"{period / POINTS_PER_PERIOD:.6g}",
                                 stop=f"{period * (SETTLE_PERIODS + FFT_PERIODS):.6g}")
    bench.run_deck(folder, name, text)
    wave = bench.table(folder, f"{name}.dat", ("vod",))
    samples = model.resample_periods(wave["scale"], wave["vod"], FREQUENCY_HZ, FFT_PERIODS,
                                     POINTS_PER_PERIOD)
    amplitude = model.harmonics(samples, FFT_PERIODS, 3)
    return 20 * math.log10(amplitude[2] / amplitude[0]), 2 * amplitude[0]


def main(environ=os.environ):
    try:
        header = environ["SIGNOFF_HEADER"]
        netlist = environ["SIGNOFF_NETLIST"]
        folder = Path(environ["SIGNOFF_DIR"])
        temperature_c = float(environ["SIGNOFF_TEMP"])
        vdd = float(environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"hd3_check: {missing} is not set; run the bench through signoff", file=sys.stderr)
        return 1

    figures = {}
    try:
        bench.simulate(folder, header, netlist, vdd)
        parameters, _ = bench.fit_parameters(folder, environ.get("SIGNOFF_CORNER", ""), temperature_c)
        for amplitude_vpp in AMPLITUDES_VPP:
            label = f"{round(amplitude_vpp * 1000)}mvpp"
            figures[f"model_hd3_{label}_dbc"] = model.hd3(parameters, amplitude_vpp, FREQUENCY_HZ)
            hd3, output_vpp = transient_hd3(folder, header, netlist, amplitude_vpp)
            figures[f"tr_hd3_{label}_dbc"] = hd3
            figures[f"tr_output_{label}_vpp"] = output_vpp
    except (OSError, bench.BenchError, model.ModelError, bench.loop_bench.LoopBenchError) as error:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"hd3_check: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
