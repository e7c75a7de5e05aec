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
the cascode gates VCN and VCP and the level VBP at the far end of RB, and charges
them fast during PRE. EN opens every static path through the power-down cell, and
a carrier-loss detector mutes the stacks when an RFIN input stops. The cells that
are not yet laid out (predriver, carrier_detector, replica_bias, level_shifter,
power_down, gate_clamp) are written as netlists only and are placed ahead of the
top schematic in build/netlist/burst_driver.spice. Only kit devices appear in the
block.

The instances of the top schematic are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 18 50

   * - Instance
     - Cell
     - Function
   * - XSHIFT
     - level_shifter
     - internal mute MUTEI (MUTE, not EN or LOSS) at VDDL level and as MUTEH, MUTEHB; EN as ENH, ENHB; PRE gated with EN as PREH, PREHB
   * - XPRE
     - predriver
     - gated VDDL (VDDLG), nMOS and pMOS drives of each side, replica drive DREP and DREPB
   * - XDET
     - carrier_detector
     - LOSS while either RFIN input rests at one level
   * - XDVDDL
     - decap_vddl
     - 10 pF on VDDLG
   * - XBIAS
     - replica_bias
     - reference, mirror, VCN and VCP replicas, fast-charge sections, MUTE-gated bleeders, VBP generator
   * - XOFF
     - power_down
     - bias supply switch VDDB, clamps of REF, VCN and VCP while EN is low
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
below.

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
     - carrier of stacks A and B, 0 V to VDDL, each driven at least as strongly
       as from a sg13g2_buf_16 on VDDL. RFIN_P also feeds the VBP replica, so it
       loads its driver more than RFIN_N. Driven from a sg13g2_buf_4 the driver
       gives no output, and from a sg13g2_buf_8 H2 over mismatch fails the
       specification's row at ss_hot.
   * - EN
     - input
     - turns the gate device, the bias supply and the bias nodes on; mutes while low
   * - PRE
     - input
     - switches the fast-charge sections on, only while EN is high
   * - MUTE
     - input
     - with LOSS, parks the drives, clamps RB to VDD, turns the bleeders on
   * - OUTP, OUTN
     - output
     - differential RF output

3 Pre-driver
============

The pre-driver runs from VDDLG, a copy of VDDL gated by an HV nMOS of 1,100 um
whose gate is driven from ENH through an rppd of about 5 kohm, and decoupled by
decap_vddl after the device. Each side has
two paths from its RFIN input. The nMOS drive is a NAND2 of RFIN and the inverse
of MUTE followed by an inverter onto the MN1 gate (GNA, GNB). The pMOS drive is a
NOR2 of RFIN and MUTE followed by an inverter onto the bottom plate of CC (DPA,
DPB). MUTE therefore holds each MN1 gate low and each CC drive high. Both drives
are in phase with their RFIN input, so side A pulls OUTP low while RFIN_P is
high.

The dead time is made by skewing the two gates. The series devices of the NAND2
and the NOR2 are 1.29 and 1.18 times an inverter's width, where a balanced gate
would need 2, so the edge that turns a switch on is slower than the edge that
turns the other switch off. The last inverters are sized for a fanout of 3.35
onto MN1 and onto 0.8 times MP1, and the first gates for a taper of 1.5 from
them. With a taper of 3 the switch gates saw ramps of about 150 ps at ss_hot,
and the driver gave 5.6 dBm there.

The rppd on the gate device's gate makes VDDLG rise over about 10 ns when EN
rises. Driven straight from ENH, VDDLG came up within 2 ns, its inrush rang the
VDDL bond wire, and the drives that park high as VDDLG rises kicked each MP1
gate about 0.8 V above VDD through CC. That kick lifted XPA to 3.55 V and gave
the pMOS bleeder switch 3.63 V of gate-drain voltage at tt. With the rppd, XPA
peaked at 3.38 V in a 40 ns run of the burst's start at tt on commit db9724f.

The gate device is wider than the 10 ohm of the plan. Each point of its width
was traded on the pout bench against the fanout, because the drop across it
costs drive at ss_hot while the chains' power costs efficiency at ff_hot
(section 8).

A scaled copy of side A's pMOS drive, which MUTE never reaches, gives DREP and its
complement DREPB. Their on-fraction sets VBP (section 4).

The dead time at the switch gates, taken from ``python3 benches/predriver_char.py``
on commit de1978e with ideal VCN and VCP and an estimate of VBP, is given below.
Rise is the MN1 gate turning on after MP1 turns off, fall the reverse. D is the
fraction of a period that DPA and the copy DREP spend below half of VDDLG.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - Dead time, rise (ps)
     - 3.7
     - 6.6
     - 5.8
     - 9.3
   * - Dead time, fall (ps)
     - 3.6
     - 8.3
     - 0.2
     - 0.9
   * - D of DPA
     - 0.461
     - 0.427
     - 0.470
     - 0.469
   * - D of DREP
     - 0.446
     - 0.418
     - 0.469
     - 0.468
   * - VDDLG mean (V)
     - 1.183
     - 1.121
     - 1.245
     - 1.238

The falling edge keeps under 1 ps of dead time at the fast corners, and the same
bench shows 10 to 12 ps of overlap there in the first periods after MUTE falls,
with its estimated VBP. A longer dead time at the fast corners cost efficiency at
ss_hot in every point that was run (section 8).

4 pMOS Gate Feed
================

CC couples the pMOS drive onto the MP1 gate, so the gate swings from VDD down by
k VDDL, where k = CC / (CC + Cgate) is 0.87 to 0.91 over the corners
(predriver_char). RB joins each gate to RBF. While MUTE is high, gate_clamp ties
RBF to VDD, so each MP1 gate sits at VDD and CC holds its Transmit charge. When
MUTE falls, the gate's waveform starts with its high level at VDD and its mean at
VDD - k D VDDL, set by that charge, so no step follows the release.

RBF is then handed to VBP through a long HV pMOS of about 300 kohm. The gates
keep the mean that CC gave them and move to VBP only over about 2 us, so VBP
must equal that mean at DC, and settling within about 1 us is enough. The mean
drop of the gates below VDD follows VDDLG - mean(DREP) more closely than
mean(DREPB), because the replica's DREPB edges lose more of its high time at
ss_hot. The pout bench gave the gates' mean at 1.017 (tt) and 1.033 (ss_hot)
times VDDLG - mean(DREP), against 1.069 and 1.167 times mean(DREPB).

VBP is therefore made in replica_bias as VDD - a (VDDLG - mean(DREP)) with a =
29/28. DREP passes two RC sections of rppd and cap_cmim into a difference
amplifier of rppd resistors around a two-stage op-amp of HV devices. Each
resistor is a whole number of 0.5 um x 20 um units long, and a is the ratio of
those numbers. Each is written as one rppd of the units' total length, because
118 separate units made the pout run at ff_hot take 15 times as long. The op-amp's
tail is branch IBP of bias_mirror (10 uA), its output stage sinks a further
bias_mirror unit current, and a Miller cap with a series rppd compensates it. A
cap across the feedback resistor cancels the pole that the rppd parasitics put
at the inverting input. The ideal-source bench (bias_amp.sp, driven by
bias_char) gives the figures below at the corner's VDDLG. VBP's hand value is
VDD - a D VDDLG. The figures come from ``python3 benches/bias_char.py`` on commit
23e17d8, on 2026-12-21, with the resistors still written unit by unit. The tt column comes from a run of 1.5 us, the others from
runs of 1 us. The loop gain at DC was 59 to 61 dB at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - On-fraction D
     - 0.40
     - 0.45
     - 0.45
     - 0.50
   * - VBP minus hand value (mV)
     - -1.8
     - -2.5
     - -1.8
     - -2.0
   * - Settling to 10 mV from D = 0 (ns)
     - 367
     - 471
     - 255
     - 214
   * - Ripple (mV peak to peak)
     - 0.09
     - 0.08
     - 0.14
     - 0.14
   * - Unity-gain frequency (MHz)
     - 7.2
     - 4.9
     - 11.3
     - 6.6
   * - Phase margin (deg)
     - 95
     - 95
     - 93
     - 88
   * - Op-amp current from VDD (uA)
     - 24.0
     - 21.5
     - 26.7
     - 26.6
   * - replica_bias current from VDD in Transmit (uA)
     - 69.9
     - 62.1
     - 78.1
     - 78.1

