rodotra design notes
====================

Each entry is a failure met while the schematics were brought up, taken
over the corners and drawn, with its cause and the fix that the netlists
and layout scripts now carry. Figures in sections 1 to 7 are from
simulation of the schematics, with the OTRA core extracted from its layout
in every filter run made after the core was drawn (commit efee2eb), as in
entries 1.11 to 1.14, 5.3 and section 7. Figures in section 8 come from
runs with the blocks drawn so far extracted from their layouts. Where an
entry names a bench, the figure comes from a ``signoff sim`` run of that
bench. The other figures come from side runs while the block was designed
(sweeps, slew, mismatch fixtures, one block scaled at a time), whose decks
are not kept in the project.

1 OTRA
------

1.1 Right-half-plane Miller zero
   The first Miller resistor of 1.6 kOhm sat far below 1/gm2 (14 kOhm), so
   the zero of the Miller path fell near 8 MHz in the right half plane and the
   filter loop crossed at 350 MHz with negative margin. The second stage now
   runs 34 uA a branch (195 uS) and the resistor is 3 kOhm, which keeps the
   zero out of band.

1.2 Transresistance-bandwidth six times the budget
   With 0.45 pF of Miller capacitance the third stage's gain of 9 multiplied
   Rm·f to 1.3e13 Ohm·Hz, and the loop crossed far above 100 MHz. The Miller
   capacitor is now 1.35 pF, the first stage has half its W/L at the same area,
   and the third stage uses L = 0.18 um so that Ro is about 30 kOhm. Rm·f is
   2.45e12 Ohm·Hz at tt (otra_block).

1.3 Input pole inside the loop
   Input-cell devices of 12 um2 each would put about 1.3 pF on each input
   node, a pole near 25 MHz against a 45 to 60 MHz crossover. The cells use
   minimum-width long devices and the inverter pair is shorter, which leaves
   about 0.4 pF on the node. The price was the OTRA's offset, 61.6 mV sigma
   at VOA - VOB over 40 samples (offset, tt) against the 40 mV budget, which
   entry 1.7 takes up.

1.4 First-stage output below the next trip point
   With 7 um loads the first stage settled at 0.76 V, below the trip point
   of the second stage. Loads of 9 um bring it to 0.82 V.

1.5 Header drop
   A 60 um header dropped 31 mV at 0.6 mA, which the self-biased stacks take
   out of their overdrive. The header is 120 um wide.

1.6 Loop margin at the slow corners
   The self-biased core drew 157 uA at ss_cold against 596 uA at tt, and the
   filter loop's margin fell to 11.0 deg there (39.1 deg at ss_hot). Side runs
   of the loop and ac benches that doubled one stage's widths at a time
   located the cause. Doubling stage 1 or stage 3 alone raised the crossover
   and left the loop unstable at ss_cold (-50 and -43 deg), and doubling the
   input cells cut the crossover to 15 MHz. Doubling stage 2 alone gave
   61 deg, so the split pole of the Miller stage, which follows gm2, was the
   one that fell below the crossover at low current. A bias that sets the
   core current cannot help there, because at ss_cold the core is already
   below any useful set current with the header fully on. The fix holds the
   loop at the lowest current instead. Stage 2 is three times wider
   (620 uS at tt), stage 3 twice as wide with 30% longer channels, and the
   Miller resistor is 5 kOhm, which puts the zero in the left half plane
   near 34 MHz. The margin is 67.9 deg at ss_cold and 71.5 deg at tt
   (loop, commit 14e41e0).

1.7 OTRA offset
   At VOA - VOB the input-referred offset is multiplied by 1 + R1/Rin, about
   14. Side runs of a 40-sample mismatch fixture (otra_bias with the output
   difference printed), each with one device group made 16 times larger,
   split the 64.5 mV sigma of the first cut as follows: inverter-pair PMOS
   41 mV, first-stage PMOS loads 35 mV, inverter-pair NMOS 21 mV,
   first-stage NMOS 20 mV and the class-AB cells about 21 mV. The PMOS lead
   because their Avt is twice the NMOS one. The inverter pair and the
   stage-1 loads now have four times their area and the cells twice, at the
   same W/L, which the margin of entry 1.6 pays for. The offset bench gives
   34.7 mV sigma over 40 samples (commit 14e41e0).

1.8 Cutoff moved with the OTRA
   The stronger OTRA shifts the cutoff by -4.9% at tt against -6.6% before,
   and the cutoff rose to 1.945 MHz. The resistor unit is 82.1 um long
   (27.1 kOhm), which brings it back to 1.912 MHz.

1.9 Core NMOS bodies on the footed rail
   The core's NMOS had their bodies on the footer's switched rail, which in
   SKY130 is the substrate, so a drawn core would have shorted that rail to
   vss through its guard ring. The footer is gone and the core's NMOS sit
   on vss with the substrate as body. The footer's stacking had held the
   power-down leakage down, and with a standard-threshold header alone
   powerdown read 1.89 uA at ff_hot against 2 uA. The header is
   pfet_01v8_hvt, and powerdown reads 0.090 uA there.

1.10 Stopband at the slow, low-RC crossing
   At ss, 27 C and 1.62 V with low resistors and capacitors (make
   crossings), the worst rejection from 10 to 100 MHz is 15.6 dB against
   the 20 dB that the five corners meet. The cutoff sits at 2.54 MHz there,
   so an ideal OTRA would give only 23.6 dB at 10 MHz, and the response
   peaks at 30 to 40 MHz, where the slow OTRA's loop gain has faded and X
   rises towards the floor that Rin (6.5 kOhm) and the low R2 set. Side runs
   of the loop and ac benches at that crossing tried three changes. A
   5.6 kOhm Miller resistor gave 16.7 dB but a 84.7 MHz crossover at tt,
   outside its 40 to 80 MHz window. A 0.2 or 0.4 pF MIM capacitor on each
   OTRA input gave 14.7 and 13.9 dB, with less margin. Buffer Miller
   capacitors of 2.15 pF gave 16.7 dB. None reaches 20 dB, and the design is
   unchanged. The miss stays listed with its best figure.

