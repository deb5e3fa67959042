rodotra design review
=====================

1 Scope
-------

The plan was reviewed twice before design work, by readers who had only the
specification and the plan. The change that took the OTRA over the corners
was reviewed once more, by a reader who had the specification, the plan and
a page on the changed design with its netlists and figures. Each finding below is a failing case worked
through the plan by hand. The table gives the fix that the design carries,
or the reason for none, and the test or run that covers the case. The state
column says whether that test has run on the first-cut schematics.

2 First review
--------------

The first review found eleven faults, and the plan was corrected for each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run
   * - 1
     - Standard devices at ss_cold and 1.62 V: Vtn + \|Vtp\| of 1.68 to 1.80 V
       puts every self-biased stack below threshold, Rin grows 30 times and
       the cutoff falls below 1 MHz.
     - serious
     - Self-biased stacks, buffer input pairs and mid-supply switches use
       nfet_01v8_lvt and pfet_01v8_lvt, with an overdrive sum of 0.2 V or
       more at ss_cold.
     - otra_block at ss_cold (rows otra_overdrive, otra_input_bias), ac at
       ss_cold
     - yes
   * - 2
     - Buffer input pairs at ss_cold: standard pairs leave 0.56 to 0.88 V
       with neither pair on, where X and VOA sit.
     - serious
     - Low-threshold input pairs whose ranges overlap at ss_cold. The NMOS
       pair later became a small standard-threshold pair to hold the
       buffer's input capacitance over the swing of X (design notes, entry
       2.9). The follower error at ss_cold over 0.35 V to VDD - 0.35 V is
       0.30 mV (CI run of commit 475eedd), so no dead zone remains.
     - buffer_follow from 0.35 V to VDD - 0.35 V at tt, ss_cold and ff_hot
       (row buffer_follow_error); ac at every corner
     - yes
   * - 3
     - Mid-supply switches: a standard gate at 0.81 to 1.01 V is off at
       ss_cold; in series with R2 it moves the cutoff to 0.32 MHz.
     - serious
     - The input tie is a shunt at the pin end of R2, never in series;
       low-threshold gates for the shunts and the buffer select.
     - switch_ron from 0.3 to 1.3 V at tt, ss_cold and ff_hot (rows
       switch_shunt_ron, switch_select_ron, switch_inject_ron, switch_x_load)
     - yes
   * - 4
     - Cutoff placement: without the -40 C term of the resistor, ff_cold
       reaches 2.62 to 2.65 MHz from the passives alone.
     - serious
     - Typical cutoff placed at 1.91 MHz; ac prints the passive-only cutoff
       and the OTRA shift of its corner.
     - ac at every corner (row cutoff)
     - yes
   * - 5
     - Core current spreads about 130 times over the corners; with a loose
       Rm·f floor the cutoff drops 5 to 13% at ss_hot and the margin falls to
       40 deg at ff_hot.
     - serious
     - Rm·f and crossover windows around typical, Ro 20 to 35 kOhm; tracking
       sizes or a header set by a bias replica.
     - otra_block and loop at every corner; function at ss_cold and ss_hot
     - yes, open: the loop margin is 11 deg at ss_cold and 39 deg at ss_hot
   * - 6
     - A probe in one half reads (T/2)/(1 + T/2), so a 27 deg loop reads
       65 deg.
     - serious
     - The loop bench breaks both OTRA outputs at once, in antiphase and in
       phase.
     - loop at every corner; a copy with the Miller capacitors halved read
       32.7 deg against 53.0 deg (loop at tt, one run outside CI); the
       cross-check with an OTRA-output step is not run yet
     - partly
   * - 7
     - Rm was ambiguous by a factor of 2 and Ro was missing from the model.
     - serious
     - Rm is the half-circuit differential transresistance; otra_block
       drives antiphase currents. The model takes Ro.
     - otra_block (Rm, Rin, Ro); the model bench is not built yet
     - partly
   * - 8
     - VOA - VOB is (1 + R1/Rin) times the OTRA's input offset; small
       devices reach 280 mV sigma and break the injection readings.
     - serious
     - Gain stated; Rin 3.5 kOhm or more; input-cell and first-stage
       devices 12 um2 or more.
     - offset, 40 samples at tt, rows otra_offset and inject_mismatch
     - yes, met after the corner change: 34.7 mV sigma
   * - 9
     - Noise: Rin of 1 to 3 kOhm and 70% cancellation give 130 to 220 uVrms
       from the input cells alone.
     - minor
     - Rin 3.5 to 4.5 kOhm, cancellation 35% or less, gm1·Rin of 3 or more.
     - noise at every corner (stretch row); otra_block prints the
       cancellation (row otra_cancel)
     - yes, open: 191 uVrms at tt
   * - 10
     - Above the loop crossover X falls only to about -19 dB, so a 20 to
       100 MHz blocker is rejected by less than 20 dB.
     - minor
     - Buffer closed-loop bandwidth of 20 to 40 MHz; ac prints the worst
       rejection from 10 to 100 MHz.
     - ac at every corner, buffer_follow (row buffer_bandwidth)
     - yes
   * - 11
     - A floating TM at VDD/2 with EN low draws about 50 uA in a plain
       input inverter at ff_hot.
     - minor
     - TM enters only NAND gates that EN low cuts.
     - powerdown with TM at VDD/2 through 100 kOhm; logic_leak (row
       logic_tm_floating)
     - yes