In pout runs of 1,000 periods on a copy of commit 23e17d8 (``signoff sim`` with
the run lengthened), the gates' mean and VBP were read over the last 20 periods.
No run of that length was made at ff_cold or ff_hot. VBP starts from VDD - a VDDLG, since DREP rests low from the DC start,
and was still rising at the end of the run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - Gates' mean minus VDD at 408 ns (V)
     - -0.546
     - -0.493
   * - VBP minus VDD at 408 ns (V)
     - -0.554
     - -0.499
   * - VDD - a (VDDLG - mean(DREP)) minus VDD, DREP of a 600-period run (V)
     - -0.550
     - -0.489

The clamp needs a VDD-level MUTE. level_shifter holds three cross-coupled pairs
of HV pMOS with HV nMOS pull-downs, for the internal mute, EN and PRE, and draws
no static current. Its input logic runs from the ungated VDDL. The internal mute
MUTEI is high when MUTE is high, EN is low or the carrier-loss detector raises
LOSS, and it drives the pre-driver's MUTE gates through three inverters, because
those gates hold about 110 um of LV devices. PRE is gated with EN before it is
shifted, so PRE alone opens nothing (Design Review of the Burst Driver Plan,
finding 12). LOSS comes from the gated VDDL, which floats once EN is low, so the
NOR3 that forms the internal mute takes ENB on its pMOS nearest the supply.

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
HV switch on MUTEHB. Both are off in Transmit. MP2 is 2.5 times as wide as MN2,
so the pMOS bleeders source more than the nMOS bleeders sink, and the outputs
rest near VDD in Settle.

When MUTE falls, the gate charge of the cascodes moves VCP by about 0.3 V and VCN
by about 0.1 V within a nanosecond, and the replicas, at 10 uA into 5 pF, bring
them back only over tens of ns. The pout windows read the driver in that state.

The fast-charge sections that bring these nodes up during PRE, and the
power-down path that opens them while EN is low, are described in section 12.

6 Pout Bench
============

benches/pout.sp runs the driver from the Settle operating point into the bench
load of benches/load_network.sp, with every supply through its bond wire.
RFIN_P and RFIN_N run in antiphase from t = 0 with 30 ps edges, and MUTE falls
after 12 periods (5 ns). Two windows of 8 periods follow from 24 periods (10 ns)
to 40 periods (16.7 ns). The logic inputs are referred to VSS, as from logic on
the same die. Referred to the bench ground instead, they put the 0.3 V bounce
of VSS on every gate and gave 28.6 % at tt in place of 33.2 %. The RFIN sources
of every bench in this document are ideal voltage sources, so the edges at those
pins do not slow with the input load of section 2.

benches/pout.py reads the waveforms that the deck writes with wrdata and computes
the figures with canstack/measure. Pout, the harmonics and the power of every
source (VDD, VDDL, RFIN_P, RFIN_N, EN, PRE, MUTE) come from an FFT of the
coherently resampled second window and again from trapezoidal integration of the
raw time points. The two results are printed as gaps. The two windows must
agree within 0.05 dB, or every power figure is printed past its limit with the
reason. The stress figures are the largest magnitude of Vgs, Vgd, Vgb and Vds over
every LV and every HV device that the netlist under test holds, from t = 0 to the
end of the run, release included. The deck also prints ngspice's own average of
VDD's power over the second window, which the post script holds against its own
(supply_check_pct).

The post script also prints the dead time of each side at both edges, from the
switch gates' crossings of their thresholds. The rising-edge dead time runs from
the MP1 gate rising through VDD less the pMOS threshold (MP1 turning off) to the
MN1 gate rising through the nMOS threshold, and the falling-edge one from the MN1
gate falling through its threshold to the MP1 gate falling through its own. A
negative dead time is an overlap. The thresholds are those of the corner, read
from one diode-connected finger of each switch in the deck, fed with 100 nA
times W/L from a bench supply of its own that the efficiency does not count. The
figures below come from ``signoff sim signoff/burst_driver.toml pout --schematic
--samples 0 -j 1`` at each corner on commit 3d06832, signoff 1.6c, 2026-12-21,
as the least over the two windows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - nMOS, pMOS threshold (V)
     - 0.373, 0.412
     - 0.388, 0.438
     - 0.367, 0.396
     - 0.277, 0.298
   * - Side A rise, fall (ps)
     - -24.5, -23.0
     - -22.2, -19.1
     - -16.5, -21.6
     - -31.3, -38.2
   * - Side B rise, fall (ps)
     - -24.5, -23.1
     - -21.9, -18.9
     - -16.3, -21.5
     - -31.0, -38.0

MN1 and MP1 overlap at their thresholds on both edges at every corner. At mid
levels the same edges read a few ps of dead time (section 3), because each gate
crosses its threshold well before the middle of its swing, and the pre-driver's
skew was sized at mid levels. ngspice's own measure statements on one side A
transition at tt gave -24.370 and -22.990 ps against -24.370 and -22.985 ps from
the post script, and a 1 ps step moved the least dead time by 0.001 ps at tt and
0.018 ps at ff_cold. The overlap is on the pending list (plan:case:dead_time_overlap).

6.1 Step Limit
--------------

The deck runs its transient with a step limit of 3 ps. The limit was chosen as
the largest for which every figure that a row or a planted fault reads from the
bench moves by less than a tenth of its margin against a second run at 1 ps, at
the row's tightest corner. Every transient bench added later is held to the same
rule. The runs were ``signoff sim`` of the pout bench with ``--schematic
--samples 0 -j 1`` at each corner, on commit 92ea80f with signoff 1.6c, on
2026-12-21. Each ran a copy of the configuration that named a copy of the deck
with its step limit changed.

The figures at the tightest corners are given below. The margin is taken from
the 1 ps value, and the gaps are read where they are largest at 1 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - 1 ps
     - 3 ps
     - Move
     - Tenth of margin
   * - Pout (dBm)
     - ss_hot
     - 10.853
     - 10.851
     - 0.002
     - 0.085
   * - Pout (dBm)
     - ff_hot
     - 12.585
     - 12.582
     - 0.003
     - 0.258
   * - Total efficiency (%)
     - ss_hot
     - 30.448
     - 30.436
     - 0.012
     - 0.045
   * - Total efficiency (%)
     - ff_hot
     - 30.326
     - 30.301
     - 0.025
     - 0.033
   * - H2 (dBc)
     - ff_hot
     - -60.967
     - -60.956
     - 0.011
     - 3.597
   * - LV stress (V)
     - ff_cold
     - 1.4796
     - 1.4787
     - 0.0009
     - 0.0020
   * - HV stress (V)
     - ff_hot
     - 3.5625
     - 3.5625
     - 0.0000
     - 0.0037
   * - Pout, FFT against time (dB)
     - ff_cold
     - 0.0002
     - 0.0018
     - 0.0016
     - 0.0050
   * - Efficiency, FFT against time (points)
     - ff_cold
     - 0.0023
     - 0.0135
     - 0.0113
     - 0.0498
   * - Pout, second window against first (dB)
     - ss_hot
     - 0.0070
     - 0.0070
     - 0.0000
     - 0.0043
   * - Efficiency, second window against first (points)
     - ss_hot
     - 0.0271
     - 0.0271
     - 0.0000
     - 0.0473
   * - VDD power, post script against ngspice (%)
     - tt
     - 0.0042
     - 0.0123
     - 0.0081
     - 0.0996

The efficiency at ff_hot and the LV stress at ff_cold set the limit. At 3.5 ps
they moved by 0.034 points and 0.0024 V, and at 4 ps by 0.046 points and
0.0039 V, past a tenth of their margins (0.033 points and 0.0020 V). The 40
mismatch samples of the H2 row were not rerun. H2 moved by at most 0.011 dB at
the corners, against 1.3 dB for a tenth of the margin of the worst sample.

The half-width fault (section 10) was run in the same way at ss_hot on a patched
copy of the same commit. Its H2 is given below.

.. list-table::
   :header-rows: 1

   * - Step limit
     - H2 with the fault at ss_hot (dBc)
   * - 1 ps
     - -25.007
   * - 2 ps
     - -25.001
   * - 3 ps
     - -24.990