1.11 OTRA offset at a second seed
   In band-pass mode the OTRA's output offset is the DC level of OUTP -
   OUTN. The otra_offset row (40 mV sigma at VOA - VOB, 40 samples at tt)
   read 32.8 mV with the CI seed but 39.9 mV with a second seed, so the row
   was met by the draw. The sizing followed the split of entry 1.7, in
   which the inverter pair led. The inverter pair now has about
   three (NMOS) and four (PMOS) times its area at the same W/L, the
   class-AB PMOS twice theirs, the first-stage inputs 1.5 times and the
   first-stage loads six times, and the layout draws each gain stage as two
   common-centroid halves. The OTRA offset is 23.1 mV sigma with seed 0
   and 24.5 mV with seed 2 (runs/otra_offset.txt, commit 45147b1). In the
   same record the extracted wiring of each net and its mirror differs by
   0.4% on the inputs, 1.7% on g1 and g2, 3.1% on h1 and h2 and 2.6% on
   the first-stage mirror nodes, against 24 to 27% on g, h and d1 in the
   first drawn core; the third stage's d3a and d3b differ by 5.9%.

1.12 Loop margin lost to the larger first stage
   The larger inverter pair and first stage put more capacitance on the
   input nodes and the first-stage outputs. With the first-stage loads at
   2.2 times their area, the margin at ss_cold fell from 67.2 to 52.8 deg,
   51.3 deg at code 0 (loop, side run). The loads are now six times their
   first area at 1.6 times their W/L, and the first stage 1.6 times wider.
   The loads' 4.3 pF put the mirror pole near 8 MHz, where it halves the
   loop gain of the signal path through that side, and the margin at
   ss_cold is 59.4 deg, 57.9 deg at code 0 (loop, commit 2af7a43).

1.13 Cutoff moved with the larger OTRA
   The larger OTRA shifts the cutoff by -2.3% from the passive value at tt,
   against -4.3% before, and the default code's cutoff rose to 1.943 MHz
   (ac, side run). The resistor unit is 84.6 um long (27.9 kOhm), which
   brings it back to 1.912 MHz.

1.14 Loop margin at the slow, low-RC crossing
   After entries 1.11 to 1.13, make crossings (commit 27ac5a6) gave a loop
   margin of 46.6 deg at the default code at ss, 27 C and 1.62 V with low
   resistors and capacitors, 44.2 deg at code 0 and 42.9 deg in band-pass
   mode at code 0, against 51.2 deg before the OTRA was enlarged. Side runs
   of the loop bench at that crossing with the Miller resistor at 6.0, 6.5
   and 7.0 kOhm gave 50.2, 52.9 and 55.4 deg at code 0, and the crossover
   at tt moved to 63.4, 68.9 and 74.7 MHz. The resistor is 6.5 kOhm, which
   keeps the crossover at tt inside its 40 to 80 MHz window with room for
   the wiring that the remaining layouts will add. The worst rejection from
   10 to 100 MHz at that crossing rose from 14.4 to 16.6 dB with it.

1.15 Gain-stage bias resting on matching
   Each gain stage was two tail-less cells with a PMOS mirror load, and
   nothing but matching set the common mode of its outputs, since the
   OTRA's common-mode loop has a gain below unity. A stage's mismatch times
   its gain moved the bias of the next stage. The mismatch bench (40
   samples a setting, every analog block extracted, commit 49eaca6) gave a
   loop margin under 45 deg in 20 samples at ss_cold, 2 at ss_hot and 14
   at typical devices, 1.62 V and -40 C, down to -178 deg. The cutoff left
   the window in 9, 7 and 4 samples, down to 0.676 MHz, and the overshoot
   exceeded 10% in 7, 2 and 6 samples, up to 246%. Side runs of the OTRA
   with R1 feedback (schematic core, 40 samples at ss_cold) put g between
   0.32 and 0.90 V against 0.675 V without mismatch, with sigmas of 158,
   207 and 134 mV on g, h and VOA, and the core current ran from 228 to
   966 uA.

   Each stage output now carries a diode-connected PMOS and a
   cross-connected one driven by the other output, scaled copies of the
   stage's load: 5% of its W/L at half its L in stage 1, 10% in stage 2
   and 15% each in stage 3. The output mirror is narrower by their share,
   so each stage keeps its matched operating point and current. The same
   side runs give sigmas of 12, 25 and 34 mV on g, h and VOA at ss_cold,
   and a core current from 261 to 409 uA.

   Two other forms were run first, on the schematic core with the drawn
   core's wiring (side runs of the loop, ac, noise and supply benches).
   NMOS diodes on g and h, which set the next stage's current by a mirror
   ratio, held g within 12 mV sigma but moved the crossover at ss_cold
   from 30.7 to 21.2 MHz and the worst rejection there to 21.9 dB, since
   their long channels do not track the 0.23 um third stage over the
   corners. An inverter-type load on the outputs held VOA within 15 mV
   sigma but added about 0.1 mA at ff_hot, which took supply_max to
   2.99 mA.

   The output mirrors' smaller share costs the signal path 4% of gm1 and
   15% of gm3, and with the 1.35 pF Miller capacitors the first signoff
   run of the whole filter with the loads (every block extracted) read
   Rm·f at 4.06e12 Ohm·Hz at tt against 5.23e12, a crossover of 48.4 MHz,
   a code-15 range of 1.3793 at ff_hot against the 1.38 row, and 20.6 dB of
   rejection at ff, 85 C and 1.62 V. Side runs at 7.5 and 8.5 kOhm of
   Miller resistor raised the crossover and the rejection but left the
   range, which follows Rm·f at the cutoff. The Miller capacitors are now
   1.1 pF and the resistors 8.0 kOhm, which keep Rz·Cc and so the zero
   row of otra_comp, and the side runs give a range of 1.3837 at ff_hot.

   The CI run of commit 0bc764b (every block extracted, the circuits of
   573a2d8) meets every mismatch row: the loop margin is 61.6 deg or more over the 120 samples,
   the cutoff 1.433 to 1.535 MHz at the slow corners and 1.961 to
   1.975 MHz at typical devices, 1.62 V and -40 C, and the overshoot
   3.80% or less. The code-15 range is 1.3843 at ff_hot, the supply
   current 1.60 mA at tt and 2.90 mA at ff_hot, the output offset sigma
   2.38 mV and the OTRA offset sigma 22.0 mV, and the loop crosses at
   60.7 MHz at tt. The common-mode groups drawn between the halves left
   the paired nets' wiring up to 14.2% apart (d3), against 5.9% before;
   no row moved with it, and the lighter nets have not been padded.

   The single output current of otra_block and of the model's block run
   now has an antiphase partner on vob, so Ro is the differential output
   resistance of one half. A single current also sees the far lower
   common-mode resistance of the third stage's load.

