===================
Burst Driver Stacks
===================

1 Design
========

The output stage is built from two cells. stack_n holds the nMOS halves of stacks
A and B, and stack_p the pMOS halves. In each cell the LV switches of both sides
form one finger row and the HV cascodes a second row above it. Finger groups of two
fingers alternate between the sides (ABAB), so that the antiphase currents of A and
B close between neighbouring groups. Metal2 bands over each row collect the drain
and source stripes of one net each, and Metal3 straps join the inner nodes XA and
XB of the two rows. A closed guard ring surrounds each cell, a p+ substrate ring
tied to VSS around stack_n and an n+ ring in an n-well that covers the whole cell,
tied to VDD, around stack_p. ring_n and ring_p are these rings drawn alone.

The stacks are drawn at M = 2, with the unit sizes that the sizing study chose
(Burst Driver Sizing Study, section 1). The sizes below are per side, and every
finger is a kit PCell instance.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Finger (um)
     - Fingers
   * - MN1
     - sg13_lv_nmos
     - 120
     - 0.13
     - 10
     - 12
   * - MN2
     - sg13_hv_nmos
     - 180
     - 0.45
     - 9
     - 20
   * - MP1
     - sg13_lv_pmos
     - 300
     - 0.13
     - 7.5
     - 40
   * - MP2
     - sg13_hv_pmos
     - 450
     - 0.40
     - 7.5
     - 60

The netlists write each side's device as one finger with m set to the finger count,
and with the junction areas and perimeters of the drawn diffusion. A device written
with ng fingers gets other capacitances from the kit's models, while Magic extracts
one device a finger.

2 Ports
=======

The ports of both cells are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - stack_n
     - stack_p
   * - OUTA, OUTB
     - cascode drains of sides A and B
     - cascode drains of sides A and B
   * - GA, GB
     - switch gates, 0 V to VDDL
     - switch gates, VDD down to VDD - k VDDL
   * - VCN, VCP
     - cascode gate bias (VCN)
     - cascode gate bias (VCP)
   * - VSS, VDD
     - sources and p+ ring (VSS)
     - sources, n-well and n+ ring (VDD)

3 Characterisation
==================

The benches stack_char_n and stack_char_p run each stack at tt with ideal sources.
VCN is VDDL plus one HV nMOS threshold (2.02 V) and VCP is VDD - VDDL minus one HV
pMOS threshold (1.05 V), each threshold read at 100 nA W/L with the source at the
level the inner node holds when the switch is off. The on-resistance is V/I with
50 mV across one half-stack and its switch on, the MP1 gate taken down to
VDD - VDDL (a coupling ratio k of 1). The output capacitance is
Im(Y)/(2 pi f) into OUTA at 2.4 GHz with that side's switch off and OUTA at VDD/2.
Each bench runs the schematic and the extracted netlist (rc) in the same run.

The figures below come from ``signoff run signoff/burst_driver.toml`` at commit
b9322d6 (stacks at M = 2), signoff 1.6c, on 2026-12-20, with the figures of the
starting sizes at M = 1 (commit a31f251) beside them. The rows are stretch rows of
the project's configuration and gate nothing. Their limits were set for M = 1 and
are kept.

.. list-table::
   :header-rows: 1

   * - Figure
     - M = 2 schematic
     - M = 2 extracted
     - M = 2 gap (%)
     - M = 1 extracted, gap (%)
     - Row limits
   * - Ron, nMOS half (ohm)
     - 16.56
     - 19.61
     - 18.4, missed
     - 36.62, 10.5
     - 50, gap 15
   * - Ron, pMOS half (ohm)
     - 21.07
     - 26.44
     - 25.5, missed
     - 55.85, 5.4
     - 81, gap 15
   * - Cout, stack_n (fF)
     - 95.64
     - 103.04
     - 7.7
     - 51.73, 8.2
     - 125, gap 15
   * - Cout, stack_p (fF)
     - 134.18
     - 179.35, missed
     - 33.7, missed
     - 67.65, 26.3 missed
     - 125, gap 15

Doubling M halves the devices' resistance but not the wiring's. The Metal2 bands
run twice as far, so the wiring adds 3.0 ohm to the nMOS half and 5.4 ohm to the
pMOS half, which now holds 450 um of 7.5 um cascode fingers. The gaps miss their
15 % rows. A trial with six Metal3 straps per inner node in place of three, run
once outside CI, brought them only to 15.9 % and 22.9 %, so most of the resistance
lies in the bands and the rail, not in the straps. The pMOS output capacitance
misses its absolute row by the design size (it was set for M = 1) and its gap row,
as at M = 1, by the wiring on OUTA. The sizing study ran on the schematic, so its
efficiency figures do not include this wiring.

4 Second Simulations
====================

The unit tests of the bench hold two figures against a second simulation of the
schematic at tt, each within 10 %. The figures below are from the unit tests at
commit b9322d6 (M = 2).

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second simulation
   * - Ron, nMOS half
     - 16.56 ohm
     - 16.56 ohm, MN1 alone (5.02 ohm) plus MN2 alone (11.54 ohm) at the stack's inner node voltage
   * - Cout, stack_n
     - 95.64 fF
     - 95.66 fF, the current of a 1 V/ns ramp on OUTA

The cascode carries 70 % of the nMOS half's on-resistance at these sizes. The pMOS
figures have no second simulation yet.