At 3 ps the fault is caught by 0.010 dB, but the step moves this figure by
0.017 dB, more than its distance from the limit, and at 1 ps the fault is still
0.007 dB inside the row. The catch therefore rests on the step limit rather than
on the fault.

The cost of each run is its CPU time (user and system time of the whole
``signoff sim`` process, post script included, with one ngspice thread) divided
by the 16.68 ns simulated. It is given below in core-s/ns.

.. list-table::
   :header-rows: 1

   * - Step limit
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1 ps
     - 2.88
     - 2.71
     - 2.92
     - 3.17
   * - 2 ps
     - 1.52
     - 1.44
     - 1.69
     - 1.66
   * - 3 ps
     - 1.20
     - 1.03
     - 1.13
     - 1.26

Up to three of these runs shared the machine with other work. A repeat of the
2 ps and 3 ps runs, two at a time under heavier load, read between 0.08 lower
and 0.21 core-s/ns higher.

The stacks were then redrawn in columns (Burst Driver Stacks, section 1), which
gives each cascode less source junction on its inner node, so the schematic moved.
The 1 ps and 3 ps runs were repeated at all four corners on commit 1d7d9ef, the
redrawn stacks with the 3 ps deck, in the same way (signoff 1.6c, 2026-12-21).
The figures that set the limit are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - 1 ps
     - 3 ps
     - Move
     - Tenth of margin
   * - Pout (dBm)
     - ss_hot
     - 10.883
     - 10.881
     - 0.002
     - 0.088
   * - Total efficiency (%)
     - ss_hot
     - 30.975
     - 30.963
     - 0.012
     - 0.098
   * - Total efficiency (%)
     - ff_hot
     - 30.807
     - 30.780
     - 0.027
     - 0.081
   * - LV stress (V)
     - ff_cold
     - 1.4796
     - 1.4787
     - 0.0009
     - 0.0020
   * - HV stress (V)
     - ff_hot
     - 3.5625
     - 3.5625
     - 0.0000
     - 0.0037
   * - Pout, FFT against time (dB)
     - ff_cold
     - 0.0002
     - 0.0018
     - 0.0016
     - 0.0050
   * - Pout, second window against first (dB)
     - ss_hot
     - 0.0068
     - 0.0068
     - 0.0000
     - 0.0043
   * - H2 with the half-width fault (dBc)
     - ss_hot
     - -25.316
     - -25.299
     - 0.017
     - 0.032

Every figure moves by less than a tenth of its margin, so 3 ps holds for the
redrawn stacks. The half-width fault now lies 0.3 dB inside its row at both steps,
so its verdict no longer rests on the step limit (section 10).

7 Figures
=========

The figures below come from ``signoff run signoff/burst_driver.toml`` on commit
02176a6 with signoff 1.6c, on 2026-12-21, on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - Pout (dBm)
     - at least 10
     - 12.34
     - 10.85
     - 13.11
     - 12.58
   * - Total efficiency (%)
     - at least 30
     - 33.54
     - 30.44
     - 33.32
     - 30.32
   * - H2 (dBc)
     - at most -25
     - -62.9
     - -64.0
     - -62.2
     - -61.0
   * - H3 (dBc)
     -
     - -41.5
     - -46.3
     - -39.3
     - -39.5
   * - LV stress (V)
     - at most 1.5
     - 1.393
     - 1.371
     - 1.479
     - 1.441
   * - HV stress (V)
     - at most 3.6
     - 3.550
     - 3.537
     - 3.561
     - 3.563
   * - Pout, FFT against time (dB)
     - at most 0.05
     - 0.0007
     - 0.0007
     - 0.0008
     - 0.0008
   * - Efficiency, FFT against time (points)
     - at most 0.5
     - 0.006
     - 0.006
     - 0.007
     - 0.006
   * - Pout, second window against first (dB)
     - at most 0.05
     - 0.004
     - 0.007
     - 0.003
     - 0.006
   * - Efficiency, second window against first (points)
     - at most 0.5
     - 0.006
     - 0.027
     - 0.007
     - 0.013
   * - VDDLG ripple, peak to peak (mV)
     -
     - 34
     - 9
     - 71
     - 61
   * - MP1 gate high level minus VDD, A and B (mV)
     -
     - -24, -27
     - -33, -35
     - -11, -14
     - -31, -34
   * - Even-mode H2 at the outputs (dBc)
     -
     - -41.1
     - -37.8
     - -51.4
     - -49.5
   * - VDD power (mW)
     -
     - 42.05
     - 32.55
     - 51.02
     - 49.42
   * - VDDL power (mW)
     -
     - 8.70
     - 7.09
     - 10.02
     - 9.96

The worst LV device at ff_cold is the nMOS of the last inverter of side A's pMOS
drive, whose gate-drain voltage reaches 1.48 V when CC kicks DPA past the rail.
The worst HV device at every corner is a pMOS of the level shifter's latch, at
VDD plus its bond-wire ring against VSS's bounce, 0.04 to 0.06 V under the row.

Over the 40 mismatch samples of h2_mismatch at tt, H2 ranged from -64.6 to -37.7
dBc, Pout from 12.30 to 12.38 dBm, the efficiency from 32.99 to 33.80 % and the LV
and HV stress up to 1.415 V and 3.553 V. The supply check at tt gave 0.00002 %.

7.1 After the Stack Redraw
--------------------------

The stacks drawn in columns give each cascode a third less source junction on its
inner node, so the schematic driver moved. The figures below come from ``signoff
run signoff/burst_driver.toml`` in .ci/run on a clean clone of commit eeded02 (the
stacks in columns, 3 ps step), signoff 1.6c, 2026-12-21, on the schematic. The
rest of the table above was not repeated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - Pout (dBm)
     - at least 10
     - 12.36
     - 10.88
     - 13.12
     - 12.60
   * - Total efficiency (%)
     - at least 30
     - 34.03
     - 30.96
     - 33.75
     - 30.78
   * - H2 (dBc)
     - at most -25
     - -62.8
     - -64.3
     - -62.3
     - -61.0
   * - LV stress (V)
     - at most 1.5
     - 1.395
     - 1.391
     - 1.479
     - 1.440
   * - HV stress (V)
     - at most 3.6
     - 3.550
     - 3.537
     - 3.560
     - 3.563

Over the 40 mismatch samples at tt, H2 ranged from -65.0 to -37.7 dBc.

8 Losses at ss_hot
==================

``python3 benches/pout_losses.py`` reruns a pout run folder with zero-volt
probes in the top schematic and splits the second window's input power. The
table below comes from the ss_hot folder of the run of section 7. Its
efficiency, 30.45 %, is within 0.01 points of the post script's. Switch gates is the charge
that the last inverters push into the MN1 gates and CC, times VDDLG. Stack
conduction is the loss while an output rests within 10 % of VDD from a rail, and
stack switching the rest of the stacks' loss.

.. list-table::
   :header-rows: 1

   * - Part
     - Power (mW)
   * - Load
     - 12.17
   * - Bench network
     - 3.35
   * - Stack switching
     - 16.24
   * - Stack conduction
     - 0.58
   * - Switch gates
     - 4.13
   * - Inverter chains, replica and gate device
     - 2.96
   * - Bias, level shifter and clamp
     - 0.18
   * - RFIN and logic sources
     - 0.32
   * - Bond wires and VDD decoupling
     - 0.03
   * - Total input
     - 39.97

The stacks lose 1.4 times the load power, almost all of it while switching,
because the output capacitance is not fully swung within the dead time. The
pre-driver takes 7.1 mW. The efficiency row is met at ss_hot by 0.44 points and
at ff_hot by 0.32 points. The points run on the way are recorded in section 9.

9 Attempts on the Efficiency Row
================================

The efficiency row was first met in the sizing study with ideal drives (Burst
Driver Sizing Study, section 6). With the drawn pre-driver it was missed at
ss_hot until the points below. Each figure comes from ``signoff sim pout`` at
the corner on the schematic, on the commit named, with the sizes changed as
listed. Thirteen more points of fanout, skew and p to n ratio, run before RBF
was handed over through 300 kohm, gave 27.1 to 29.2 % at ss_hot in their first
window and are not listed.