2 Output buffer
---------------

2.1 Mirror pole
   The bottom mirror's large gate area put a pole near 10 MHz and cut the
   margin to 50 deg. Its area is 45 um2, and the margin is 71 deg
   (buffer_loop, tt).

2.2 Input capacitance
   With the NMOS pair's body on vss, the tail followed the input only 80% of
   the way and the input showed 63 fF. The body is tied to the tail, which
   needs an isolated p-well in the layout, and the input shows 30 fF
   (buffer_follow, tt).

2.3 PMOS tail near triode at ss_cold
   The PMOS tail came close to triode at ss_cold mid-supply and the input
   capacitance rose to 40 fF. A 120/2 tail and an L = 0.5 pair, which lowers
   \|Vt\| by 40 mV, give 30 fF.

2.4 Class-AB stacks out of headroom
   Standard-threshold two-diode stacks needed about 1.6 V at ss_cold and the
   quiescent current fell to 70 uA. The stacks use low-threshold devices with
   the PMOS bodies on their sources. The PMOS-side stack still leaves only
   75 mV across its current source at ss_cold, where the quiescent current
   is about 100 uA.

2.5 Follower error at 0.35 V, ff_hot
   The top sources went into triode (4.8 mV error). An L = 1 output PMOS and
   wider cascodes bring the error to 0.4 mV.

2.6 Falling slew
   Falling slew was 2.8 V/us, set by the top sources over the Miller
   capacitance. The top sources carry 25 uA, which gives 5.2 V/us.

2.7 Power-down leakage
   The low-threshold class-AB PMOS leaked 56 nA at ff_hot with the full
   supply across it. A halved W/L and a reference fed from the input
   diode's mirror bring it to 36 nA.

2.8 Systematic offset
   Unequal drain voltages on the NMOS pair and the top sources gave 0.6 mV.
   A 36 um floating PMOS levels them.