3 Second review
---------------

The second review read the plan and the specification again and found five
further cases. All five held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run
   * - 12
     - With EN tied high through a supply ramp, a reference stuck at zero
       current settles on its leakage and passes the start-up time row.
     - serious
     - The start-up needs no EN edge. The startup bench ties EN to the
       ramping supply, and the final reference current must lie in a band
       that only a running reference reaches.
     - startup at every corner (rows bias_startup and bias_level)
     - yes
   * - 13
     - An unstable common-mode loop of the OTRA passes every row, because
       the differential outputs cancel it.
     - serious
     - loop.pm_deg is the lower of the differential and common-mode
       margins; a common-mode loop whose gain stays below 1 counts as
       stable and its peak is printed.
     - loop at every corner (row filter_loop_margin)
     - yes
   * - 14
     - The normal-mode mismatch run cannot see the OTRA's offset, which can
       push VOA out of its linear range in injection mode.
     - serious
     - Each offset sample also reads TM = 01 and TM = 10.
     - offset, 40 samples (rows otra_offset and inject_mismatch)
     - yes, met after the corner change: 34.7 mV sigma
   * - 15
     - With equal inputs, enable.settle_us reads near zero however slowly the
       buffers and the OTRA start.
     - minor
     - A 100 mV input is applied, and the settling time is the latest of
       OUTP - OUTN, OUTP, OUTN, VOA and VOB; the final output is checked
       against the input.
     - enable at every corner (rows enable_settle and enable_final)
     - yes
   * - 16
     - The stock flow buffers input ports and may map TM into cells with an
       inner inverter, which then conduct with TM floating.
     - minor
     - One NAND2 with EN per TM pin; the flow must keep it and must not
       buffer the input ports. The floating-TM case is part of
       powerdown.idd_ua.
     - powerdown at every corner; the flow is not built yet
     - partly

4 Review of the corner change
-----------------------------

The reader worked headroom at ss_cold, the common-mode loop, start-up from a
ramp with EN tied to the supply, class-AB current peaks on the core supply
and the supply current at ff_hot, with its own ngspice fixtures on the kit
models and stand-ins for the blocks outside the OTRA. Headroom (thinnest
stack 0.226 V at ss_cold, stage 3), the common-mode loop (peak -21.7 to
-29.2 dB), start-up and the current peaks (8.5% and 1.1 mV of core-rail
droop at ss_cold for a full-rail input step) came out sound. Three faults
were reported.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run
   * - 17
     - The self-biased core draws 1.9 to 2.1 mA at ff_hot (1.98 V, 85 C), so
       the whole filter draws about 2.7 mA there, above the 2.5 mA that the
       specification sets at typical.
     - minor
     - None in the circuit. A cap from the bias reference cannot act at
       ff_hot without acting at tt, because the reference current itself is
       1.5 times its typical value there (bias_block). The maximum is stated
       in the datasheet and held by the row supply_max.
     - supply at every corner (row supply_max)
     - yes
   * - 18
     - The plan's OTRA windows are missed at the corners: crossover 35.9 to
       148.9 MHz against 71.7 MHz at tt, Rm·f +72% at ss_cold, Ro 15 to
       70 kOhm. The slowest crossing (ss, 27 C, low RC) keeps 48.8 deg.
     - minor
     - The windows stood for the OTRA's share of the cutoff and for the
       margin, which are judged directly. The shift stays within -4.6 to
       -6.4% against -4.9% at tt, and the margin is 67.9 deg or more at the
       five corners. The windows stay at tt only (rows otra_rmf, otra_ro,
       filter_crossover).
     - ac and loop at the five corners and the crossings
     - yes
   * - 19
     - Every core NMOS has its body on the footed rail bes, which in SKY130
       is the substrate, so the drawn core would short bes to vss and fail
       LVS.
     - minor
     - The footer is dropped, so the core's NMOS have source and body on
       vss. The header alone gates the core and is a high-threshold device
       to hold the power-down leakage (0.090 uA at ff_hot).
     - LVS of the drawn core (signoff/otra_core.toml); powerdown at every
       corner
     - yes


