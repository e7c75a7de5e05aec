=========================
Burst Driver Bias Mirror
=========================

1 Design
========

bias_mirror distributes the 10 uA reference of the replica bias (Burst Driver
Architecture, section 2.3). It is an nMOS mirror of four branches. The reference
branch IREF is diode-connected and takes the current of reference_resistor from
VDD. ICN and ICP sink the currents of the VCN and VCP replica branches, and IBP
sinks the tail current of the VBP buffer. ICN reaches its HV nMOS replica through
a pMOS mirror of the replica bias, because that replica needs a current from VDD.

The devices are sg13_hv_nmos, so that any branch drain may rise to VDD. The
gate length of 2 um keeps the branches in moderate inversion at 10 uA, where
gm/Id is 15.0 /V.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Finger (um)
     - Fingers
     - Ratio
   * - MNIREF
     - sg13_hv_nmos
     - 48
     - 2
     - 6
     - 8
     - 1
   * - MNICN, MNICP, MNIBP
     - sg13_hv_nmos
     - 48 each
     - 2
     - 6
     - 8 each
     - 1

The sizes are kept in driver/sizes.toml as [bias_mirror], whose branch list gives
each drain net and its integer ratio. canstack/mirror.py accepts two to four
branches.

2 Layout
========

Every branch is split into unit groups of two fingers. Two matched rows hold the
groups in a common-centroid pattern. Each row is a half row followed by its
mirror image, and the second row starts with the mirror image, so for 1:1 the
rows read ABBA over BAAB. Each row is a palindrome and each branch has as many
units in one row as in the other, so the centroid of every branch lies at the
middle of the array. Here the rows read RSTUUTSR over UTSRRSTU, where R is
IREF, S is ICN, T is ICP and U is IBP. IBP carries the reference current as the
tail of the VBP op-amp.

Each matched row ends in a dummy group at both ends, and a row of dummy groups
lies above and below the pair. Every dummy has its gate, drain and source on
VSS. A p+ guard ring tied to VSS surrounds the array. The Metal2 VSS bands and
dummy gate buses of every row run out over the ring and drop onto it through
Via1. Metal3 straps join each branch's bands in both rows, and the IREF straps
also reach both gate buses. The straps of the left end are repeated in mirror
image at the right end.

The ports of the cell are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - IREF
     - reference input, the common gate and the diode's drain
   * - ICN, ICP, IBP
     - branch drains, each sinking the reference current times its ratio
   * - VSS
     - sources, dummies and the p+ ring

3 Ratio Error
=============

The bench mirror_ratio feeds 10 uA into IREF and holds every branch drain at the
diode's own voltage, so that the figure is the mismatch of the mirror alone. It
prints each branch's ratio error against IREF. The stretch rows hold each error
within 5 % in every one of 40 mismatch samples at tt. An error of 5 % moves a
replica's gate-source voltage by a few mV, far less than the spread of the
reference resistor itself.

The kit's mismatch model gives the HV nMOS a threshold sigma of 7 mV over the
square root of the gate area in um2. A branch of 8 fingers of 6 um x 2 um has
96 um2, so its sigma is 0.714 mV, and the difference between two branches has
1.01 mV. At gm/Id = 15.0 /V, read from two operating points of the schematic at
10 uA and 10.1 uA, the hand value of the ratio error sigma is 1.51 %. The
sigma of the diode voltage, which is one branch's threshold sigma, is a second
check on the model.

The figures below come from ``signoff run signoff/burst_driver.toml`` on commit
02176a6 with signoff 1.6c, on 2026-12-21, on the extracted netlist. The sigmas
are taken from the 40 sample logs of the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Sigma
     - Hand sigma
   * - ICN error (%)
     - -2.52
     - 3.59
     - 1.29
     - 1.51
   * - ICP error (%)
     - -2.61
     - 3.96
     - 1.44
     - 1.51
   * - IBP error (%)
     - -2.50
     - 2.43
     - 1.21
     - 1.51
   * - IREF voltage (V)
     - 0.653
     - 0.656
     - 0.0007
     - 0.00071

The sample sigmas lie 5 to 20 % under the hand value, which is within the
spread of a sigma taken from 40 samples.

With the branch drains at VDDL instead, every branch reads 3.7 % high at tt
without mismatch, from the channel-length modulation of the 2 um devices. That
error belongs to the branch that each output feeds and is not part of the rows.
A gate length of 4 um was also run on the 1:1:1:1 mirror of commit ae5aa5a. It
brought the sigma down to 0.67 to 0.86 %, but the cell grew from 2,457 um2 to
4,076 um2, more than the whole bias allowance of the area budget (Burst Driver
Architecture, section 3.5). The reference resistor's own spread is larger than
either sigma, so 2 um was kept.

4 Reference Current
===================

The bench bias_reference runs reference_resistor from VDD into the IREF diode
with the branch drains at the diode's voltage, at the four corners of the
specification. The current follows the rppd sheet resistance of the corner,
which the kit moves by 10 % each way, and the diode voltage. The stretch row
holds it between 8.5 uA and 11.5 uA. The fast-charge sections take 30 times the
reference current (Burst Driver Architecture, section 2.4), and 8.5 uA still
charges 5.5 pF to 2.1 V in 45 ns, inside the 75 ns PRE pulse.

The hand value is (VDD - Vdiode) / R, with R the extracted 267.7 kohm at tt
scaled by the corner's sheet resistance (234 or 286 ohm against 260 ohm). The
figures below come from ``signoff run`` on commit ae5aa5a with signoff 1.6c, on
2026-12-20. The run on de1978e gave the same currents.

.. list-table::
   :header-rows: 1

   * - Corner
     - IREF (uA)
     - Diode (V)
     - Hand IREF (uA)
   * - tt
     - 9.886
     - 0.653
     - 9.886
   * - ss_hot
     - 8.950
     - 0.640
     - 9.032
   * - ff_cold
     - 11.028
     - 0.662
     - 10.951
   * - ff_hot
     - 11.221
     - 0.565
     - 11.353

The simulated current lies within 1.2 % of the hand value at every corner. The
rest is the temperature coefficient of rppd, which the hand value leaves out.

5 Open Items
============

- The pMOS mirror that turns ICN into a current from VDD and the replicas are
  written in replica_bias as a netlist (Burst Driver Circuit, section 5). Its
  fast-charge sections and its layout are not built yet.
- The ratio error is held at tt only. Mismatch samples at the other corners are
  not run.
