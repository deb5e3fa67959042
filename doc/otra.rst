rodotra OTRA, first cut
=======================

1 Design
--------

The OTRA core (circuit/otra_core.sp) holds both inputs near mid supply with
no tail current. Each input node carries a wide diode-connected inverter
pair and four class-AB cells whose diodes sit on that node. Each cell
mirrors its diode current into the other input, so the four cells of p
cancel part of the diode conductance of n for a differential signal and add
to it for the common mode. Three gain stages follow, each two four-device
cells with swapped inputs and a PMOS mirror load, so every stage output
settles at the trip point of the stage that it drives.

The second stage carries the Miller RC (circuit/otra_comp.sp), placed from
each second-stage output to the first-stage output of the other half. The
third stage stays uncompensated, so its output resistance Ro isolates C2
from the OTRA input above the cutoff and the filter loop crosses near
Rm·f/(Ro + Rin). A PMOS header and an NMOS footer (circuit/otra_gate.sp) gate
the core, with MOS decoupling between its rails.

2 Pole placement
----------------

R1 and R2 are one filter unit (circuit/res_unit.sp) and two units in series.
The unit length was set so that the transistor-level cutoff is 1.91 MHz at
typical. The OTRA lowers the cutoff by 6.6% from the passive-only value of
2.05 MHz.

The table below gives what the first cut reaches at typical against the
OTRA budget. The figures come from the CI run of commit 5a8eb25 on the
schematics (benches otra_bias, otra_block, loop and ac at tt).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
     - First cut, tt
   * - Rin, each input
     - 3.5 to 4.5 kOhm
     - 4.18 kOhm
   * - Rm at DC
     - 3 MOhm or more
     - 543 MOhm
   * - Rm·f(-3 dB)
     - 2e12 Ohm·Hz or more
     - 2.45e12 Ohm·Hz
   * - Ro, third stage
     - 20 to 35 kOhm
     - 29.1 kOhm
   * - Cancellation by the cross-connected cells
     - 35% or less
     - 25.0%
   * - Input node bias
     - VDD/2 within 15%
     - 0.928 V
   * - Loop crossover
     - 40 to 80 MHz
     - 45.6 MHz
   * - Differential phase margin
     - 45 deg or more, 60 aimed
     - 53.0 deg
   * - Common-mode loop gain, peak
     - below 0 dB
     - -24.2 dB
   * - OTRA shift of the cutoff
     - within 3.5% of its typical value
     - -6.6%
   * - Core current
     - 1.1 mA
     - 0.60 mA

3 Corners
---------

The same CI run gives the loop and cutoff at every corner. The OTRA's shift
stays within -6.6% to -8.8%, inside the 3.5% window around its typical
value, but the loop margin falls with the core current at the slow corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cutoff
     - Passives alone
     - Margin
     - Crossover
     - Worst rejection, 10 to 100 MHz
   * - tt
     - 1.910 MHz
     - 2.046 MHz
     - 53.0 deg
     - 45.6 MHz
     - 25.3 dB
   * - ss_cold
     - 1.561 MHz
     - 1.672 MHz
     - 11.0 deg
     - 32.1 MHz
     - 9.0 dB
   * - ss_hot
     - 1.457 MHz
     - 1.573 MHz
     - 39.1 deg
     - 27.7 MHz
     - 18.6 dB
   * - ff_cold
     - 2.570 MHz
     - 2.753 MHz
     - 71.0 deg
     - 77.1 MHz
     - 29.2 dB
   * - ff_hot
     - 2.360 MHz
     - 2.589 MHz
     - 60.0 deg
     - 49.6 MHz
     - 23.5 dB

The block checks at ss_cold and ff_hot are recorded in runs/crossings.txt
(``make crossings``). The core draws 157 uA at ss_cold and 1.12 mA at ff_hot,
seven times apart (otra_bias, from a transient). Rin moves from 6.48 to 3.47 kOhm, Ro from 80 to 17 kOhm
and Rm·f from 4.4e12 to 1.5e12 Ohm·Hz, all outside the windows that the
budget sets around typical. The overdrive sum of the input stack is 0.39 V
at ss_cold against 0.2 V, and the input nodes sit at 0.76 V and 1.09 V,
inside 0.6 V to VDD - 0.6 V.

4 Open items
------------

The margin at ss_cold and ss_hot and the spread of Rm·f, Ro and Rin over the
corners come from the core current following the inverter trip point. The
plan allows a header set by a bias replica for this. The OTRA offset is
61.3 mV sigma at VOA - VOB over 40 samples against 40 mV, because the input
inverter pair and the cells are small to keep the input pole above 100 MHz.
The output noise is 190 uVrms at typical against the 150 uVrms stretch row,
with gm1·Rin at 0.6.