.. list-table::
   :header-rows: 1

   * - Point
     - Change
     - ss_hot (%)
     - ff_hot (%)
   * - 160ccaf
     - taper 3, fanout 3, gate device 300 um
     - 14.0, windows disagree
     - not run
   * - 160ccaf
     - taper 1.5
     - 29.2 to 29.7, windows disagree
     - not run
   * - 382f382
     - taper 1.5, fanout 2.75, series 1.41 and 1.18, RBF through 300 kohm
     - 29.20
     - 30.09
   * - 382f382
     - as above, gate device 500 um
     - 29.89
     - 29.95
   * - 382f382
     - gate device 700 um
     - 30.10
     - 29.88
   * - 382f382
     - gate device 700 um, fanout 3.0
     - 30.01
     - 30.05
   * - 382f382
     - gate device 1,100 um, fanout 3.2
     - 30.23
     - 30.09
   * - 382f382
     - gate device 1,100 um, fanout 3.35
     - 30.14
     - 30.16
   * - de1978e
     - as above, series 1.29 and 1.18 for no overlap at tt
     - 30.40
     - 30.28
   * - 23e17d8
     - VBP from the difference amplifier
     - 30.46
     - 30.33
   * - 02176a6
     - its resistors written as one rppd each
     - 30.44
     - 30.32

10 Half-Width Fault
===================

tests/faults/half_width_nmos.patch halves the fingers of stack A's nMOS switch
MN1A in the netlist. signoff runs the H2 row on the patched copy. The fault is
not caught: at ss_hot H2 reaches -25.30 dBc, 0.3 dB inside the row, and it stays
lower at the other corners. It is a listed miss on the pending list. On commit
de1978e, with the steered VBP generator, the same fault read -24.92 dBc at ss_hot
and was caught. With the stacks drawn before the columns, at the 2 ps step of
section 7, it read -25.00 dBc, 0.001 dB inside the row, and at 3 ps -24.99 dBc,
past the row by less than the step's own error (section 6.1). The figures below
come from ``signoff sim`` of the pout bench with ``--schematic --samples 0`` on a
patched copy of commit 1d7d9ef (the stacks in columns, 3 ps step), signoff 1.6c,
2026-12-21.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - H2 with the fault (dBc)
     - -29.5
     - -25.3
     - -32.5
     - -29.0
   * - Even-mode H2 at the outputs (dBc)
     - -38.8
     - -35.6
     - -46.8
     - -42.5

The balun shorts the even mode at 2 f0, so most of the asymmetry stays at the
outputs, and H2 at the load is set by the balun's imbalance. The design review
estimated -34 dBc before filtering (finding 5), and the sizing bench gave -27.1
dBc at tt. The network is set by the architecture, and the design is not made
weaker to catch the fault.

With the wake cells (section 14) the fault is caught. In ``signoff run`` within
.ci/run on a clean clone of commit 33111c8, signoff 1.6c, 2026-12-21, H2 with the
fault read -24.35 dBc at ss_hot, 0.65 dB past the row, and -31.9 dBc at best
elsewhere. Which of the changes of section 14 moved it was not isolated. The
margin of 0.65 dB is more than the 0.017 dB that the step moved this figure in
section 6.1, and the pending list no longer carries the fault.

11 Driver with Extracted Stacks
===============================

Until the whole driver is laid out, its efficiency after extraction is measured
with the extracted stacks in the schematic driver. ``make pout-stacks``
(benches/pout_stacks.py) runs ``signoff extract`` for stack_n and stack_p, checks
that each extracted subcircuit has the schematic's ports in name and order, and
writes copies of the assembled driver netlist in which the extracted stacks replace
the schematic ones. signoff reads each copy through the ``driver`` entry of
[vars], and the crossing corner through signoff/pout_stacks.toml. Every wiring
resistor of the extraction is given the kit's metal coefficient, TC1 =
3.53e-3 /K from its parasitic-resistor model, because signoff's extracted
resistors carry none. The factor is 1.205 at 85 C and 0.763 at -40 C. Each figure
is printed beside the schematic driver and the same driver with pre_layout=0 on
the stack devices only (the devices without wiring).

The figures below come from ``make pout-stacks`` on commit 7d81347 (the stacks in
columns), signoff 1.6c, 2026-12-21, with the stacks drawn before (commit 7de4603,
the same study and day) in the last column. The crossing is ss_hot with best-case
passives (ss, 85 C, res and cap bcs, VDDL 1.14 V).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - Devices without wiring
     - Extracted stacks
     - Extracted, stacks before
   * - Total efficiency (%)
     - tt
     - 34.03
     - 38.56
     - 36.85
     - 31.92
   * - Total efficiency (%)
     - ss_hot
     - 30.96
     - 34.64
     - 34.24
     - 28.83
   * - Total efficiency (%)
     - ff_cold
     - 33.75
     - 39.22
     - 36.63
     - 32.28
   * - Total efficiency (%)
     - ff_hot
     - 30.78
     - 35.76
     - 33.30
     - 28.78
   * - Total efficiency (%)
     - crossing
     - 30.63
     - 34.54
     - 34.02
     - 28.53
   * - Pout (dBm)
     - tt
     - 12.36
     - 12.57
     - 12.39
     - 11.98
   * - Pout (dBm)
     - ss_hot
     - 10.88
     - 11.35
     - 11.13
     - 10.49
   * - Pout (dBm)
     - ff_cold
     - 13.12
     - 13.29
     - 13.13
     - 12.85
   * - Pout (dBm)
     - ff_hot
     - 12.60
     - 12.79
     - 12.58
     - 12.17
   * - Pout (dBm)
     - crossing
     - 10.79
     - 11.32
     - 11.07
     - 10.40
   * - H2 (dBc)
     - tt
     - -62.8
     - -64.8
     - -53.3
     - -53.1
   * - H2 (dBc)
     - ss_hot
     - -64.3
     - -65.8
     - -53.1
     - -44.4
   * - H2 (dBc)
     - ff_cold
     - -62.3
     - -65.3
     - -56.5
     - -60.8
   * - H2 (dBc)
     - ff_hot
     - -61.0
     - -63.6
     - -52.4
     - -59.0
   * - H2 (dBc)
     - crossing
     - -63.8
     - -65.2
     - -53.4
     - -44.3

With the stacks in columns the driver reads 33.3 % or more at every corner, above
the 31.5 % set for this step, which leaves room for the wiring of the cells not
yet drawn. The schematic reads lower than the extracted stacks, because the kit's
pre_layout estimate of the devices' layout capacitance is larger than the wiring
that is drawn. The LV stress with the extracted stacks is 1.478 V at ff_cold and
the HV stress 3.563 V at ff_hot, as on the schematic.

The wiring capacitance and resistance were also run alone at ss_hot and ff_hot.
The C only run removes every wiring resistor and merges its nodes, and the R only
run removes every wiring capacitor. The efficiencies are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices without wiring (%)
     - C only (%)
     - R only (%)
     - Extracted stacks (%)
     - Stacks before: C only, R only, extracted (%)
   * - ss_hot
     - 34.64
     - 35.21
     - 33.69
     - 34.24
     - 31.57, 31.57, 28.83
   * - ff_hot
     - 35.76
     - 34.06
     - 34.87
     - 33.30
     - 30.87, 32.82, 28.78

The wiring capacitance now costs 1.7 points at ff_hot against 4.3 before. At
ss_hot the C only run reads 0.6 points above the devices without wiring. The
capacitance it adds on the outputs shifts the tuning of the load, which is the
likely cause, but no run was made to confirm it. The wiring resistance costs
about 0.9 points, against 2.4 to 2.6 before. Without the coefficient the stacks drawn before
read 29.29 % at ss_hot, which is the 29.30 % measured when they were first
extracted, so the coefficient costs 0.45 points there.

The extracted-stack runs cost 7.2 to 12.7 core-s per simulated ns of ngspice CPU
time (8.1 at ss_hot), against 9.3 to 16.3 for the stacks drawn before and 0.9 to
1.0 for the schematic at the 3 ps step. Seven runs shared the eight cores. Two extractions of the same GDS give the
same element values but may attach some capacitors to other pieces of the same
net, which moved the efficiency by up to 0.01 points and H2 by up to 0.13 dB
between two runs of the study on the stacks drawn before.

