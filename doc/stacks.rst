===================
Burst Driver Stacks
===================

1 Design
========

The output stage is built from two cells. stack_n holds the nMOS halves of stacks
A and B, and stack_p the pMOS halves. Each cell is a row of columns that alternate
between the sides (ABAB). A column holds one LV switch group at the bottom and one
HV cascode group of the same side above it, so the antiphase currents of A and B
close between neighbouring columns. A closed guard ring surrounds each cell, a p+
substrate ring tied to VSS around stack_n and an n+ ring in an n-well that covers
the whole cell, tied to VDD, around stack_p. ring_n and ring_p are these rings
drawn alone.

The stacks are drawn at M = 2, with the unit sizes that the sizing study chose
(Burst Driver Sizing Study, section 1). The sizes below are per side, and every
finger group is a kit PCell instance.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Finger (um)
     - Fingers
     - Groups
   * - MN1
     - sg13_lv_nmos
     - 120
     - 0.13
     - 10
     - 12
     - 2 of 6
   * - MN2
     - sg13_hv_nmos
     - 180
     - 0.45
     - 9
     - 20
     - 2 of 10
   * - MP1
     - sg13_lv_pmos
     - 300
     - 0.13
     - 7.5
     - 40
     - 5 of 8
   * - MP2
     - sg13_hv_pmos
     - 450
     - 0.40
     - 7.5
     - 60
     - 5 of 12

The netlists write each side's device as one finger with m set to the finger count,
and with the junction areas and perimeters of the drawn diffusion. A device written
with ng fingers gets other capacitances from the kit's models, while Magic extracts
one device a finger. The source strips inside a group are shared by two fingers, so
the larger groups of the columns give each cascode about a third less source
junction on its inner node than the two-finger groups drawn before.

1.1 Wiring
----------

The wiring follows the three rules of the plan for the stacks (Burst Driver
Architecture, section 2.1). Metal2 bands over each group collect its source and
drain stripes and end at the column's edge. In each column a Metal3 strap joins
the switch drains to the cascode sources, so the inner node runs on no strap along
the array. The inner nodes of one side are kept one net (one XA and one XB) by a
Metal2 tie of minimum width (0.2 um) that crosses every strap of its side, and the
XA and XB ports are labelled on the ties, where the bleeders connect.

Metal2 tracks between the two rows carry the switch gates, the ties and rails.
They are placed from the switch row upwards as listed below. A rail track lies
between the GA and GB lines, between the two ties, and between each outer line and
the row beside it. Every rail track is tied to the ring on both sides.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Track
     - Net
   * - 0
     - rail (VSS or VDD)
   * - 1
     - GA
   * - 2
     - rail
   * - 3
     - GB
   * - 4
     - XA tie
   * - 5
     - rail
   * - 6
     - XB tie
   * - 7
     - rail, over an n+ well tap in stack_p

OUTA and OUTB run on TopMetal1 buses 4 um wide above the cascode row, with a
TopMetal1 rail between them, and a Metal3 riser in each column carries the cascode
drains up to the bus of its side. The source band of the switch row is strapped on
TopMetal1 along the whole row. The well tap in stack_p is needed because the
cascodes of the taller cell would otherwise lie farther than the kit's latch-up
distance (LU.a, 20 um) from the ring.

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

The figures below come from ``signoff sim signoff/burst_driver.toml stack_char_n
stack_char_p --samples 0`` at commit 3f28eef (the stacks in columns, M = 2), signoff
1.6c, on 2026-12-21, with the figures of the stacks drawn before at M = 2 (commit
b9322d6, ``signoff run``, 2026-12-20) beside them. The rows are stretch rows of the
project's configuration and gate nothing. Their limits were set for M = 1 and are
kept.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Columns, extracted
     - Columns, gap (%)
     - Before, extracted, gap (%)
     - Row limits
   * - Ron, nMOS half (ohm)
     - 16.56
     - 18.19
     - 9.8
     - 19.61, 18.4 missed
     - 50, gap 15
   * - Ron, pMOS half (ohm)
     - 21.07
     - 21.93
     - 4.1
     - 26.44, 25.5 missed
     - 81, gap 15
   * - Cout, stack_n (fF)
     - 95.64
     - 100.33
     - 4.9
     - 103.04, 7.7
     - 125, gap 15
   * - Cout, stack_p (fF)
     - 134.18
     - 169.88, missed
     - 26.6, missed
     - 179.35 missed, 33.7 missed
     - 125, gap 15

