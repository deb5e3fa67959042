# rodotra

rodotra is a differential second-order low-pass channel-select filter for the
baseband of a narrowband receiver on SKY130. One differential operational
transresistance amplifier (OTRA) closes both halves of the filter, each the
single-OTRA low-pass of Duruk and Kuntman (A new CMOS Differential OTRA Design
for the Low Voltage Power Supplies in the Sub-Micron Technologies, section 4).
The cutoff is 2.0 MHz nominal at Q = 0.707, from a 1.62 to 1.98 V supply over
-40 to 85 C. The OTRA's input stage is self-biased class AB with no tail
current. A test mode lets a production tester read the OTRA with DC readings
alone.

## 1 Block diagram

Each input drives R2 into the high-impedance node X. C1 joins X to an OTRA
input, C2 joins X to an OTRA output, and R1 closes the loop from that output
to the same input. The buffers follow X to the pins.

    INP ── R2 ── XP ──┬── C1 ── n ───►┌────────────┐
                      └── C2 ── VOA ◄─┤    OTRA    │   n ◄── R1 ── VOA
    INN ── R2 ── XN ──┬── C1 ── p ───►│ core, comp │   p ◄── R1 ── VOB
                      └── C2 ── VOB ◄─┤ and header │
                                      └────────────┘
    XP or VOA ──► out_buffer ──► OUTP (2 pF)       selected by mode
    XN or VOB ──► out_buffer ──► OUTN (2 pF)
    test_source ──► n (TM = 10)      bias_ref ──► out_buffer ×2, test_source
    mode_logic (EN, TM1, TM0, BP, FC3..0) ──► header, switches, enables, arrays

## 2 Results

The tables below are from the CI run of commit 0bc764b (`.ci/run` in a
clean clone with an empty HOME, 2026-12-26, 52 min 46 s), whose circuits
and layouts are those of commit 573a2d8. Every figure comes from the
filter with every analog block extracted from its layout (capacitance only,
and with wire resistance for the OTRA header otra_gate), the mode logic's
kit cells extracted from the kit's layout and estimated wire loads between
the blocks from the floorplan (doc/floorplan.py), at the five corners,
except HD3, which comes from the model fitted at each corner in the same
run. The eight drawn blocks (otra_core, otra_comp, otra_gate, rc_network,
out_buffer, which is used twice, bias_ref, test_source and test_switch)
each ended in SIGNOFF PASS in their own configurations. The filter ended in
SIGNOFF OPEN: all 79 spec rows were met, including the mismatch rows, and
the one open item is a planted fault that no filter row catches
(miller_half_size, listed in signoff/pending with its reason; otra_comp's
own zero row catches it). All 267 Python tests passed. The datasheet
(doc/datasheet.rst) gives minimum, typical and maximum values.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| -3 dB cutoff, default code | 1.4 to 2.7 MHz | 1.439 MHz (2.615 MHz at ff_cold) | ss_hot | met |
| DC differential gain | -0.5 to 0.5 dB | -0.0007 dB | ss_cold | met |
| passband peaking | 1 dB or less | 0 dB | every corner | met |
| step overshoot | 10% or less | 3.71% | ss_cold | met |
| output offset sigma, 40 samples | 4 mV or less | 2.38 mV | tt | met |
| test-injection error | -15 to 15% | -0.45% | ff_hot | met |
| supply current | 2.5 mA or less | 1.60 mA | tt | met |
| power-down current | 2 uA or less | 0.102 uA | ff_hot | met |
| output noise, 1 kHz to 2 MHz (stretch) | 150 uVrms or less | 198 uVrms (169 at tt) | ss_hot | missed |
| HD3 from the model (stretch) | -50 dBc or better | -67.2 dBc (-103.2 at tt) | ss_cold | met |
| 10 MHz rejection, whole circuit, typical | 20 dB or more | 38.3 dB | tt | met |
| 10 MHz rejection, whole circuit | 20 dB or more | 25.5 dB | ff_cold | met |
| filter loop phase margin | 45 deg or more | 65.9 deg | ss_cold | met |
| buffer phase margin | 45 deg or more | 68.8 deg | ff_hot | met |
| test-source loop phase margin | 45 deg or more | 58.7 deg | ff_cold | met |
| bias start-up | 15 us or less | 9.48 us | ss_cold | met |
| enable settling | 10 us or less | 1.27 us | ss_hot | met |
| model cutoff error | -5 to 5% | +1.67% | ss_cold | met |
| logic bench failures, reset unknowns | 0 | 0, 0 | | met |
| flow slack, slow and fast, 5% derate | 0 ns or more | 3.35 ns, 4.17 ns | | met |
| flow routing violations | 0 | 0 | | met |
| cutoff, 40 mismatch samples each at ss_cold and ss_hot | 1.4 to 2.7 MHz | 1.433 MHz (1.535 MHz at ss_cold) | ss_hot | met |
| cutoff, 40 mismatch samples, typical devices, 1.62 V, -40 C | 1.4 to 2.7 MHz | 1.961 MHz | | met |
| peaking, every mismatch sample of the three settings | 1 dB or less | 0 dB | every sample | met |
| overshoot, every mismatch sample of the three settings | 10% or less | 3.80% | ss_cold | met |
| filter loop margin, every mismatch sample of the three settings | 45 deg or more | 61.6 deg (65.1 deg at 1.62 V, -40 C) | ss_cold | met |

