====================
Burst Driver Circuit
====================

1 Design
========

burst_driver is drawn as a SPICE top schematic, driver/burst_driver.spice, whose
every instance is a cell that driver/cells.py writes from driver/sizes.toml. Two
output stacks at M = 2 drive OUTP and OUTN in antiphase. Each nMOS switch gate
is driven directly from the pre-driver, and each pMOS switch gate through the
coupling capacitor CC, with its DC level set through RB. The replica bias gives
the cascode gates VCN and VCP and the level VBP at the far end of RB. The cells
that are not yet laid out (predriver, replica_bias, level_shifter, gate_clamp)
are written as netlists only and are placed ahead of the top schematic in
build/netlist/burst_driver.spice. Only kit devices appear in the block.

The instances of the top schematic are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 18 50

   * - Instance
     - Cell
     - Function
   * - XSHIFT
     - level_shifter
     - MUTE to VDD level (MUTEH, MUTEHB), forced high while EN is low
   * - XPRE
     - predriver
     - gated VDDL (VDDLG), nMOS and pMOS drives of each side, replica drive DREP and DREPB
   * - XDVDDL
     - decap_vddl
     - 10 pF on VDDLG
   * - XBIAS
     - replica_bias
     - reference, mirror, VCN and VCP replicas, MUTE-gated bleeders, VBP generator
   * - XDVCN, XDVCP
     - decap_bias
     - 5 pF on VCN to VSS and on VCP to VDD
   * - XCLAMP
     - gate_clamp
     - RB's far end (RBF) on VDD while muted, on VBP in Transmit
   * - XCCA, XCCB
     - coupling_cap
     - CC, 2.4 pF, from each pMOS drive to its MP1 gate
   * - XRBA, XRBB
     - gate_bias_resistor
     - RB, 4.7 kohm, from each MP1 gate to RBF
   * - XSN, XSP
     - stack_n, stack_p
     - output stacks, switch drains XA and XB brought out for the bleeders
   * - XDVDD
     - decap_vdd
     - 14 pF with 5 ohm in series on VDD

2 Pins
======

The pins are those of the Burst Driver Architecture, section 1.1, in the order
below. EN reaches only the level shifter so far and PRE reaches replica_bias,
where nothing uses it yet. The fast charge and the power-down path come with the
next cells, and the gate of the VDDL device is tied to VDD until then.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use in this schematic
   * - VDD
     - supply
     - stacks, bias, level shifter, clamp
   * - VDDL
     - supply
     - level shifter input logic, and the pre-driver through the gate device
   * - VSS
     - ground
     - common ground
   * - RFIN_P, RFIN_N
     - input
     - carrier of stacks A and B
   * - EN
     - input
     - forces the internal MUTEH high while low
   * - PRE
     - input
     - not used yet
   * - MUTE
     - input
     - parks the drives, clamps RB to VDD, turns the bleeders on
   * - OUTP, OUTN
     - output
     - differential RF output