2.9 Input capacitance over the swing of x
   The node x swings from VDD/2 - 0.3 V to VDD/2 + 0.3 V, which is the
   input common-mode range of VDD/2 ± 0.2 V plus a 400 mVpp differential
   signal. At ss_cold the first cut showed 30 fF at VDD/2 but 145.5 fF at
   0.51 V and 143 fF at 1.11 V (buffer_follow, cin_worst_ff), against the
   buffer's 40 fF share of the 100 fF that x may carry. Near either end one
   pair's tail leaves saturation, so that pair's source stops following the
   input and its gate charge (Cgg of 170 fF for each NMOS device and 200 fF
   for each PMOS device) is no longer bootstrapped. The two pairs need about
   1.24 V of the 1.62 V supply at ss_cold, so no sizing keeps both on over
   the whole swing.

   The runs below were made with a buffer_follow variant that prints the
   capacitance at every 25 mV step and the follower error at fixed levels.
   The capacitance is the worst over the swing at ss_cold, and the follower
   error is the worst from 0.35 V to VDD - 0.35 V at ss_cold. Runs 1 to 10
   carried the first cut's wire loads on tn and tp.

   .. list-table::
      :header-rows: 1
      :widths: 5 40 20 12 23

      * - Run
        - Change
        - Input capacitance
        - Follower error
        - Note
      * - 1
        - first cut: low-threshold NMOS pair 40/1 with its well on tn,
          PMOS pair 200/0.5 with its well on tp
        - 145.5 fF at 0.51 V
        - 0.55 mV
        -
      * - 2
        - both wells on inn
        - 40.8 fF at 0.51 V
        - 10.0 mV
        - NMOS pair in triode at VDD - 0.35 V
      * - 3
        - run 2 with a 300/0.5 output PMOS
        - 41.0 fF
        - 319 mV
        - the replica no longer matches the output device; 18.5 MHz at tt
      * - 4
        - run 2 with a standard-threshold NMOS pair 40/1
        - 90.9 fF at 0.51 V
        - 1.42 mV
        -
      * - 5
        - run 2 with a low-threshold NMOS pair 30/1.5
        - 50.2 fF at 0.51 V
        - 9.1 mV
        -
      * - 6
        - run 2 with a PMOS pair 100/0.5
        - 36.8 fF at 0.51 V
        - 10.5 mV
        -
      * - 7
        - run 6 with a standard-threshold NMOS pair 20/0.5
        - 41.4 fF at 0.51 V
        - 0.72 mV
        - 18.2 MHz at ss_cold
      * - 8
        - run 6 with a standard-threshold NMOS pair 12/0.5
        - 33.0 fF at 0.51 V
        - 0.65 mV
        - 18.5 MHz at tt, below the 20 MHz row
      * - 9
        - run 8 with 1.9 pF Miller capacitors
        - 30.0 fF at 0.51 V
        - 0.65 mV
        - 24.1 MHz at tt; 0.7 uA in each NMOS source junction at ff_hot
      * - 10
        - run 9 with the NMOS well back on tn
        - 38.6 fF at 0.585 V
        - 0.30 mV
        -
      * - 11
        - run 10 with an NMOS pair 10/0.5, and the well loads moved to inn
        - 34.6 fF at 0.585 V
        - 0.30 mV
        - kept

   A well tied to inn, which is the output in use, keeps the gate-to-well
   charge bootstrapped where the tail has left saturation. On the PMOS pair
   the source junction is then forward biased by Vsg, at most 0.46 V at
   ss_cold, and it draws 4.4 nA at most (ss_hot). On the NMOS pair the
   forward bias is Vgs, and the junction draws 0.7 uA a device at ff_hot
   (run 9). The lateral NPN that would collect part of that current into
   the pair's drains is not in the models, so run 9 was not kept. The
   lowered NMOS threshold also lifts tn to within 30 mV of gp at VDD - 0.35
   V, where the NMOS pair works alone, and the follower error reaches 10 mV
   (runs 2, 5 and 6). The NMOS pair therefore keeps its well on tn and is
   made small, so that little gate charge is left unbootstrapped where it
   fades. The smaller pairs lower the loop's gain-bandwidth, which the
   1.9 pF Miller capacitors restore.

   The kept design gives the figures below (``signoff sim`` of each bench
   at the corners of its rows, and of the filter benches at tt).

   .. list-table::
      :header-rows: 1
      :widths: 40 20 40

      * - Row
        - Limit
        - Figure
      * - buffer_input_cap_range
        - 40 fF or less
        - 27.0 fF (tt), 34.6 fF (ss_cold), 11.6 fF (ff_hot)
      * - buffer_follow_error
        - 5 mV or less
        - 0.13 mV (tt), 0.30 mV (ss_cold), 0.31 mV (ff_hot)
      * - buffer_bandwidth
        - 20 to 40 MHz
        - 25.1 MHz (tt)
      * - buffer_margin
        - 45 deg or more
        - 70.9 deg (ff_hot) to 74.4 deg (ss_hot)
      * - buffer supply current
        - about 0.25 mA
        - 243 uA (tt), 203 uA (ss_cold), 267 uA (ff_hot)
      * - offset, 40 samples
        - 4 mV sigma or less
        - 2.26 mV (1.83 mV before); x carries no OTRA offset at DC, so
          each buffer has 1.6 mV
      * - cutoff, DC gain, peaking, overshoot
        - as the specification
        - 1.919 MHz, -0.0004 dB, 0 dB, 4.4% (tt)
      * - noise (stretch)
        - 150 uVrms or less
        - 197 uVrms (190 uVrms before, tt)

3 Bias reference and test source
--------------------------------

3.1 Start-up current while running
   A pull-up gated by ENB drew 0.5 to 1 uA once the reference ran. Its gate
   is on the cascode bias node, which is at 0 V while the core is dead and
   near 0.9 V once it runs, and the draw is a few nA.

3.2 No kick, no start
   Without the kick device the reference starts from the ramp alone at tt
   (after 34.6 us) and never at ss_cold. The kick device stays, and the
   startup bench reads a dead reference as a failure (row bias_level).

3.3 Reference mismatch
   The core pair and output mirrors were too small for 5% (7.3% sigma). The
   core NMOS is 8/4, the PMOS 16/4 and the output mirror bottoms L = 4, which
   gives 3.7% over 10 samples.

3.4 Test source margin
   The mirror node's pole sat near 3 MHz because a quarter-size diode drove
   0.9 pF of gate, and the margin was 26 deg. A full-size diode, a 0.6 uA OTA
   tail and a 1.6 pF capacitor give 62 to 73 deg over the corners.

3.5 OTA gain at ff_hot
   The OTA output sat within 0.12 V of the tail and the input device went
   into triode, so the loop gain fell to 25 dB. A wider NMOS driver lowers the
   OTA output, and the loop gain is 48 to 52 dB.

3.6 Test current leakage when off
   An off low-threshold mirror and cascode stack leaked 1.9 nA into the OTRA
   input at ff_hot. The cascode sources are pulled to ground when disabled.

3.7 Test source compliance at the low supply
   At ff, 85 C and 1.62 V (make crossings) the test current was 3.6% off
   its replica at an output of 1.2 V, against the 2% budget, because the
   cascode of the output mirror fell into triode with 46 mV across it. Side
   runs of source_loop at that crossing tried three changes. Mirror and
   diode at 24/4 gave 2.45%. A wider cascode bias diode (2/3 or 1.5/4), which
   lifts the cascode gate, pushed the mirror itself into triode and gave
   3.9%. Mirror, diode and cascodes at twice their width give 1.90%, with
   the loop margin at 58.5 deg or more (ff_cold lowest). The last is kept,
   and the crossing is a row (source_accuracy_low_supply).