12 Fast Charge and Power-down
=============================

With a 10 uA reference, REF, ICN, VCN and VCP each carry a few pF and would take
hundreds of ns to come up after EN rises. During PRE a fast-charge section
stands beside each of them: a copy 30 times wider of the mirror diode or of the
replica, fed 30 times the branch current at the node's level, and switched onto
the node by HV switches on PREH and PREHB. At equal current density each section
holds its node at the level that the steady circuit will hold, so nothing
overshoots when PRE falls. Each section is fed through its own rppd resistor,
scaled from reference_resistor for the voltage across it, because a mirror 30
times wider would add about 3 pF to REF or ICN. REF and ICN get sections of their
own diode devices, joined to the node through a pass switch. VCN's section feeds
a replica on VDDLG from VDD, and VCP's sinks a replica on its own rppd string to
VSS. VBP is held at VDD during PRE, from where the op-amp brings it down in
Settle.

The levels below come from operating points of the whole driver in Settle and in
Precharge (EN and PRE high, MUTE high, RFIN static), on commit 94da4c2 with
ngspice-45, on 2026-12-21. Precharge stays within 20 mV of Settle at every
corner.

.. list-table::
   :header-rows: 1

   * - Node (V), Settle / Precharge
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - REF
     - 0.6531 / 0.6533
     - 0.6397 / 0.6368
     - 0.6614 / 0.6634
     - 0.5643 / 0.5641
   * - ICN
     - 2.5061 / 2.5050
     - 2.5197 / 2.5187
     - 2.4982 / 2.4975
     - 2.6027 / 2.6016
   * - VCN
     - 2.0250 / 2.0229
     - 1.9891 / 1.9869
     - 2.0575 / 2.0551
     - 1.9951 / 1.9916
   * - VCP
     - 1.0739 / 1.0667
     - 1.0553 / 1.0612
     - 1.0922 / 1.0735
     - 1.1348 / 1.1202
   * - VDD current (mA)
     - 0.145 / 1.336
     - 0.130 / 1.181
     - 0.163 / 1.516
     - 0.167 / 1.514

VCN's rise early in PRE was held against the hand value I / C at tt. I is
(VDD - VCN) over the feed RFN, 4,260 ohm from its 16.3 squares of rppd and its
heads, and C is the VCN node's 6.81 pF, read as Im(Y)/(2 pi f) at 10 MHz in an
AC run of the same netlist with VCN held at 0.5 V. From 0.2 V to 0.8 V VCN rose
at 0.0931 V/ns against 0.0965 V/ns by hand, a ratio of 0.965 (row vcn_rise, 0.7
to 1.4). The hand value leaves out the feed switch MFNS, about 575 ohm at
mid-rise, with which the ratio would read 1.095.

EN low opens every static path. power_down holds the HV pMOS that feeds
reference_resistor and the VBP input leg from VDD (VDDB), and clamps REF, VCN and
VDDLG to VSS and VCP to VDD. The op-amp's second stage is held off, and the gate
device's gate is pulled down through its rppd. The VDDLG clamp is weak (1 um by
2 um), because it fights the gate device for the 10 ns that the device takes to
turn off. Without it the pre-driver and the detector floated in Off, and ngspice
found no operating point of that state at ff_cold. The level
shifter's latches hold no current. In an operating point with EN low at ff_hot,
the 57 devices with a terminal on VDD or VDDL add up to the supply current within
0.002 %, 108.1 nA with PRE low and 110.8 nA with PRE high, from
``python3 benches/shutdown_dc.py --corner ff_hot`` on commit dc68ca3. The largest
are the last two inverters of the internal-mute buffer (47.0 and 19.1 nA, the
leakage of their off nMOS), the level shifter's input inverters (7.2 nA each),
the gate device (6.3 nA) and each MP1 (2.9 nA).

The planted fault no_fast_charge leaves the four sections out. At ss_hot the
burst then never comes within 0.5 dB of its final value before TX_EN falls, and
VCN is still at 4 mV when PRE ends, because REF and ICN have not come up. The
fault is an own test that runs the enable bench at ss_hot to 230 ns through
``signoff sim`` and must print the wake row as missed (Burst Driver
Architecture, section 3.6).

13 Carrier-Loss Protection
==========================

carrier_detector runs from VDDLG. Each level of each RFIN input has a sense node
that a 1 um LV pMOS recharges while the input sits at that level, and that four
fingers of bias_mirror's device (5 uA from REF) drain. While the carrier
runs, every node is recharged each period. When an input rests at one level, the
node of the other level falls below the threshold of a NAND4 within about nine
carrier periods and raises LOSS, which the level shifter adds to the internal
mute: the drives park, RB is clamped to VDD and the bleeders turn on. A hold node
stretches LOSS after the carrier returns. The hold node is clamped to VSS while
EN is low, because REF's fall at power-down otherwise coupled it to -0.4 V and
put 1.60 V across its charging pMOS at ff_cold.

The detect and release times below come from tests/test_detector.py, 15 ns runs
of the detector alone with an ideal 10 uA into a copy of the mirror diode, at the
corner's VDDL, on commit 33111c8. LOSS stayed at 0 V while both inputs ran. ff_cold
and ff_hot were not run.

.. list-table::
   :header-rows: 1

   * - Input at rest
     - Detect at tt (ns)
     - Release at tt (ns)
     - Detect at ss_hot (ns)
     - Release at ss_hot (ns)
   * - RFIN_P high
     - 3.73
     - 4.27
     - 3.75
     - 4.40
   * - RFIN_P low
     - 3.67
     - 4.37
     - 3.68
     - 4.45
   * - RFIN_N high
     - 3.81
     - 4.37
     - 3.87
     - 4.46
   * - RFIN_N low
     - 3.83
     - 4.31
     - 3.87
     - 4.43

Detection takes about 9 carrier periods. Each sense node is drained by four
fingers of bias_mirror's device, 1.25 uA each, because the reference diode has
eight. With one finger detection took 16 to 17 periods.

The protection costs 0.05 points of total efficiency at ss_hot: the pout bench
gave 31.25 % with the detector left out (LOSS tied to VSS) and 31.21 % with it,
both on commit 33111c8 with signoff 1.6c, 2026-12-21. The detector draws about
36 uW from VDDLG there, nearly all of it in its sinks.

The plan holds the mute after the carrier returns until VBP has settled again.
VBP follows DREP's mean through its slow op-amp (section 4), moves by up to 1 V
in a 150 ns stop and takes hundreds of ns to come back, longer than the bench's
50 ns restart. The mute is therefore released within a few ns of the carrier's
return, and the MP1 gates, which reach VBP only through the 300 kohm hand-over,
moved by at most 6 mV over a stop. This departure stays listed as
plan:case:loss_hold.

14 Pout after the Wake Cells
============================

The drives now take MUTE through the level shifter's buffered MUTEI instead of
the MUTE pin, so they release at another moment against the RB clamp. In the pout
windows at ss_hot the MP1 gates' high level sits about 40 mV below VDD, against
about 20 mV with the pin. MP1 conducts a little harder, and at ss_hot Pout rose by 0.13 dB and the efficiency by 0.43 points against a copy
whose drives take the MUTE pin directly (30.79 % against 31.23 %). The fast-charge replicas add
about 1.8 pF of gate to VCN and to VCP, worth 0.07 points there (31.16 % without
them). Over microseconds the gates move to VBP through the hand-over, so part of
the gain belongs to the bench's short run (plan:case:vbp_duty). These comparison
runs were made on commit 94da4c2.

The figures below come from ``signoff run signoff/burst_driver.toml`` in
.ci/run on a clean clone of commit 33111c8, signoff 1.6c, 2026-12-21, on the
schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - Pout (dBm)
     - at least 10
     - 12.38
     - 10.94
     - 13.14
     - 12.63
   * - Total efficiency (%)
     - at least 30
     - 34.28
     - 31.21
     - 34.07
     - 31.14
   * - H2 (dBc)
     - at most -25
     - -74.0
     - -62.7
     - -69.4
     - -68.6
   * - LV stress (V)
     - at most 1.5
     - 1.392
     - 1.348
     - 1.479
     - 1.437
   * - HV stress (V)
     - at most 3.6
     - 3.470
     - 3.478
     - 3.445
     - 3.474

