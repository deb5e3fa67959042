rodotra OTRA
============

1 Design
--------

The OTRA core (circuit/otra_core.sp) holds both inputs near mid supply with
no tail current. Each input node carries a wide diode-connected inverter
pair and four class-AB cells whose diodes sit on that node. Each cell
mirrors its diode current into the other input, so the four cells of p
cancel part of the diode conductance of n for a differential signal and add
to it for the common mode. Three gain stages follow, each two four-device
cells with swapped inputs and a PMOS mirror load.

The mirror alone would leave each stage's output common mode to device
matching, since the cells have no tail and the OTRA's common-mode loop has
a gain below unity, and the mismatch of a stage times its gain would move
the bias of the next. Each stage output therefore also carries a
diode-connected PMOS and a cross-connected PMOS driven by the other output,
both scaled copies of the stage's load, and the output mirror gives up the
share that they carry. For the common mode both act as diodes, which hold
the output at the diode level of the load, the level that matched devices
would reach, so the current is unchanged. For the differential signal the
cross-connected device cancels 70% of the diode's conductance in stages 1
and 2 and all of it in stage 3, which keeps the third stage's Ro.

The second stage carries the Miller RC (circuit/otra_comp.sp), placed from
each second-stage output to the first-stage output of the other half. The
third stage stays uncompensated, so its output resistance Ro isolates C2
from the OTRA input above the cutoff and the filter loop crosses near
Rm·f/(Ro + Rin). A high-threshold PMOS header (circuit/otra_gate.sp) gates
the core with EN, with MOS decoupling from its rail to vss. The core's NMOS
have source and body on vss, so the core has no footer.

2 Bias over the corners
-----------------------

Every stack of the core is self-biased, so the core current follows the
supply less the threshold sum of its stacks. It is 0.29 mA at ss_cold and
2.08 mA at ff_hot against 1.08 mA at tt (otra_bias, CI run of commit
0bc764b, every analog block extracted). The first cut lost its loop margin at the
slow corners (11.0 deg at ss_cold), and side runs that scaled one stage at
a time showed that the split pole of the Miller stage, which follows gm2,
fell below the crossover at low current (design notes, entry 1.6).

The design holds the loop at the lowest current rather than setting the
current. Stage 2 was made three times wider and stage 3 twice as wide
(about 110 and 87 uA a branch at tt at that sizing), and the Miller
resistor, now 8.0 kOhm with 1.1 pF (design notes, entries 1.14 and 1.15),
puts the zero in the
left half plane, whose phase lead holds the margin at the slow corners and
at the slow, low-RC crossing. The core's current band is a project row
(otra_core_current, 0.15 to 2.2 mA).

A header set by a bias_ref replica, the other remedy of the plan, was not
used for two reasons. At ss_cold the core draws 0.29 mA with the header
fully on, so a set current could only cap the other corners, and a cap
would cost the slow corners the header's drop. The reference current is
also 1.5 times its typical value at ff_hot (bias_level), so a cap that
leaves tt alone would barely act there. The price is the supply current at
the fast corners, 2.90 mA at ff_hot in the same run, which the row
supply_max holds at 3.0 mA or less.

3 Pole placement
----------------

R2 is one filter unit (circuit/res_unit.sp, 84.9 um, 28.0 kOhm at typical)
and R1 two units in series. The unit length was set so that the cutoff is
1.91 MHz at typical at the default code with the OTRA of this record and
the drawn network (design notes, entries 1.13 and 8.15). The filter's
cutoff at tt is 1.911 MHz, 2.7% below the passive-only value of 1.965 MHz
with the same network (ac, CI run of commit 0bc764b).

The table below gives the OTRA at typical against its budget. The figures
come from the CI run of commit 0bc764b with every analog block
extracted from its layout (benches otra_bias, otra_block, loop, ac and
offset at tt). The drawn network loads the OTRA's inputs and outputs with
111 to 125 fF each, which lowers the loop crossover (design notes, entry
8.13). Ro is the differential output resistance of one half, read with
antiphase test currents on both outputs.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
     - tt
   * - Rin, each input
     - 3.5 to 4.5 kOhm
     - 4.26 kOhm
   * - Rm at DC
     - 3 MOhm or more
     - 238 MOhm
   * - Rm·f(-3 dB)
     - 2e12 Ohm·Hz or more
     - 4.95e12 Ohm·Hz
   * - Ro, third stage
     - 20 to 35 kOhm
     - 26.4 kOhm
   * - Cancellation by the cross-connected cells
     - 35% or less
     - 24.3%
   * - Input node bias
     - VDD/2 within 15%
     - 0.877 V
   * - Loop crossover
     - 40 to 80 MHz
     - 60.7 MHz
   * - Differential phase margin
     - 45 deg or more, 60 aimed
     - 72.0 deg
   * - Common-mode loop gain, peak
     - below 0 dB
     - -17.4 dB
   * - OTRA offset at VOA - VOB, 40 samples
     - 40 mV sigma or less
     - 22.0 mV
   * - Core current
     - 1.1 mA
     - 1.08 mA