4 Switches and logic
--------------------

4.1 VCM off centre
   A 2/0.15 top switch had 1 kOhm more on-resistance than the bottom one and
   VCM sat 5 mV low. A 4/0.15 top switch centres it within 1 mV.

4.2 Select load on X
   Select gates of 4/5 um on both paths loaded X with 32.9 fF, because the
   off OTRA-side gate's junctions reach X through the closed X-side gate.
   The X side is 4.5/4.5 and the OTRA side PMOS-heavy (3/6), for 31.7 fF.

4.3 Kit cells without junction areas
   Listed as a cell, mode_logic.sp made the kit cells inside it come from the
   kit's plain netlists, which have no junction areas. The mode logic is now
   a level that the benches include, so its kit cells come as extracted from
   the kit's layout.

4.4 Decode mapped to half adders
   The flow's adder map took the XOR and the AND of the decode for two half
   adders (ha_1, one with its sum output left open), which the resizer then
   grew to ha_4 and ha_2. The flow configuration clears ADDER_MAP_FILE, and
   the decode maps to xor2, xnor2, nand2b and nor2b cells.

4.5 Kept TM gates without supplies
   Marked untouchable before the floorplan, the two TM NAND2 cells were
   skipped by the power grid's global connection (ODB-0383), so their supply
   pins would have stayed open. flow/preserve.tcl connects every supply pin
   first and marks the gates and the EN and TM nets afterwards.

4.6 Core too narrow for the power straps
   A 29 um core could not hold the met5 straps of the platform grid at their
   27.2 um pitch (PDN-0185). The die is 60 um square with a 49 um core, at
   about 10% utilization.

4.7 Port buffers on TM
   With the flow's defaults (ports buffered, no untouchable cells) each TM
   pin drove a clkdlybuf4s15_1 input buffer and both NAND2 cells were grown
   to nand2_4, so a floating TM pin would bias a buffer's input at mid
   supply. DONT_BUFFER_PORTS is set, and the flow script fails unless each
   TM pin reaches only the B input of its nand2_1 and EN only the cells that
   synthesis gave it.

4.8 Reset test counted known outputs
   In Icarus 13, $isunknown of a bit-select whose index is an expression
   (outputs[5 - i]) returned 1 for known bits, and the first reset test
   reported unknown outputs that were at their power-down levels. The
   testbench indexes each bit with the loop variable alone.

5 Benches
---------

5.1 Loop gain sign
   The first loop bench read a loop gain that never reached 0 dB, because
   the current-injection ratio had its sign reversed. The returned current
   is the probe current into the OTRA output, so Ti = i/(1 - i).

5.2 Loop margin above 180 deg
   With one Miller capacitor returned to its own side (the planted fault of
   tests/faults), the loop bench printed a margin of 297 deg and the margin
   row passed. The phase is unwrapped from 1 kHz, and this loop crossed with
   its phase at +117 deg. The bench now brings the phase into (-360, 0]
   before it takes the margin, and the same loop reads -68 deg at tt.

5.3 Half-size Miller fault no longer caught
   The planted fault that draws both Miller capacitors at half their area
   was aimed at the crossover row, and with the first OTRA it crossed at
   85.4 MHz against the 80 MHz top of the window. With the larger OTRA of
   entries 1.11 and 1.12 and the 6.5 kOhm Miller resistor of entry 1.14,
   the fault crosses at 77.6 MHz at tt and keeps 51.4 deg at ss_cold (loop,
   on a patched copy), so no row catches it. It stays in signoff/rodotra.toml
   and stands in signoff/pending as a missed case. With the common-mode
   loads and the 1.1 pF, 8.0 kOhm Miller RC of entry 1.15 it crosses at
   67.9 MHz at tt with 56.5 deg (CI run of commit 0bc764b). A
   slipped decimal point in the Miller resistors (2.23 um for 22.3 um)
   takes the margin to 13.3 to 27.3 deg over the corners in the same run
   and is caught by the loop margin row.

6 Model
-------

The model (model/rodotra_model.py) is one half of the filter for a
differential signal, with the OTRA as Rm(s) behind Ro and Rin with its
input capacitance, and the buffers as a fitted transfer. Its bench
(model/model_bench.py, bench model) simulates the blocks, fits the
parameters and runs the filter on transistors in one command. The figures
in this section come from that bench with the OTRA core extracted from its
layout and the other blocks as schematics.

6.1 Rm(s) in one fit
   A single fit of Rm(s) from 1 kHz to 300 MHz with three poles and one
   zero missed the block's response by 5.7% at 40 MHz, where the Miller
   zero and the non-dominant poles shape it. It was also 0.9% off from
   60 kHz to 1 MHz, because a pole-zero doublet near the dominant pole
   lowers the response above it by 0.65%. The dominant pole now comes
   from the gain-bandwidth product between 0.1 and 1 MHz, and the rest of
   the response, Rm(s) (1 + s/p1)/Rm0, is fitted from 0.1 to 300 MHz with
   three zeros and four poles. The worst error is 0.83% at tt.

6.2 Buffer bandwidth and the load on x
   The buffers' transfer was fitted up to 300 MHz with two zeros and three
   poles, and above 100 MHz it settles on a feedthrough floor near -30 dB,
   which the fit could not follow (40% worst error). The capacitance on x
   was fitted up to 20 MHz and read 100 fF, because the buffer's bootstrap
   fades above its bandwidth. The model's cutoff was 1.901 MHz against
   1.923 MHz on transistors at tt (-1.1%). The transfer is now fitted up to
   60 MHz with three zeros and four poles (0.02%), and the capacitance from
   0.1 to 3 MHz (39.6 fF with the select gate), which gives -0.08%.