Over the 40 mismatch samples of h2_mismatch at tt in the same run, H2 ranged from
-62.8 to -37.5 dBc.

15 Wake and Disable
===================

benches/enable.sp runs one burst from Off, with EN, PRE and MUTE from the burst
sequencer in d_cosim (Burst Sequencer, section 5). TX_EN rises at t = 0 just
after a clock edge, the worst phase, and falls at 220 ns. EN and PRE rise at
25 ns, PRE falls at 100 ns, MUTE falls at 125 ns, MUTE rises at 225 ns and EN
falls at 250 ns, each 17 ps later at the pins. The run ends at
300 ns. benches/enable.py first runs the pout deck at the same corner and takes
the fundamental of the load voltage over its second window as the final value.
The burst's envelope is the fundamental over each carrier period. wake_ns is the
end of the first period from which every period until TX_EN falls lies within
0.5 dB of the final value, and disable_ns the time from TX_EN falling to the
envelope staying 20 dB below it. The stress figures cover the whole burst.

The figures below come from ``signoff sim signoff/burst_driver.toml enable
--schematic --samples 0 -j 1`` at each corner on commit a0df5ec, signoff 1.6c,
2026-12-21. The deck gives every node 1 Tohm to ground, because ngspice found no
operating point of the Off state at ff_cold without it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - wake_ns
     - at most 200
     - 126.7
     - 127.1
     - 126.3
     - 126.3
   * - disable_ns
     -
     - 6.7
     - 6.7
     - 6.7
     - 6.7
   * - LV stress (V)
     - at most 1.5
     - 1.420
     - 1.410
     - 1.548
     - 1.486
   * - HV stress (V)
     - at most 3.6
     - 3.543
     - 3.531
     - 3.560
     - 3.567
   * - Output at 200 ns against the final value (dB)
     -
     - -0.13
     - -0.39
     - -0.07
     - -0.08
   * - VCN, VCP at the end of PRE (V)
     -
     - 2.023, 1.098
     - 1.986, 1.124
     - 2.055, 1.091
     - 1.991, 1.139
   * - VDDLG peak (V)
     -
     - 1.206
     - 1.146
     - 1.266
     - 1.268
   * - VCN rise against I / C
     - 0.7 to 1.4 at tt
     - 1.036
     - 0.965
     - 1.101
     - 1.023
   * - sequence_gap_ns
     - under 12.5
     - 0.020
     - 0.020
     - 0.020
     - 0.020

The output comes within 0.5 dB of its final value one to three periods after
MUTE falls at 125 ns, and the wake time is set by the sequencer's timing. At
ss_hot the burst sits 0.39 dB below the pout run at 200 ns, because VBP is still
moving (section 4). The worst LV and HV stress at tt, ff_cold and ff_hot falls
just after MUTE rises at 225 ns, and at ss_hot when EN rises.

Before the sequencer, timed sources stepped EN, PRE and MUTE at the clock edges
themselves (commit 2daefc1, the same driver). The wake and disable times were the
same to the printed digit at every corner, and the stress figures at tt, ss_hot
and ff_hot moved by at most 7 mV (Burst Sequencer, section 5). At ff_cold the LV
figure rose from 1.522 V to 1.548 V and the worst device moved from side A's NOR2
to side A's NAND2, both on the ringing after MUTE rises. Moving the edges by
17 ps changed the figure by 26 mV, so it is not a settled margin.

The LV stress row is missed at ff_cold when MUTE rises at 225 ns. The drives stop,
VDDLG and VSS ring, and the inner nodes of the pre-driver's NAND2 and NOR2 float
once MUTE has turned their MUTE device off. On commit 94da4c2 the Vds of the RFIN
nMOS in side A's NAND2 reached 1.533 V, its inner node 0.13 V below VSS while
VDDLG stood 1.41 V above VSS. On commit 6964b6f the worst device was the RFIN pMOS
of side A's NOR2, at 1.522 V, and on commit a0df5ec the NAND2's nMOS at 1.548 V.
Damping decap_vddl by 3 ohm moved the figure by
7 mV. Swapping the inputs of the NAND2 and NOR2, so that the inner node stays on a
rail, raised it to 1.67 V, and a slower rise of MUTEI moved the worst device to
MP1 (1.53 to 1.56 V), where the cascode no longer holds XP once the output rings
low. Each trial was a 17 ns run of the pout deck with MUTE rising again after 25
periods, at ff_cold, on commit 94da4c2. The row stays listed with its figure.

The bench drives EN, PRE and MUTE against VSS, as the pout bench does. A run with
the bridges against the bench's ground instead, as for a sequencer whose ground is
the board's, raised the LV figure to 1.507 V at tt, 1.651 V at ff_cold and
1.541 V at ff_hot (1.410 V at ss_hot). In each case the worst device was the
MUTE pMOS of the level shifter's NOR3 (MNRP2), whose bulk sits on VDDL, with
the ring of VDDL against the board ground on top of VDDL itself across its gate
and bulk just after MUTE falls. These runs were made on commit 15a567a with
trtol kept at 7 as in commit a0df5ec, and the case is listed as
plan:case:logic_ground.

16 Carrier Stop
===============

benches/carrier_stop.sp starts as the pout bench, stops the carrier after 40
periods with RFIN_P and RFIN_N at opposite levels for 150 ns, and restarts it in
its old phase for 50 ns. Each stop level is run at each corner. The project's own
rows hold the stress to the specification's limits, the mean VDD current over
the last 50 ns of the stop to 1.1 times the Settle operating point's, and the
output over the last 8 periods to within 0.5 dB of the steady output before the
stop.

The figures below come from ``signoff run signoff/burst_driver.toml`` in .ci/run
on a clean clone of commit 33111c8, signoff 1.6c, 2026-12-21. Each cell gives
RFIN_P low and RFIN_P high during the stop.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - LV stress (V, limit 1.5)
     - 1.440 / 1.441
     - 1.435 / 1.435
     - 1.480 / 1.480
     - 1.437 / 1.437
   * - HV stress (V, limit 3.6)
     - 3.557 / 3.551
     - 3.533 / 3.529
     - 3.578 / 3.571
     - 3.590 / 3.586
   * - VDD current, Settle (mA)
     - 0.145
     - 0.130
     - 0.163
     - 0.167
   * - VDD current, end of stop, over Settle (limit 1.1)
     - 1.019 / 1.036
     - 1.039 / 1.055
     - 1.000 / 1.017
     - 0.999 / 1.015
   * - Output at the end against steady (dB, limit 0.5)
     - 0.023 / 0.008
     - 0.032 / 0.026
     - 0.019 / 0.010
     - 0.024 / 0.013

The carrier-loss mute holds the stopped driver at its Settle current. The MP1
gates, behind the 300 kohm hand-over, moved by at most 5 mV over a stop while VBP
moved by up to 1 V. The HV stress at ff_hot lies 10 mV inside its limit.


17 Shutdown
===========

benches/shutdown.sp holds EN low and MUTE high with the carrier running, first
with PRE low and then with PRE high, each from its own operating point. The mean
currents from VDD and VDDL are taken over 10 carrier periods after the first
nanosecond. At the slow and typical corners the leakage is a few nA, less than
the charge that the running carrier still moves through the supplies, so a mean
can come out negative. supply_ua is therefore the sum of the magnitudes of the
two means, the larger of the two PRE states, which is never below the current
drawn. The deck gives every node 1 Tohm to ground, because with EN low much of
the block floats and ngspice found no operating point with PRE high at ff_cold
without it. The shunts draw about 1 nA at most. The figures below come from
``signoff sim signoff/burst_driver.toml shutdown --schematic --samples 0`` on
commit b74acf9, signoff 1.6c, 2026-12-21, where power_down also clamps VDDLG to
VSS while EN is low.

.. list-table::
   :header-rows: 1

   * - Figure (uA)
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - PRE low, VDD / VDDL
     - -0.0008 / -0.0012
     - -0.0007 / -0.0003
     - -0.0033 / 0.0572
     - -0.0032 / 0.0693
   * - PRE high, VDD / VDDL
     - -0.0008 / -0.0011
     - -0.0007 / -0.0002
     - -0.0033 / 0.0571
     - -0.0032 / 0.0721
   * - supply_ua (limit 2)
     - 0.0020
     - 0.0009
     - 0.060
     - 0.075