The band-pass output and the cutoff code are judged by the project's own
rows, at the five corners of the same run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| band-pass centre, default code | 1.4 to 2.7 MHz | 1.439 MHz (2.606 MHz at ff_cold) | ss_hot | met |
| band-pass centre gain | -1 to 1 dB | -0.52 dB | ff_hot | met |
| band-pass gain at 1 kHz | -40 dB or less | -60.4 dB | ss_hot | met |
| filter loop margin in band-pass mode | 45 deg or more | 66.0 deg | ss_cold | met |
| best code's cutoff against 2.00 MHz | -3 to 3% | +1.78% | ss_cold | met |
| code found at 27 C, at the corner's temperature | -8 to 8% | +4.57% | ff_cold | met |
| code 0 against the default code | 0.76 or less | 0.756 | ff_hot | met |
| code 15 against the default code | 1.38 or more | 1.384 | ff_hot | met |
| largest step | 6% or less | 5.94% | ss_cold | met |
| smallest step, every step rising | 1% or more | 2.76% | ff_hot | met |
| Q at every code | 0.65 or more | 0.661 | ff_cold | met |
| peaking at codes 0 and 15 | 1 dB or less | 0 dB | every corner | met |
| overshoot at codes 0 and 15 | 10% or less | 4.00% | ss_cold, code 0 | met |
| loop margin at codes 0 and 15 | 45 deg or more | 64.5 deg | ss_cold, code 0 | met |
| model's best code against the transistors' | 1 code or less | 1 | ss_cold, ff_hot | met |
| OTRA offset at VOA - VOB, 40 samples | 40 mV sigma or less | 22.0 mV | tt | met |

The drawn blocks' own rows are met at tt, ss_cold and ff_hot in the same
run; doc/datasheet.rst section 10 lists
them with each block's area, the floorplan and the block pictures. The
filter's loop crosses at 60.7 MHz at tt with the drawn network, whose
wiring loads the OTRA's inputs and outputs.

The mismatch bench (`python3 bench/loop.py --response`) runs the filter
loop, the response and a 100 mV step on each of 40 fixed-seed mismatch
samples at ss_cold, at ss_hot and at typical devices with 1.62 V and
-40 C, with every analog block extracted. Each gain stage of the OTRA
holds its output common mode with a diode-connected and a cross-connected
PMOS load, so the stages' bias does not rest on matching (doc/otra.rst,
section 1).

The supply current is limited at typical only. The self-biased OTRA core
draws more at the fast corners, and the whole filter draws 2.90 mA at
ff_hot (row supply_max, 3.0 mA or less). The input common-mode range of
VDD/2 ± 0.2 V is run at both ends at every corner by the ac and function
benches (rows cutoff_cm_range, dc_gain_cm_range, function_cm_range).

Not drawn: the mode logic, which the OpenROAD flow places and routes and
whose netlist of kit cells the filter simulates with each cell extracted
from the kit's layout, the routing between the blocks and the filter's LEF
abstract. Rows that signoff prints as "met on the schematic" come from
benches that also simulate a res_unit schematic beside the drawn blocks
(the model's resistor runs and the test source's loop bench).

Every row not met, every figure missed at the crossings outside CI
(runs/crossings.txt) and every planted fault that is not caught is listed
in signoff/pending, which CI prints.