The TopMetal1 outputs and rail and the short straps take most of the wiring out of
the on-resistance, and both gaps now meet their rows. The pMOS output capacitance
still misses its absolute row by the design size (the row was set for M = 1) and
its gap row by the wiring on OUTA, most of it OUTA to XA (47 fF) between the drain
and source stripes and bands of the cascode row, and OUTA to the TopMetal1 rail
beside its bus.

3.1 Wiring Capacitance
----------------------

The wiring capacitance of each net pair was read from signoff's extracted
netlists (``signoff extract``) with ``python3 -m canstack.measure.wiring``, at
commit 92ea80f for the stacks drawn before and at commit 3f28eef for the columns,
signoff 1.6c, 2026-12-21. The table below gives the five antiphase pairs, the
largest other pairs and the totals. The whole tables are in doc/stacks/.

.. list-table::
   :header-rows: 1

   * - Pair
     - stack_n before (fF)
     - stack_n columns (fF)
     - stack_p before (fF)
     - stack_p columns (fF)
   * - XA-XB
     - 31.83
     - 3.76
     - 79.61
     - 9.73
   * - OUTA-OUTB
     - 9.74
     - 2.48
     - 27.03
     - 6.43
   * - GA-GB
     - 8.46
     - 0.13
     - 24.62
     - 0.35
   * - OUTA-XB
     - 10.83
     - 0.07
     - 29.61
     - 0.26
   * - OUTB-XA
     - 2.80
     - 0.03
     - 6.75
     - 0.08
   * - Antiphase pairs
     - 63.66
     - 6.47
     - 167.62
     - 16.85
   * - Rail-XA
     - 31.44
     - 31.39
     - 80.77
     - 83.70
   * - Rail-XB
     - 22.86
     - 33.64
     - 56.58
     - 92.69
   * - OUTA-XA
     - 12.17
     - 17.81
     - 32.18
     - 47.42
   * - OUTB-XB
     - 12.16
     - 17.76
     - 32.11
     - 47.18
   * - Rail-GA
     - 4.48
     - 16.25
     - 12.30
     - 45.31
   * - Rail-OUTA
     - 0.78
     - 8.00
     - 3.30
     - 18.07
   * - Rail-OUTB
     - 1.01
     - 11.96
     - 3.92
     - 24.75
   * - Total
     - 207.59
     - 209.04
     - 545.15
     - 565.63

The antiphase couplings fall to a tenth. The total hardly moves, because the rails
that now lie between the antiphase lines take capacitance to ground in their place,
and a capacitance between antiphase nodes costs about four times its value to
ground. The rail of stack_p is VDD, which also holds the n-well under the whole
cell, so every wire of stack_p couples to VDD through the well.

The rails were weighed against empty gaps in one run outside the design. A copy
of commit 8fac035 without the three rail tracks between lines and without the
TopMetal1 rail between the output buses extracted at 182 fF (stack_n) and 487 fF
(stack_p), with the antiphase pairs a little higher (XA-XB 12.6 fF and OUTA-OUTB
10.1 fF in stack_p). With these stacks ``make pout-stacks`` gave 34.49 % at ss_hot
and 33.41 % at ff_hot, 0.25 and 0.11 points above the stacks as drawn. The plan's
rule is kept, and the case is on the pending list.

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