5 Review of the band-pass output and the cutoff code
----------------------------------------------------

The plan's extension (band-pass output, cutoff code, the remaining layouts
and the noise row) was reviewed by one reader who had the specification,
the plan, the built netlists and the figures of the CI run of the built
filter. The reader worked by hand and ran no simulation. Five faults were
reported, and the plan was corrected for each before the arrays were
designed. Found sound were the band-pass swing within the buffer's input
range, the select's load on VOA, a loop crossover that does not depend on
the code, the feasibility of the range and step with about 16 fixed units,
and floating BP and FC pins behind EN-gated gates.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run
   * - 20
     - A capacitor array leaves every open segment's floating bottom node
       on x. With switches sized for a 200 MHz pole, x would carry about
       186 fF at code 0 and Q fall to about 0.66.
     - serious
     - Switch widths follow their segment and are not sized for a pole,
       because the fixed units carry the loop's high-frequency path. The
       default code is placed with its real load on x. The load is printed
       at code 0 and at the default code, and Q is held at every code.
     - trim at the five corners (rows trim_q, trim_range_low,
       trim_range_high, trim_step); ac, step and loop at codes 0 and 15
       (rows peaking_code_ends, overshoot_code_ends,
       filter_loop_margin_code_ends)
     - yes
   * - 21
     - At ss with low RC the rejection from 10 to 100 MHz is 15.6 dB, and a
       larger C does not lift it, because the worst point lies above the
       loop crossover on a floor that holds no C.
     - serious
     - No claim that the code lifts it. The crossing stays listed, and the
       rejection is printed at codes 0 and 15. It is 16.4, 15.9 and
       15.2 dB at codes 0, 8 and 15 with every block drawn
       (runs/crossings.txt, commit 573a2d8).
     - make crossings, ac at codes 0, 8 and 15 (runs/crossings.txt)
     - yes
   * - 22
     - A best code searched at each corner assumes a new search at every
       temperature. A code found once at 27 C drifts about 4% to the ends
       of the temperature range, and about 7% with the step.
     - serious
     - Two rows: the best code of the corner within 3%, and the code found
       at 27 C at the corner's process and supply within 8% at the corner's
       temperature. The datasheet gives a one-tone search at 27 C.
     - trim at the five corners (rows trim_resolution, trim_temperature)
     - yes
   * - 23
     - The load on x lowers the low-pass −3 dB point below the natural
       frequency but not the band-pass centre, and band-pass mode opens the
       X-side select, so the band-pass figures differ from the plan's
       ideal ones.
     - minor
     - Rows of their own for the band-pass centre, centre gain and gain at
       1 kHz at every corner. Q below 0.707 and the OTRA's shift together
       put the gap at 4 to 5%, so each array connects a band-pass unit of
       about 1.38 units in band-pass mode, sized to centre the band-pass
       spread over the corners and crossings in its window.
     - bandpass at the five corners (rows bandpass_centre, bandpass_gain,
       bandpass_low_frequency); loop in band-pass mode (row
       bandpass_loop_margin); trim prints the centre at every code
     - yes
   * - 24
     - Doubling gm1 at the same current at most halves the first stage's
       noise power, which leaves about 157 uVrms at tt and 180 uVrms at
       ss_hot against the 150 uVrms stretch row, and the supply row leaves
       0.21 mA at ff_hot.
     - minor (stretch row)
     - The plan no longer promises the stretch row. It stays listed as
       missed with its best figure until a route that raises Rin or cuts
       the first stage's share without current is shown.
     - noise at tt and ss_hot
     - yes
   * - 25
     - Found in mismatch runs, not by review: tail-less gain stages leave
       each output's common mode to matching; at ss_cold mismatch moves
       the next stage's bias.
     - serious
     - Diode and cross-connected PMOS stage loads.
     - mismatch, 120 samples
     - yes