The DC leakage at ff_hot is 0.11 uA (section 12). The bench's transient means
lie below it, because the running carrier still moves charge through the block
over the short window.

18 Simulation Cost and Step Limit
=================================

The enable, carrier_stop and shutdown decks run at the 3 ps step limit of the
pout bench (section 6.1). The carrier_stop deck was run again at 1 ps at ff_cold
with RFIN_P low during the stop, the corner where its LV row is tightest, on commit
0da61ac. LV stress moved by 0.00004 V, HV stress by 0.00004 V, the stopped
current's ratio by 0.00002 and the restart gap by 0.0001 dB, against tenths of
their margins of 0.0007 V, 0.0035 V, 0.010 and 0.048 dB. The HV row of the same
bench is tightest at ff_hot, 10 mV inside. A 1 ps run there with RFIN_P low on
commit 6964b6f read 3.59000 V against 3.58998 V at 3 ps on commit 86dbb72, whose
netlist is the same, against a tenth of the margin of 0.001 V. The enable deck was run at 1 ps at ff_hot and ff_cold on commit
67a8564, and both runs stopped with "timestep too small" when EN falls at 250 ns,
which the 3 ps runs pass. Its step limit is therefore not confirmed, and it stays
listed as plan:step:enable. With the sequencer's XSPICE devices in the deck,
ngspice lowers its truncation error tolerance trtol from 7 to 1 unless told
otherwise. Runs at tt and ff_cold with the bridges against the bench's ground
(section 15), once at trtol 1 on commit 4124d35 and once at 7 on commit 15a567a
with the line of a0df5ec, gave the same wake and HV figures and LV figures
within 1.6 mV (1.5060 and 1.5073 V at tt, 1.6523 and 1.6507 V at ff_cold). The
bench keeps trtol at 7. This tightens the step control, not the 3 ps limit, so
it does not confirm the step.

The simulated time of one CI run is given below. The rows follow the table of the
Burst Driver Architecture, section 3.6, which counts 4,211 ns, and the issue that
asked for these benches counted 4,349 ns. A carrier_stop run is 216.7 ns, 40
periods of Transmit, 150 ns stopped and 50 ns restarted. The own-test fault
no_fast_charge runs its burst once on a clean copy and once on the faulted copy,
each with the pout run that gives the final value. The sweep and the two-tone run
are 8.3 ns and 16.7 ns longer than the architecture's 60 and 100 ns, because the
sweep starts its seven steps of 20 periods after 24 periods, and the two-tone run
takes its saturated reference from its first 40 periods.

.. list-table::
   :header-rows: 1

   * - Run
     - Count
     - ns each
     - ns
   * - pout at 4 corners
     - 4
     - 16.7
     - 67
   * - pout, mismatch samples
     - 40
     - 16.7
     - 667
   * - enable with its pout run, 4 corners
     - 4
     - 316.7
     - 1,267
   * - carrier_stop, 4 corners, each stop level
     - 8
     - 216.7
     - 1,733
   * - shutdown, PRE low and high, 4 corners
     - 8
     - 5.2
     - 41
   * - fault half_width_nmos (spec:h2)
     - 4
     - 16.7
     - 67
   * - fault no_fast_charge, ss_hot, clean and faulted copy
     - 2
     - 246.7
     - 493
   * - sweep, tt (section 20)
     - 1
     - 68.3
     - 68
   * - twotone, tt (section 21)
     - 1
     - 116.7
     - 117
   * - Total
     -
     -
     - 4,520

The enable runs of commit 6964b6f took 552 to 565 s of ngspice CPU time for their
300 ns, 1.84 to 1.88 core-s/ns, and their pout runs 37 to 40 s for 16.7 ns, with
ten simulations sharing the eight cores. A run on a lighter machine gave 1.0 to
1.3 core-s/ns for the same deck. At 1.85 core-s/ns the 4,335 ns of a CI run take
about 134 core-minutes, 67 minutes of simulation alone on 2 cores, past the
60 minutes that CI may take there (Burst Driver Architecture, section 3.6).

``.ci/run`` on a clean clone of commit 33111c8, held to six cores with taskset,
took 39.7 minutes with the spec group at 1,415 s and the faults at 818 s, while
other simulations shared the machine. That run ended in SIGNOFF FAIL on three
items that the next commits mended: the shutdown bench's operating point at
ff_cold, the half-width fault that is now caught, and the missed LV row of the
burst without its own pending row. A run on two cores was started and stopped after 45 minutes,
still in its spec group, so no two-core time was measured. The CI time on two
cores stays listed as plan:ci:two_cores.

20 Outphasing Sweep
===================

Back-off is made by outphasing, because the pre-driver limits its input (design
review, finding 13). benches/sweep.sp holds the driver in Transmit at tt and
steps the outphasing angle through seven values from 0 to 165 degrees, each for
20 carrier periods, reached by a ramp of 2 periods and measured over its last 8.
RFIN_P leads and RFIN_N lags antiphase by half the angle each, so the inputs'
mean phase is the phase reference. benches/sweep.py writes the two inputs as PWL
sources from the values in the deck (canstack/measure/outphase.py), runs the deck
and prints each step's figures. A zero-volt source in each output reads that
side's current into the network, so each side's power and the even-mode
current, the sum of the two, which flows into the balun's centre tap, are read at
the pins. The sides share VDD inside the block, so only the supply power of both
is read. am_pm_deg is the largest change of the output fundamental's phase
against the reference from the saturated step.

The figures below come from ``signoff sim signoff/burst_driver.toml sweep
--corner tt --schematic --samples 0 -j 1`` on commit 8019d9b, signoff 1.6c,
2026-12-21. Phase is the change from the first step. The currents are amplitudes
at f0.

.. list-table::
   :header-rows: 1

   * - Angle (deg)
     - Back-off (dB)
     - Pout (dBm)
     - Efficiency (%)
     - VDD power (mW)
     - Side A, B power (mW)
     - Side A, B current (mA)
     - Even-mode current (mA)
     - Phase (deg)
   * - 0
     - 0
     - 12.38
     - 34.3
     - 41.4
     - 11.02, 11.03
     - 19.5, 19.5
     - 0.0
     - 0
   * - 60
     - 0.82
     - 11.56
     - 27.6
     - 42.9
     - 4.59, 14.01
     - 12.6, 22.8
     - 10.4
     - -6.2
   * - 90
     - 1.93
     - 10.46
     - 20.2
     - 46.1
     - 2.04, 12.63
     - 8.2, 22.7
     - 14.7
     - -13.0
   * - 120
     - 3.95
     - 8.44
     - 11.7
     - 51.1
     - 0.79, 8.85
     - 3.0, 21.1
     - 18.1
     - -15.6
   * - 140
     - 6.72
     - 5.67
     - 5.9
     - 53.6
     - 0.44, 5.41
     - 1.9, 18.8
     - 20.2
     - -11.5
   * - 155
     - 9.91
     - 2.48
     - 2.8
     - 54.3
     - -0.02, 3.89
     - 5.4, 16.8
     - 22.1
     - -8.4
   * - 165
     - 13.15
     - -0.77
     - 1.3
     - 54.4
     - -0.15, 3.26
     - 8.0, 15.5
     - 23.5
     - -7.7

.. figure:: driver/sweep.png

   Pout, total efficiency and the output phase change against back-off, from the
   run above (``make sweep-plot`` redraws it).