6.3 Noise of the gain stages
   With the OTRA's input noise taken from the open-loop block as one
   current into n, the model gave 174.4 uVrms against 188.7 uVrms on
   transistors at tt, low from 0.5 MHz up, where the OTRA dominates. The
   gain stages' noise acts on the transresistance and is not a current in
   the input node, so the network at n (R1 in parallel with C1 to x) does
   not divide it as it divides the input cells' noise. A second noise run
   with a noiseless 4 kOhm shunt on each input separates the two parts,
   taken as uncorrelated, and the model gives 188.2 uVrms.

6.4 HD3 from static polynomials
   With the OTRA, buffers and resistor unit as odd polynomials fitted to DC
   sweeps, the model gave -118 dBc at 400 mVpp and tt, while a transient of
   the whole filter gave -101.5 dBc at the outputs and -109.9 dBc at x.
   A transient at 200 mVpp gave -115.7 dBc, 14 dB lower, so the figure is
   distortion and not a numerical floor. The buffers' delay at 200 kHz
   varies with the level of x (10.92 ns at mid supply, 13.8 ns at 0.3 V
   below it), which a DC sweep cannot see. The bench now prints the delay
   and the input capacitance at 200 kHz at 17 levels over ±0.2 V, and the
   model carries the even part of both. The kit's res_high_po has no
   voltage coefficient in ngspice, so the resistor term is zero.

   A fourth-degree fit of the delay over ±0.3 V followed the flat middle of
   the curve poorly (its even part at 0.05 V was a third of the simulated
   one) and gave -98.5 dBc. A sixth-degree fit over ±0.2 V leaves 2 ps of
   residual and gives -103.9 dBc against the transient's -101.5 dBc. At
   ss_cold, where the delay varies most (16.9 ns at mid supply, 18.0 ns
   0.1 V away), the model gives -68.6 dBc against -69.3 dBc. The figures of
   ``make hd3-check`` are in runs/hd3_check.txt.

6.5 Dominant pole near the fit band
   The common-mode loads of entry 1.15 shunt g and h, and Rm at DC fell
   to 238 MOhm at tt and 76 MOhm at ff_hot, which took the dominant pole
   to 40 kHz at ff_hot and 37 kHz at ff_cold. The bench stopped there,
   since the slope band from 0.1 MHz needs the pole below a third of it,
   and the model rows gave no value at the fast corners. The slope is now
   read from 0.2 to 2 MHz, still below the first-stage mirror pole near
   8 MHz. In the first run with the loads, the fit of the rest of Rm(s)
   with three zeros and four poles also put a pole in the right half
   plane at ff_hot; the bench now keeps the better of the fits with three
   and four zeros whose poles are all stable.

7 Cutoff code and band-pass output
----------------------------------

7.1 Range with sixteen fixed units
   The first arrays had 16 fixed units, which gave an ideal span of 31:16.
   At tt the cutoff at code 0 was 0.763 times the default code's and the
   cutoff at code 15 1.374 times, against 0.76 and 1.38 (ac with
   ``--at fc_code``, side run). The open segments' load on x and the
   OTRA's shift, which grows with frequency, take about 4% off the span.
   Fifteen fixed units widen the ideal span to 30:15, and the range was
   0.755 and 1.399 at tt (trim) on the schematics. Entry 8.15 takes one
   more away, once the drawn array's load on x was known.

7.2 Band-pass centre above the window
   With plain arrays the band-pass centre at the default code reached
   2.744 MHz at ff_cold, where the low-pass cutoff is 2.632 MHz (trim,
   commit 5d35a69). The OTRA's finite transresistance lowers the low-pass
   −3 dB point by 4 to 5% but leaves the band-pass centre at the network's
   natural frequency, so the two outputs cannot share the 1.4 to 2.7 MHz
   window from one placement. Each array now holds one more unit that sel
   connects in band-pass mode only. The centre is 2.631 MHz at ff_cold and
   1.439 MHz at ss_hot (bandpass, commit af7adcd). Entry 7.6 resized that
   unit for the crossings.

7.3 Q read from the phase at x
   The trim bench first took Q as the gain of x at the −90 deg point of its
   phase over its DC gain. It read 0.664 at the default code and 0.641 at
   code 15 at tt, against about 0.69 that the load on x allows. The OTRA's
   finite transresistance adds a zero to the response at x, so the phase
   passes −90 deg away from the natural frequency. Q is now read as centre
   over −3 dB bandwidth of the band-pass response that the OTRA outputs
   carry in low-pass mode, which holds 0.684 to 0.709 over the codes and
   corners.

7.4 Segment switches too narrow for the larger OTRA
   The switches were first drawn at half their present widths, from
   0.5/1.0 um for one unit to 4/8 um for eight, to take load off x. With
   the larger OTRA of entry 1.11 the largest step at ss_cold read 6.07%
   against the 6% row (trim, side run), because the switches' resistance
   at code 15 is what narrows the top step. The switches are now twice as
   wide, 1/2 um to 8/16 um, and the largest step is 5.84% at ss_cold
   (runs/code_table.txt, commit a4a4071).

7.5 Run time of the trim search
   The trim bench runs 48 AC sweeps in one ngspice session: every code in
   low-pass and band-pass mode at the corner, then every code in low-pass
   mode at 27 C, and a second short deck for the load on x. It took about
   85 s a corner on one core with nothing else running in side runs, and 46
   to 62 s a corner in the CI run of commit 3c3273e (from the first to the
   last file of its run folder).