## 3 Ports

The top cell `rodotra` (circuit/rodotra.sp) has the ports below, in this
order.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| INP, INN | analog in | differential input, common mode VDD/2 ± 0.2 V, source of 100 Ohm or less |
| OUTP, OUTN | analog out | low-pass outputs for 2 pF each, high impedance with EN low |
| EN | digital in | 1 enables the filter, 0 powers it down |
| TM1, TM0 | digital in | test mode, ignored and drawing no current with EN low |
| VREF | analog in | 0.563 V test reference, used with TM = 10 only |
| BP | digital in | 1 selects the band-pass outputs in normal mode, ignored with EN low |
| FC3 to FC0 | digital in | cutoff code, FC3 the most significant bit, default 1000, ignored with EN low |

## 4 Modes

The mode logic decodes EN, TM and BP as follows. FC applies in every
enabled mode.

| EN | TM1 TM0 | BP | Mode | Buffers follow |
|---|---|---|---|---|
| 0 | x x | x | power-down | off, high impedance |
| 1 | 0 0 or 1 1 | 0 | low-pass | XP, XN |
| 1 | 0 0 or 1 1 | 1 | band-pass | VOA, VOB |
| 1 | 0 1 | x | offset, inputs shunted to VCM | VOA, VOB |
| 1 | 1 0 | x | injection, 10 uA into OTRA input n | VOA, VOB |

The cutoff code switches units of C1 and C2 in both halves. Each of the
four capacitors holds 14 fixed units and segments of 1, 2, 4 and 8 units,
and a segment is connected while its FC bit is 0, so the cutoff rises with
the code. The default code 1000 keeps the placement of 1.91 MHz at typical.
In band-pass mode each capacitor connects a band-pass unit of about 1.38
units, so the band-pass centre follows the low-pass cutoff of the same code,
within 1.1% below to 3.0% above it. The band-pass outputs
carry the OTRA's output offset as their differential DC level, so they are
meant to be AC coupled.

## 5 Production test

A part is screened with DC readings alone by `python3 tester/rodotra_test.py
READINGS`. Its limits are read from the rows of signoff/rodotra.toml and the
limits file that it includes. The readings are taken at 1.8 V and 27 C. The
inputs are held at VDD/2 for every reading,
VREF is driven at 0.563 V, BP is low and FC is at its default 1000 with EN
high, and each current is a mean VDD current, never a single sample.

The readings file holds one reading a line as `name = value unit`, in the
units below exactly. Blank lines and lines starting with `#` are skipped. A
missing, repeated, unknown or unreadable reading, a reading in another unit
or a VREF of zero or less stops the procedure with an error and no bin (exit
status 2).

| Reading | Unit | Condition |
|---|---|---|
| idd_powerdown | uA | EN low, TM1, TM0, BP and FC3 to FC0 floating |
| idd_enabled | mA | EN high, TM = 00 |
| vod_normal | mV | OUTP − OUTN, EN high, TM = 00 |
| vod_tm01 | mV | OUTP − OUTN, EN high, TM = 01 |
| vod_tm10 | mV | OUTP − OUTN, EN high, TM = 10 |
| vref | V | the VREF pin, EN high, TM = 10 |

The screens are run in the order below, and the first that fails gives the
bin. A part that passes all five is bin 1 (exit status 0), and a failing part
exits with status 1. A value on its limit passes.

| Bin | Screen | Limit | Source |
|---|---|---|---|
| 2 | idd_powerdown | 2.0 uA or less | row powerdown_current |
| 3 | idd_enabled | 2.5 mA or less | row supply_current |
| 4 | \|vod_normal\| | 16 mV or less | 4 times the 4 mV sigma of row offset |
| 5 | \|vod_tm01\| | 120 mV or less | 3 times the 40 mV sigma of row otra_offset |
| 6 | injection error | −15 to 15% | row injection |

The injection error is 100·(−(vod_tm10 − vod_tm01)/(vref·R1/Rrep) − 1), with
R1/Rrep = 1 because R1 and the test source's replica are both two filter
units. The two offset rows limit a sigma over parts, so the screens are set
from them. At four times the output offset sigma, a population that just
meets its row loses about 6·10⁻⁵ of its parts, and a larger offset points to
a defect rather than mismatch. The OTRA outputs are designed to hold the
injection step with a 3σ OTRA offset, so a part beyond 3σ of row
otra_offset may have an OTRA output clipped during the injection reading.