am_pm_deg is 15.6 degrees, at 3.9 dB of back-off, against the stretch row's
5 degrees, so the row is missed. The back-off is far from the cos law, 3.9 dB at
120 degrees against the 6.0 dB of cos(60 degrees). Both follow from the even
mode. Outphasing turns part of the drive into a common-mode signal, and the
balun's centre tap presents the even mode with 6.09 - j126.3 ohm a side at f0
(the network's AC run against its nodal analysis, tests/test_network.py), set
mostly by the centre-tap capacitor. The even-mode current grows to 23.5 mA, more
than a side's current at saturation, and it adds to side B's current and takes
from side A's. At 120 degrees side A carries 3.0 mA and side B 21.1 mA, as design
review finding 27 estimated (2.3 and 23.5 mA at 4 dB), and from 155 degrees side
A takes power back. The output is then set by side B alone, and its phase
against the inputs' mean moves. The VDD power rises by 13 mW over the sweep,
because the even-mode current flows through both stacks and the centre-tap
capacitor, so the efficiency falls faster than Pout. The design is not changed
for the stretch rows here. A centre tap that shorts the even mode at f0 as well
as at 2 f0 is the direction that the figures point to, and is left to the plan.

The phase change is held against a second method. The deck passes the output
through two ideal tanks at f0 (Q = 5, fed by transconductances, so they load
nothing), which take H2 at the load, up to -6 dBc in the sweep, down by 35 dB.
ngspice's own measure statements give the first rising zero crossing of the
filtered output in each window. From the saturated step to the step that sets
am_pm_deg the crossings give a change of -15.66 degrees against -15.61 degrees
by projection, 0.05 degrees apart (am_pm_check_deg, a stretch row of 0.5
degrees). Without the tanks the output's own crossings were up to 26 degrees
off, because of H2. The sweep runs 68.3 ns and took 194 to 211 s of ngspice
time in two runs, 2.8 to 3.1 core-s/ns, with other simulations on the machine.

21 Two-Tone Test
================

benches/twotone.sp feeds two tones 25 MHz apart about 2.4 GHz (2.3875 and
2.4125 GHz) as their outphasing pair. Each input's edges follow the signal's
phase plus or minus half the outphasing angle, the angle is 2 arccos of the
normalised envelope, and a zero of the envelope becomes a phase step of 180
degrees. benches/twotone.py writes the pair as PWL sources from the values in the
deck. The inputs stay in antiphase for the first 40 periods, whose last 8 give
the saturated Pout of the same run, then rise over one period to the first
envelope peak, settle for 20 ns and are measured over one whole 80 ns repeat of
the signal. imd3_dbc is the larger of the two third-order products (2.3625 and
2.4375 GHz) against the mean power of the two tones.

The envelope is scaled so that the average Pout lies 4 dB below the saturated
Pout. The cos law would give a peak of 0.892, which gave 3.0 dB at tt, because
the outphased driver compresses less than the law (section 20). Averaging the
sweep's Pout against angle over the envelope gave a peak of 0.763, which gave
3.90 dB, and 0.750 gives 4.01 dB. The deck carries 0.750, and the project's own
stretch row twotone_backoff holds the achieved back-off within 3.8 to 4.2 dB.

The figures below come from ``signoff sim signoff/burst_driver.toml twotone
--corner tt --schematic --samples 0 -j 1`` on commit 8019d9b, signoff 1.6c,
2026-12-21.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - imd3_dbc (row at most -30)
     - -23.0
   * - Lower and upper product (dBc)
     - -25.5, -23.0
   * - Same by projection (dBc)
     - -23.0
   * - Achieved back-off (dB)
     - 4.01
   * - Saturated and average Pout (dBm)
     - 12.36, 8.36
   * - Total efficiency over the repeat (%)
     - 11.6

The IMD3 row is missed by 7 dB. The driver's Pout against outphasing angle
departs from the cos law, and the output phase moves by up to 15.6 degrees with
the angle (section 20), so the envelope is distorted in both amplitude and
phase. The phase term makes the two products unequal, the upper one 2.5 dB
worse. Both come from the even-mode load of section 20, and the design is not
changed for them here. The products by projection on sine and cosine over the
raw points agree with the FFT within 0.0012 dB (imd3_check_db, a stretch row of
0.5 dB). Both methods were held against the closed form of a cubic
nonlinearity within 0.3 dB in the unit tests, and a 40 ns window fails them.
The run is 116.7 ns and took 275 to 351 s of ngspice time, 2.4 to 3.0 core-s/ns.

22 Mismatch
===========

``make mc`` runs the pout bench over mismatch samples outside CI, one ngspice
thread a run: 300 samples at tt, and 40 at ff_cold and at ff_hot, where design
review case D5 asks for the dead time and the efficiency over mismatch. signoff
draws the kit's mismatch at the corner it is given. benches/mc.py reads each
sample's figures and prints the statistics below. They come from ``make mc
MC_JOBS=6`` on a clean clone of commit 3d06832, signoff 1.6c, 2026-12-21, which
took 42 minutes of wall time with six simulations at once (1,970 s for the 300
samples at tt, 265 s and 294 s for the two sets of 40) and 14,700 s of CPU time.
The dead times are the least over each set.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 300
     - ff_cold, 40
     - ff_hot, 40
   * - H2 mean, sigma (dBc, dB)
     - -49.0, 6.1
     - -50.1, 5.5
     - -48.5, 5.9
   * - H2 worst (dBc, row at most -25)
     - -35.0
     - -39.7
     - -38.5
   * - Pout least (dBm), spread (dB)
     - 12.34, 0.08
     - 13.12, 0.04
     - 12.61, 0.05
   * - Efficiency least (%), spread (points)
     - 33.81, 0.87
     - 33.75, 0.76
     - 30.85, 0.73
   * - Side A rise, fall (ps)
     - -29.3, -27.6
     - -19.3, -24.6
     - -35.1, -41.8
   * - Side B rise, fall (ps)
     - -29.3, -27.9
     - -19.2, -25.1
     - -34.7, -42.3

Every sample of every set holds the H2 row, and the efficiency stays above 30 %
at ff_hot, the least by 0.85 points against 1.14 points for the nominal run.
Every sample overlaps at the switch thresholds on both edges (section 6), the
worst by 42.3 ps at ff_hot, so case D5 has its figures and stays listed as the
overlap of plan:case:dead_time_overlap. The diode-connected fingers that give
the thresholds draw their own mismatch, not the switches', about 4 mV at tt.

23 Open Items
=============

- The layouts of predriver, replica_bias, level_shifter, gate_clamp and
  burst_driver are not drawn, so every pout row is held on the schematic only.
- VBP was compared with the gates' mean in pout runs at tt and ss_hot only, and
  those runs end before VBP settles (section 4). The ff corners rest on the
  ideal-source bench. A burst of some us at ss_hot was not run.
- The plan's VBP buffer, low in impedance and settling within a few ns, is
  replaced by the 300 kohm hand-over and an amplifier that settles in 214 to
  471 ns. A VBP that starts wrong therefore moves the gates over microseconds
  rather than within RB CC.
- The dead time is not short at ss_hot and longer at ff_hot, as finding S4 of
  the design review asks, and the falling edge keeps under 1 ps at the fast
  corners (section 3).
- The LV stress of a burst is missed at ff_cold when MUTE rises (section 15).
- The carrier-loss mute is released within a few ns of the carrier's return, not
  once VBP has settled again (section 13).
- The enable bench's 3 ps step is not held against 1 ps (section 18).
- The level shifter leaks more than its line in the shutdown budget at ff_hot,
  and the gate device's gate follows VDDLG at the carrier by about half
  (sections 12 and 3).
- The sequencer's clock is aligned with the carrier in the enable bench, so EN,
  PRE and MUTE step 17 ps after a rising edge of RFIN_N in every case. Other
  phases of the clock against the carrier were not run.
- The outputs rest near VDD in Settle, because the pMOS bleeders source more
  than the nMOS bleeders sink.
- The rppd bodies of gate_bias_resistor and reference_resistor sit on node 0,
  the bench ground, rather than on VSS.
- The pout run costs 1.0 to 1.3 core-s per simulated ns on the schematic at
  the 3 ps step limit (section 6.1), more than the 1 core-s/ns that the CI
  budget gives the extracted driver (Burst Driver Architecture, section 3.6).
- The half-width fault is caught at ss_hot by 0.65 dB, only since the wake
  cells, and which change moved it was not isolated (section 10).
- The AM-PM and IMD3 stretch rows are missed, 15.6 degrees and -23.0 dBc at tt,
  from the even-mode load that outphasing drives (sections 20 and 21).
- MN1 and MP1 overlap at their thresholds on both edges at every corner and in
  every mismatch sample (sections 6 and 22).
- The sides share VDD, so the sweep reads each side's power at its output and
  the supply power of both sides together only (section 20).