7.6 Band-pass centre at the crossings
   With a band-pass unit of one unit, make crossings (commit 27ac5a6) put
   the band-pass centre at the default code at 2.735 MHz at ss, 27 C and
   1.62 V with low RC, over the 2.7 MHz top, while the low end sat at
   1.436 MHz at ff, 27 C with high RC. The spread of 1.90 fits the window's
   1.93 only if it is centred. The band-pass unit is now 7.7 um square,
   about 1.38 units, and side runs of the bandpass bench give 1.413 MHz at
   ff with high RC, 1.419 MHz at ss_hot and 2.675 MHz at ss with low RC.
   With every block drawn the record of commit 74d216f read 2.707 MHz at
   ss with low RC; the record of commit 573a2d8 (runs/crossings.txt) reads
   2.698 MHz there and 1.432 MHz at ff with high RC, inside the window.

7.7 Q at the top codes of the slow, low-RC crossing
   The trim bench at ss, 27 C and 1.62 V with low RC (make crossings,
   commit 27ac5a6) read Q = 0.622 at code 15, where the cutoff is 3.63 MHz
   and the slow OTRA's shift is largest, against the 0.65 row; codes 12 to
   15 were below it. The code that trims that crossing to 2.00 MHz is 1,
   where Q is 0.69. Three side runs of the trim bench at that crossing
   tried to lift it. The 6.5 kOhm Miller resistor of entry 1.14 gave
   0.636. Segment switches at half width gave 0.643, with the largest step
   at that crossing at 5.98%, which entry 7.4 shows passing 6% at ss_cold.
   A piece of 8.46 um of the resistor strip added to R1, and to the test
   source's replica, raised R1/R2 to 2.11 and gave 0.661, with Q = 0.711 at
   the default code at tt. It departs from G2 = 2·G1, which the
   specification sets, and lowers the test current to 9.54 uA at the same
   VREF, so it was not kept. The miss is listed in signoff/pending.


8 Layout
--------

Entries 8.1 to 8.19 were met while the blocks around the OTRA core were
drawn. Their figures come from the blocks' own configurations
(``signoff run signoff/BLOCK.toml``) and from filter benches at tt run with
``signoff sim`` on the extracted blocks, in side runs of each block's first
drawing.

8.1 Contact pitch on the resistor heads
   The Miller resistors' heads first carried their mcon row at the licon
   pitch of 0.34 um, which failed ct.2 in KLayout and mcon.2 in Magic
   (0.19 um spacing). The mcon row now runs at 0.36 um.

8.2 Strap short of a smaller plate
   With the half-size Miller fault applied, an 18.4 um capacitor ended
   below its resistor's upper head, so the straight met3 strap missed the
   bottom plate and LVS found z1 and z2 unmatched. The strap now turns down
   into the plate, so the layout script draws the patched schematic.

8.3 Miller capacitance over-counted in the extraction
   Magic adds the met4-to-met3 overlap inside each MIM capacitor
   (84 aF/um2, 58.5 fF on each 26 um Miller capacitor, 4.3%, and about
   90 fF on each 31 um buffer capacitor, 4.7%), although the capm plate,
   tied to met4, shields met4 from met3 there. With the drawn otra_comp the
   Miller zero is 17.5 MHz at tt against 18.5 MHz on the schematic and the
   loop crosses 1.1 MHz lower (loop, 67.8 MHz). The full met4 top plate
   was kept, and the filter figures carry this over-count.

8.4 Buffer input pair's well left unwired
   The PMOS pair's n-well is its own net, inn, which is also a gate net of
   its row. The dummies' contacts on inn rose to the gate track, so the
   rail track had no contact and the well came out as a separate net in
   LVS. Every ring is now joined through its side facing the channel.

8.5 Buffer input capacitance
   The first buffer layout missed the filter's input-capacitance row at
   52.4 fF at tt and 44.0 fF at ss_cold (buffer_follow), against 40 fF.
   The inp bus ran about 95 um along the channel beside nets that do not
   follow the input, at about 0.05 fF/um. Both input pairs now sit in the
   top band with their gates toward the top edge, inp enters at the PMOS
   pair's gate track and runs on met3 to the NMOS pair with a free slot on
   each side of its stubs, and the PMOS pair's contacts sit 0.8 um further
   from its gates. The row now reads 30.6 fF at tt and 38.8 fF at ss_cold
   (buffer_follow, extracted buffer alone).

8.6 Buffer gate plate open
   The met4 strap to the gn capacitor's top plate started on the wrong side
   of its via3 and left the plate open in LVS. The offset's sign is fixed.

8.7 X load of the test switches
   The first test_switch layout put 52.9 fF on xp against its 40 fF row
   (test_switch's own bench), from port buses run to the left edge and
   source and drain tracks facing away from the channel. Buses are now
   drawn only where they are needed, the ports are labelled on their own
   wires and the tracks face the channel: 37.0 fF at tt.

8.8 Shared ring sides
   Sharing one ring side between the test switches' NMOS ring and the
   divider's ring laid two contact grids over each other (ct.1, ct.2,
   mcon.2). The NMOS ring is drawn without its lower side and the divider
   ring's top side serves both. In bias_ref two stacked rings left their
   implants 0.25 um apart (psdm.1); the gap is now 0.7 um, joined on met1.

8.9 Reference current read from a device name
   The start-up bench read the reference current as @m.xdut.xbias.xmn1[id],
   which an extracted netlist does not have, since Magic renumbers the
   devices. It now reads the current through the degeneration resistor.