4 Corners
---------

The same run gives the OTRA and the filter loop at the five corners, at
the default code. The cutoff's OTRA shift stays within -2.5% (ff_cold) to
-3.9% (ff_hot), and the margin is 65.9 deg or more. Over 40 mismatch
samples each at ss_cold, at ss_hot and at typical devices with 1.62 V and
-40 C (mismatch), the margin is 61.6 deg or more and the cutoff 1.433 MHz
or more.

.. list-table::
   :header-rows: 1

   * - Corner
     - Core current
     - Cutoff
     - Passives alone
     - Margin
     - Crossover
     - Worst rejection, 10 to 100 MHz
   * - tt
     - 1.08 mA
     - 1.911 MHz
     - 1.965 MHz
     - 72.0 deg
     - 60.7 MHz
     - 29.4 dB
   * - ss_cold
     - 0.29 mA
     - 1.529 MHz
     - 1.570 MHz
     - 65.9 deg
     - 30.5 MHz
     - 25.3 dB
   * - ss_hot
     - 0.58 mA
     - 1.439 MHz
     - 1.484 MHz
     - 68.1 deg
     - 31.5 MHz
     - 25.1 dB
   * - ff_cold
     - 1.90 mA
     - 2.615 MHz
     - 2.683 MHz
     - 69.9 deg
     - 122.7 MHz
     - 25.5 dB
   * - ff_hot
     - 2.08 mA
     - 2.424 MHz
     - 2.523 MHz
     - 75.2 deg
     - 63.8 MHz
     - 27.0 dB

Rin, Ro and Rm·f follow the current. Rin runs from 2.67 kOhm (ff_cold) to
6.42 kOhm (ss_hot), Ro from 14.2 to 63.8 kOhm and Rm·f from 3.0e12 to
7.8e12 Ohm·Hz (otra_block). The plan's windows for them and for the
crossover stand at typical only, as rows, since the quantities that they
guarded, the OTRA's share of the cutoff and the loop margin, are judged at
every corner directly. The overdrive sum of the input stack is 0.42 V at
ss_cold against 0.2 V, and the input nodes sit at 0.73 V and 1.02 V at
ss_cold and ff_hot, inside 0.6 V to VDD - 0.6 V.

5 Crossings
-----------

``make crossings`` runs each block's shortest bench and the loop and ac
benches at ss_cold and at three crossings of the specification's ranges
(runs/crossings.toml), with the loop and ac benches also at codes 0 and 15,
and the bandpass and trim benches. The record of commit 573a2d8
(runs/crossings.txt, every analog block extracted) gives the loop margin
as 66.8 deg at ff, 85 C and 1.62 V, 51.7 deg at ss, 27 C with low
resistors and capacitors (49.8 deg at code 0 and 49.9 deg in band-pass
mode), and 65.4 deg at ff, 27 C with high ones. The first of these is kept
as the rows filter_loop_margin_low_supply, stopband_rejection_low_supply
and source_accuracy_low_supply; the test source needed a wider output
mirror there (design notes, entry 3.7). The worst rejection from 10 to
100 MHz is 15.9 dB at ss with low RC, 16.4 dB at code 0 and 15.2 dB at
code 15, where the cutoff is 2.58 MHz, R2 is low, Rin is 6.3 kOhm and the
buffers roll off least. The attempts recorded in the design notes
(entries 1.10 and 1.14) did not reach 20 dB, and the miss is listed in
signoff/pending, as is Q at codes 11 to 15 at the same crossing (0.615 at
code 15, entry 7.7). The band-pass centre there is 2.698 MHz, 0.1% inside
the top of its window. Every bench of the record finished.

6 Layout
--------

layout/otra_core.py draws the core with klayout.db and takes every device's
W and L from circuit/otra_core.sp by name. The cell is 321.7 by 37.3 um
(12,015 um2). The PMOS line holds the class-AB PMOS, the inverter-pair PMOS
and the three stages' mirrors, each stage's common-mode loads drawn common
centroid between its two halves, and the NMOS lines below hold the inverter
pair, the stages' input pairs and the class-AB NMOS. Each gain stage is
drawn as two common-centroid halves with a dummy between them, the halves
share track levels, and the g2 bus is padded to the length of g1. The
inverter pairs of n and p are drawn as ABBA and the four cells of each
input are interleaved in one row per device type. Every row ends in
dummies tied to its rail, and a p+ ring on vss and an n+ ring on top
enclose the NMOS and PMOS lines. The picture is doc/otra_core_layout.png.

