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

3 Pre-driver
============

The pre-driver runs from VDDLG, a copy of VDDL gated by an HV nMOS of 300 um
whose gate is at VDD, so it is on with about 10 ohm at ss_hot, and decoupled by
decap_vddl after the device. Each side has two paths from its RFIN input. The
nMOS drive is a NAND2 of RFIN and the inverse of MUTE followed by an inverter onto
the MN1 gate (GNA, GNB). The pMOS drive is a NOR2 of RFIN and MUTE followed by an
inverter onto the bottom plate of CC (DPA, DPB). MUTE therefore holds each MN1
gate low and each CC drive high. Both drives are in phase with their RFIN input,
so side A pulls OUTP low while RFIN_P is high.

The dead time is made by skewing the two gates. The series devices of the NAND2
and the NOR2 are narrower than a balanced gate would need, so the edge that turns
a switch on is slower than the edge that turns the other switch off. The last
inverters are sized for a fanout of 3 onto MN1 and onto 0.8 times MP1, and the
first gates for a taper of 1.5 from them.

A scaled copy of side A's pMOS drive, which MUTE never reaches, gives DREP and its
complement DREPB. Their on-fraction sets VBP (section 4).

4 pMOS Gate Feed
================

CC couples the pMOS drive onto the MP1 gate, so the gate swings from VDD down by
k VDDL, where k = CC / (CC + Cgate) is 0.80 to 0.84 over the corners. RB holds the
gate's mean at the voltage of RBF. While MUTE is high, gate_clamp ties RBF to VDD,
so each MP1 gate sits at VDD and CC holds its Transmit charge. When MUTE falls,
RBF is handed to VBP, the mean of the gate waveform in Transmit, VDD - k D VDDL,
where D is the pMOS drive's on-fraction.

VBP is made in replica_bias by steering a tail current of four times the
reference (from branch IBP of bias_mirror) with DREP and DREPB through an HV nMOS
pair, so that the tail flows through an rppd load from VDD while the copy of the
pMOS drive is low. The mean drop on the load is D I R, with R I = k VDDL at tt.
The current follows the rppd reference, so R I tracks the corner's rppd spread.

The clamp needs a VDD-level MUTE. level_shifter is a cross-coupled pair of HV
pMOS with HV nMOS pull-downs and draws no static current. Its input logic runs
from the ungated VDDL and asserts MUTEH when MUTE is high or EN is low.

5 Replica Bias
==============

reference_resistor sets about 10 uA from VDD into the diode of bias_mirror. Branch
ICN feeds an HV pMOS mirror, which sources the current into a diode-connected HV
nMOS replica of MN2 whose source sits on VDDLG, so VCN is VDDL plus one HV
threshold at the replica's current density. Branch ICP sinks the current of a
diode-connected HV pMOS replica of MP2, whose source sits 1.2 V below VDD on an
rppd string of reference_resistor's units, so that the drop follows the
reference. VCN is decoupled by 5 pF to VSS and VCP by 5 pF to VDD.

While MUTE is high, bleeders hold MN2 and MP2 of each side at the replica's
current density. The nMOS bleeders are copies of the mirror's devices under an
HV switch on MUTE, and the pMOS bleeders are copies of the pMOS mirror under an
HV switch on MUTEHB. Both are off in Transmit.
