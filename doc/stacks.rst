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

The sizes below are the starting sizes of one multiplier unit (M = 1), per side.
Every finger is a kit PCell instance.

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
     - 60
     - 0.13
     - 10
     - 6
   * - MN2
     - sg13_hv_nmos
     - 90
     - 0.45
     - 9
     - 10
   * - MP1
     - sg13_lv_pmos
     - 120
     - 0.13
     - 10
     - 12
   * - MP2
     - sg13_hv_pmos
     - 180
     - 0.40
     - 10
     - 18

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
a31f251, signoff 1.6c, on 2026-12-20. The rows are stretch rows of the project's
configuration and gate nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
     - Gap (%)
     - Row limits
   * - Ron, nMOS half (ohm)
     - 33.13
     - 36.62
     - 10.5
     - 50, gap 15
   * - Ron, pMOS half (ohm)
     - 52.99
     - 55.85
     - 5.4
     - 81, gap 15
   * - Cout, stack_n (fF)
     - 47.82
     - 51.73
     - 8.2
     - 125, gap 15
   * - Cout, stack_p (fF)
     - 53.57
     - 67.65
     - 26.3, missed
     - 125, gap 15

The wiring resistance adds 3.5 ohm to the nMOS half, mostly in the Metal2 bands
and the Metal3 straps of the inner node. The pMOS output capacitance misses its gap
row because the wiring on OUTA (about 35 fF, from the OUTA band crossing the XA and
XB stripes and running beside the OUTB band over 18 groups) exceeds the allowance
that the schematic's pre-layout model adds (about 21 fF). The row stays in as a
listed miss. The total of both stacks, 119 fF a side at M = 1, is within the
architecture's estimate of 0.5 pF a side at M = 2.

4 Second Simulations
====================

The unit tests of the bench hold two figures against a second simulation of the
schematic at tt, each within 10 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second simulation
   * - Ron, nMOS half
     - 33.13 ohm
     - 33.13 ohm, MN1 alone (10.04 ohm) plus MN2 alone (23.09 ohm) at the stack's inner node voltage
   * - Cout, stack_n
     - 47.82 fF
     - 47.83 fF, the current of a 1 V/ns ramp on OUTA

The cascode carries 70 % of the nMOS half's on-resistance at these sizes. The pMOS
figures have no second simulation yet.