8.10 Header drop with its resistance
   The first otra_gate layout passed its 50 mV header-drop row at 32 mV on
   a capacitance-only extraction, while a trial RC extraction gave 105 to
   122 mV, since the core's 1 mA ran through narrow source and drain
   straps. Met1 over every source and drain region with met2 and met3
   plates brought the RC figure to 40, 51 and 36 mV at tt, ss_cold and
   ff_hot, still over the row at ss_cold. The metal then held about 5% of
   the 7 Ohm path and the licon contacts on p+ and the diffusion beside
   them the rest. Each region now has three contact columns, and the block
   is judged with its resistance extracted (parasitics "rc" in
   signoff/otra_gate.toml and signoff/rodotra.toml): 36.6, 47.4 and 32.9 mV.
   A fourth column gains nothing, because the diffusion path to the centre
   of the contact group grows as the region widens.

8.11 Capacitor plate rules
   The test source's compensation capacitor first had its via3 too close to
   the bottom plate's edge (capm.2b, capm.11). It now sits 2 um off.

8.12 Wide-metal spacing
   The header's two met2 plates were too close for wide metal (m2.3). The
   gap is now 0.30 um.

8.13 Network wiring on x and on the open segments
   The first network layout put one unit of each of the four arrays in every
   2x2 quad, so each node's units were spread over the whole array and its
   tracks ran under the other nets' plates. Each segment-3 node held 119 to
   137 fF and x 160 fF (rc_network's extraction), where the schematic had
   budgeted 2 fF a unit, and the load on x at the default code came to
   240 fF against 116 fF. The cutoff at tt fell from 1.911 to 1.764 MHz
   (ac), 1.334 MHz at ss_hot, and the trim bench at tt read a range of
   0.778 and 1.328 and Q of 0.617. Swapping C1 and C2 by quad row, spread
   and narrower tracks, vss between the halves' tracks and the switched
   nets on met1 brought the segment-3 nodes to 43 to 56 fF, but left the
   cutoff at 1.841 MHz at tt and 1.386 MHz at ss_hot, the range at 0.765
   and 1.348, Q at 0.638, and the loop crossing at 49 MHz, since n, p, voa
   and vob carried 140 to 170 fF each.

8.14 Common centroid by half-arrays
   Each array is now split into two half-blocks placed diagonally, so the
   four arrays share the array's centre at the level of half-arrays, with
   the odd units of each array in a centre column and one ring of dummies
   round the whole. Each segment's units form one compact group beside its
   own gates, so segments 1 to 3 are switched in two groups of half the
   units and half the gate width each. A segment-3 group holds 20 to 22 fF
   for four units, x 23 to 24 fF to vss and n, p, voa and vob 108 to 122 fF.
   With the resistor unit shortened to 81.4 um the cutoff was 1.437 MHz at
   ss_hot and 2.614 MHz at ff_cold, the loop crossed at 57.7 MHz at tt and
   Q at tt was 0.662, but the range stayed at 0.7603 and 1.370 against 0.76
   and 1.38 (trim at tt, side run).

8.15 Fourteen fixed units
   The drawn array's load on x compresses the span that fifteen fixed units
   gave (entry 7.1) below the range rows. With fourteen fixed units the
   ideal span is 29:14 and the top step 1/14. Side runs of the trim bench
   read a range of 0.753 and 1.391 with the largest step 5.75% and Q 0.659
   at tt, and 0.751 and 1.403 with 5.90% and 0.655 at ss_cold. The
   resistor unit is back at 84.9 um (28.0 kOhm) to keep the cutoff
   placement, 1.440 MHz at ss_hot and 2.617 MHz at ff_cold (ac, side runs).

8.16 Top-plate straps
   Magic counts the met4-to-met3 overlap inside each unit as in entry 8.3.
   The network's units take their top plate through a 0.4 um met4 strap
   over one column of three via3 in place of a full plate, which brings
   the extracted x-to-bottom coupling from about 1.7 to 1.2 fF a unit.
   Each strap sits 1.2 um off its plate's centre, away from the other
   half's, which cut the coupling from xp to xn from 4.9 to 0.1 fF.

8.17 Network drawing rules
   The resistor marker drawn 0.16 um longer than the body extracted as
   l = 84.76 um, because Magic takes the marker's length as l; it is now
   drawn at exactly l. Via2 on the bottom-plate tabs first sat within
   0.1 um of the capm edge (Magic capm.8, 207 hits) and is now 0.14 um off.
   With the half-blocks, drops of n, p, voa and vob from the top and bottom
   rows first met in the middle gap and shorted in LVS; the two rows now
   drop from different columns, and the script stops when two drops of
   different nets meet.

8.18 Switch drains on the open nodes
   With fourteen fixed units the trim bench at ff_hot read a range of
   1.3784 at the top against 1.38 (side run), while every other trim row
   was met there. Each group's gate is now drawn as two fingers around one
   drain on the group's node, with the sources on the bottom node at both
   ends, which takes the drain junctions that the open groups leave on each
   x from about 55 to 36 fF (from the extracted drain areas and the kit's
   zero-bias junction coefficients). Neighbouring gates on the same bottom
   net share their source contacts, so the buses stay as short as before.
   Side runs of the trim bench read 1.3852 and a largest step of 5.56% at
   ff_hot, and 1.4105 and 5.94% at ss_cold.

8.19 Floating dummies
   With fourteen fixed units two dummy units of the right centre column
   were strapped to no rail: the gaps beside the centre columns are wider
   than the straps reached, and the plan counted every dummy of the ring
   as tied without checking it. LVS drops dummies with shorted plates, so
   it passed, but the extraction held two nets of capacitors alone, and
   every filter bench of the CI run of commit 7737af7 found its operating
   point only through ngspice's transient fallback. Dummies now join across
   the wider gaps, the script follows every dummy to the vss line and
   stops on one it cannot reach, and the operating point converges by gmin
   stepping again.