`make tester` simulates one part at typical with bench/tester_readings.sp
(configuration runs/tester.toml, which adds no rows), writes
build/tester/readings_tt.txt and screens it. On commit 573a2d8, with every
analog block extracted, the part is bin 1, with 0.00136 uA in power-down,
1.60 mA enabled and an injection error of −0.39%. It carries no mismatch,
so both offset readings are below 1 nV.

## 6 Running

The project needs `signoff`, the project's sign-off tool, with ngspice and
the sky130A PDK under `$PDK_ROOT`. Only a SIGNOFF PASS verdict of `signoff
run` is signed off; SIGNOFF OPEN means that everything still failing is on
the pending list.

| Command | What it does |
|---|---|
| `make function` | the main job: the whole filter from power-up at typical, with the 200 kHz and 10 MHz tones |
| `make test` | the tests that CI runs: the drawn blocks' layouts, the mode logic through the flow, `signoff run` on every configuration in signoff/, the Python tests, and a print of signoff/pending |
| `make layout` | build/gds/BLOCK.gds of every drawn block from its script, layout/BLOCK.py |
| `make picture` | doc/BLOCK_layout.png of every drawn block, by layout/picture.py |
| `make floorplan` | doc/floorplan.png and the half-perimeter length and estimated load of every net between blocks, by doc/floorplan.py |
| `make curves` | the datasheet's curves in doc/ (response, band-pass response and step at the five corners, the response at every code at tt, noise density at tt, HD3 against amplitude from the model), by doc/plot_curves.py |
| `make code-table` | the trim bench at the five corners: cutoff, band-pass centre and Q at every code, the best code and the range, recorded in runs/code_table.txt |
| `make tester` | one part simulated at typical through its production readings, screened by tester/rodotra_test.py, with its bin |
| `make model` | the model's bench at typical: block runs, fitted parameters (model_parameters.json in its run folder) and the model's cutoff, gain, noise, offset, HD3 and best code beside the transistors' |
| `make hd3-check` | the model's HD3 against a transient of the whole filter at tt and ss_cold, at 400 and 200 mVpp, recorded in runs/hd3_check.txt |
| `make offset-seeds` | the offset bench's 40 mismatch samples at typical with seeds 0 and 2, and the extracted wiring of the OTRA core's paired nets, recorded in runs/otra_offset.txt |
| `make crossings` | each block's shortest bench and the filter's loop and ac benches at ss_cold and at the three crossings of runs/crossings.toml, three runs at a time (`CROSSING_JOBS`), recorded in runs/crossings.txt |
| `bash bench/logic.sh` | the mode decoder testbench and reset test in Icarus, printing failures and reset_unknowns |
| `python3 flow/run_flow.py` | the mode decoder through the stock OpenROAD flow in build/flow, printing both corners' slack and the route violations, and writing build/flow/mode_logic.sp |
| `python3 flow/write_mode_logic.py build/flow/results/sky130hd/mode_ctrl/base/6_final.v circuit/mode_logic.sp` | circuit/mode_logic.sp from the flow's final netlist |

`.ci/run` installs its packages, checks the tools and calls `make test`.

## 7 Contents

| Folder | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit a block |
| bench/ | ngspice decks, one a bench, and loop.py, which writes the loop bench's probed OTRA from circuit/otra.sp and, with --response, adds the mismatch bench's response and step |
| rtl/ | mode_ctrl.sv, the mode decoder that mode_logic.sp implements |
| layout/ | one klayout.db script a drawn block, and picture.py, which draws their pictures |
| signoff/ | the locked limits, the filter's configuration, one configuration a drawn block and the pending list |
| doc/ | the datasheet (datasheet.rst) with its curves and their script, the floorplan and its script, the OTRA record, the design review, the design notes and the layout pictures |
| runs/ | the crossing and tester configurations, recorded results of runs outside CI, and paired_wiring.py, which sums the extracted wiring of each OTRA core net and its mirror for runs/otra_offset.txt |
| tester/ | rodotra_test.py, the production test procedure, and bench_readings.py, which writes a readings file from the tester_readings bench |
| tests/ | pytest tests of the Python benches and the test procedure, with their cases in tests/cases/, and the planted faults in tests/faults/ |
