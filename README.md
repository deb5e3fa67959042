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
                      └── C2 ── VOB ◄─┤ power gates│
                                      └────────────┘
    XP or VOA ──► out_buffer ──► OUTP (2 pF)       selected by mode
    XN or VOB ──► out_buffer ──► OUTN (2 pF)
    test_source ──► n (TM = 10)      bias_ref ──► out_buffer ×2, test_source
    mode_logic (EN, TM1, TM0) ──► power gates, switches, enables

## 2 Results

The table below is the specification part of the spec table of the CI run
of commit 5a8eb25 (`.ci/run` in a clean clone, 2026-12-25). Every figure
comes from the schematics at the five corners, with junction areas and
estimated wire loads. No layout is drawn yet. The project's own rows on the
blocks are in signoff/rodotra.toml and in the same run's table.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| -3 dB cutoff | 1.4 to 2.7 MHz | 1.457 MHz (2.571 MHz at ff_cold) | ss_hot | met |
| DC differential gain | -0.5 to 0.5 dB | -0.0013 dB | ss_cold | met |
| passband peaking | 1 dB or less | 0 dB | every corner | met |
| step overshoot | 10% or less | 4.6% | ss_cold | met |
| output offset sigma, 40 samples | 4 mV or less | 1.83 mV | tt | met |
| test-injection error | -15 to 15% | -1.48% | ss_cold | met |
| supply current | 2.5 mA or less | 1.12 mA | tt | met |
| power-down current | 2 uA or less | 0.135 uA | ff_hot | met |
| output noise, 1 kHz to 2 MHz (stretch) | 150 uVrms or less | 216 uVrms (190 at tt) | ss_hot | missed |
| HD3 from the model (stretch) | -50 dBc or better | | | not built |
| 10 MHz rejection, whole circuit, typical | 20 dB or more | 41.2 dB | tt | met |
| 10 MHz rejection, whole circuit | 20 dB or more | 25.0 dB | ss_cold | met |
| filter loop phase margin | 45 deg or more | 11.0 deg (53.0 at tt) | ss_cold | missed |
| buffer phase margin | 45 deg or more | 69.2 deg | ff_hot | met |
| test-source loop phase margin | 45 deg or more | 64.7 deg | ff_cold | met |
| bias start-up | 15 us or less | 9.05 us | ss_cold | met |
| enable settling | 10 us or less | 3.46 us | ss_hot | met |
| model cutoff error | -5 to 5% | | | not built |
| logic bench, reset test, flow slack and routing | 0 failures, 0 ns slack | | | not built |

Every row not met, and every part not built, is listed in signoff/pending,
which CI prints.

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

## 4 Modes

The mode logic decodes EN and TM as follows.

| EN | TM1 TM0 | Mode | Buffers follow |
|---|---|---|---|
| 0 | x x | power-down | off, high impedance |
| 1 | 0 0 or 1 1 | normal | XP, XN |
| 1 | 0 1 | offset, inputs shunted to VCM | VOA, VOB |
| 1 | 1 0 | injection, 10 uA into OTRA input n | VOA, VOB |

## 5 Running

The project needs `signoff`, the project's sign-off tool, with ngspice and
the sky130A PDK under `$PDK_ROOT`. Only a SIGNOFF PASS verdict of `signoff
run` is signed off; SIGNOFF OPEN means that everything still failing is on
the pending list.

| Command | What it does |
|---|---|
| `make function` | the main job: the whole filter from power-up at typical, with the 200 kHz and 10 MHz tones |
| `make test` | the tests that CI runs: `signoff run` on every configuration in signoff/, the Python tests, and a print of signoff/pending |
| `make crossings` | each block's shortest bench and the filter's loop and ac benches at ss_cold and at the three crossings of runs/crossings.toml, three runs at a time (`CROSSING_JOBS`), recorded in runs/crossings.txt |

`.ci/run` installs its packages, checks the tools and calls `make test`.

## 6 Contents

| Folder | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit a block |
| bench/ | ngspice decks, one a bench, and loop.py, which writes the loop bench's probed OTRA from circuit/otra.sp |
| rtl/ | mode_ctrl.sv, the mode decoder that mode_logic.sp implements |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | the OTRA first cut, the design review and the design notes |
| runs/ | the crossing configuration and recorded results of runs outside CI |
| tests/ | pytest tests of the Python benches, with their cases in tests/cases/ |