signoff/otra_core.toml signs the core off as an analog block. In the CI run
of commit 0bc764b it gave zero DRC errors in KLayout and Magic, an LVS
match in netgen and the row otra_core_rm (Rm at DC, 3 MOhm or more,
75.0 MOhm at ff_hot). Its capacitance-only extraction holds 1126 fF of
wiring. The extracted input nodes carry 76.9 and 76.2 fF, against the
15 fF that the schematic estimated, and the stage outputs 9 to 56 fF
against 5 fF. The wiring of each net and its mirror differs by 0.9% on the
inputs, by 7.1% on g, 5.9% on h, 9.8% on the first-stage mirror nodes,
14.2% on the third stage's d3 and 11.8% on the outputs (runs/otra_offset.txt,
the same layout). Every filter bench simulates the
extracted core. The otra_block bench reads the input stack's thresholds from
replica devices in the bench and the cancellation from the input
resistances, so it needs no device parameters of the core. The other
blocks around the core are drawn too (datasheet, section 10).

7 Cutoff code and band-pass output
----------------------------------

The code FC3 to FC0 scales C1 and C2 of both halves together, so Q holds
over the codes. Each capacitor is one cap_array (circuit/cap_array.sp) of
identical 90.8 fF MIM units: 14 fixed units and four binary segments of 1,
2, 4 and 8 units. A segment is connected while its FC bit is 0, so the
cutoff rises with the code, and the default code 8 connects 21 units
(1.9 pF). A resistor array was the alternative. It keeps x clean, but its
switches would carry the signal in series with R1 and R2, and a bypass
switch small against the 1.2 kOhm least segment of R2 would be larger than
every switch of the capacitor array.

The switches sit at the bottom plates, on the low-impedance nodes n, p, VOA
and VOB. Each is a low-threshold transmission gate whose width follows its
units, 1/2 um a unit, which gives the eight-unit segment about 1.9 kOhm at
ss_cold. Segments 1 to 3 are switched in two groups, one in each half of
the drawn array, each with its own gate of half the width. The loop's
high-frequency path runs through the 14 fixed units, which have no switch,
so the switches' resistance does not reach the crossover. An open group
leaves its bottom node floating and loads x through that node alone: the
gate's drain junction, which each gate shares between two fingers, and
12 to 20 fF of drawn wiring (rc_network's extraction).

The trim bench prints the load on x, besides C1 and C2, at code 0 and at
the default code from an AC run with every low-impedance node held at AC
ground. At tt it is 105 fF at code 0 and 153 fF at code 8 (trim, CI
run of commit 0bc764b), against 60 and 116 fF with the schematic network. The
drawn network's own x wiring, the test switches' 37 fF and the buffer's
input make the first figure, and at code 8 the open groups of segment 3
add the rest.

Q falls as the load on x grows with the open units. The lowest Q that the
trim bench reads over the codes is 0.661 (ff_cold), against the 0.65 row.

Fourteen fixed units give an ideal span of 29:14. The load on x and the
OTRA's own shift, which grows with frequency, compress it. At ff_hot the
range is 0.756 and 1.384 times the default code's cutoff, and the largest
step is 5.94% at ss_cold against the 6% row (same run). With fifteen fixed
units the drawn array's load on x left the range at 0.760 and 1.370 at tt,
short of both rows (design notes, entries 8.13 to 8.15), and the top of the
range at ff_hot needed the folded gates of entry 8.18.

The low-pass −3 dB point lies 4 to 5% below the network's natural
frequency, through Q below 0.707 and the OTRA's shift, while the
band-pass centre lies at it. Each array therefore holds a band-pass unit of
about 1.38 units (7.7 um square), connected in band-pass mode only by sel,
which lowers the centre by about 6%. The centre then lies between 1.1%
below and 3.0% above the low-pass cutoff at every code and corner
(runs/code_table.txt, make code-table on commit 573a2d8). At the
default code it runs from 1.439 MHz (ss_hot) to 2.606 MHz (ff_cold) over
the five corners (bandpass, CI run of commit 0bc764b), inside the 1.4 to
2.7 MHz window (design notes, entry 7.6).

8 Open items
------------

The output noise is 169 uVrms at tt against the 150 uVrms stretch row, and
131 to 198 uVrms over the five corners (noise, CI run of commit
0bc764b, every analog block extracted). The larger first stage of design notes entry 1.11
took it down from 189 uVrms at tt. The first stage's gm1·Rin is still well
below the 3 that the noise budget needs: its gate sits at the input node's
trip point, so gm1/I1 is about 4 per volt, and gm1·Rin = 3 would cost about
0.7 mA more.

The planted fault that draws both Miller capacitors at half their area is
not caught by a filter row (design notes, entry 5.3): with every block
drawn the loop crosses at 67.9 MHz under it, inside the 40 to 80 MHz
window (CI run of commit 0bc764b). It stands in signoff/pending. The drawn otra_comp's own zero row
catches it.

The wiring of the core's paired nets differs by up to 14.2% (section 6).
It moves no DC level, and the loop, response and mismatch rows hold with
it, but the lighter net of each pair has not been padded to match.
