==========================
Burst Driver Design Review
==========================

1 Design
========

burst_driver is a 2.4 GHz burst-mode push-pull driver for IHP SG13G2, drawn with
the canstack layout library. Two cascoded inverter stacks are driven in antiphase
into a class-F load and switch at zero voltage with a dead time. A replica bias
with fast charge and a burst sequencer give the 200 ns wake, and a power-down path
holds the shutdown current under 2 uA.

The plan was reviewed against the specification before any part was built, and no
limit was eased. Built so far are the skeleton, the canstack layout library, the
cells stack_n, stack_p, ring_n and ring_p, a stack characterisation bench
(on-resistance and output capacitance, schematic and extracted), a measurement
of core-seconds per simulated ns and the sizing study (Burst Driver Sizing Study).
Most runs named below do not exist yet. The changes that the sizing study made to
the plan were read by one more reviewer (section 4).

2 Findings
==========

The table below lists the findings of the design review, section 2, with their fix
and the run that is to check it. Failing-case figures come from the design
review's schematic runs and hand calculations, and fix sections are those of the
architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - CC passes no DC, so each MP1 gate drifts to VBP while muted. The first swing after release gives MP1 a Vsg of 1.52 to 1.57 V or a Vgd of 1.85 to 1.9 V.
     - serious
     - MUTE parks the nMOS drive low and the pMOS drive high. An HV pMOS clamp holds the far end of RB at VDD until release, then hands it to VBP (section 2.2).
     - enable bench, spec:lv_stress_wake at every corner, not built yet
   * - 2
     - VBP one LV pMOS threshold below VDD puts the MP1 gate-drain peak at 1.61 V (ff_hot) and 1.52 V (ff_cold).
     - serious
     - VBP = VDD - k VDDL / 2 from a buffer that tracks VDDL and can source and sink (section 2.2). Case 2 of section 3 reopens this rule.
     - pout bench, spec:lv_stress at every corner, not built yet
   * - 3
     - A switch held off for more than about 100 ns leaves its cascode on leakage, and XN settles at 1.53 to 1.56 V (XP 0.3 V low).
     - serious
     - MUTE-gated bleeders hold MN2 and MP2 at the replica's current density outside Transmit (section 2.1).
     - enable bench, spec:lv_stress_wake, and a DC run of the muted state at ff_cold, neither built yet
   * - 4
     - A fast-charge resistor leaves VCN 0.27 V short at ss_hot or overshoots to 2.29 V at ff_cold (XN 1.61 V). The 50 ns PRE was shorter than the charge time.
     - serious
     - A 30 times wider replica copy at 30 times the current charges each node to the replica's own level. PRE lasts three clock cycles, 75 ns (sections 2.4, 2.6).
     - enable bench, spec:wake and spec:lv_stress_wake at ss_hot and ff_cold, not built yet
   * - 5
     - A half-width nMOS switch raises H2 to only about -34 dBc, so the fault may never fail spec:h2 (limit -25 dBc).
     - serious
     - No design change. The fault is run on the schematic and, if missed, stays in as a listed miss with its analysis (section 7.4).
     - run early on the sizing bench at tt: -27.1 dBc against -91.6 dBc for the symmetric driver, inside the row (Burst Driver Sizing Study, section 7). The half_width_nmos patch on the pout bench is not built yet
   * - 6
     - The open-gate fault probes nets inside subcells, which signoff cannot reach under a layout fault. A cut that also removes RB leaves the operating point singular.
     - serious
     - Probed nets are labelled in the top cell, the cut lies between CC and the gate, and a run with no valid value prints a failing value (sections 5.3, 7.1).
     - open_upper_gate fault entries (lvs, spec:pout_sat), not built yet
   * - 7
     - The gated VDDL has no decoupling. Gate charge of 0.3 to 1.2 pC in 30 to 40 ps edges gives 0.33 to 1.3 V across the 1 nH bond wire, with a resonance near 2 f0.
     - serious
     - decap_vddl of about 5 pF per unit of M after the gate device, whose 10 ohm damps the resonance (sections 2.2, 2.5, 3.5).
     - pout bench with the gated VDDL ripple printed, not built yet
   * - 8
     - Pout read at 10 ns while RB CC was up to 20 ns gave 1.5 dB too little power, unequal sides and a false 1.73 V stress.
     - serious
     - The bench starts in Settle, releases MUTE at t = 0 and fails unless two consecutive 8-period windows agree within 0.05 dB (section 7.1).
     - measure unit tests with a drifting waveform (tests/test_power.py, 0.051 dB fails and 0.049 dB passes); pout bench window_gap_db not built yet
   * - 9
     - The HV stress rows counted bulk junctions. MP2 bulk-drain reaches 3.39 V, which fails any design at 3.3 V.
     - serious
     - Every stress row is the largest of abs Vgs, Vgd, Vgb and Vds, fixed before the specification was locked. HV rows allow 3.6 V for bond-wire ring, LV rows 1.5 V.
     - stress figures of the pout and enable benches, not built yet
   * - 10
     - With hard switching no point met 10 dBm and 30 % together at ss_hot. The best gave 9.5 dBm and 28 %.
     - serious
     - Zero-voltage switching is the baseline, the power budget was rewritten at M = 3, and the sizing study settles the row before the driver is drawn (sections 1, 3.1, 4).
     - sizing study: at M = 2, 10.63 dBm and 30.29 % at ss_hot, and both rows met at the other three corners, on a bench that leaves out the non-overlap logic (Burst Driver Sizing Study, section 6)
   * - 11
     - The CI table exceeded its own cap and counted faults short. Per-finger extraction (360 devices) ran at 11 core-s/ns, 229 core-minutes in all.
     - serious
     - Cost is counted in simulated ns (2,824 per CI run) at the measured core-s/ns, with 5 to 10 um fingers and merged fingers through the extracted key if needed (section 3.6).
     - partly, by the core-s/ns measurement on the extracted stacks (Burst Driver CI Simulation Budget, section 4). The report at every landing is not yet a CI step
   * - 12
     - PRE was not gated with EN, so EN low with PRE high drew about 1 mA.
     - minor
     - PRE is gated with EN inside the block (section 2.5).
     - shutdown bench with PRE high, not built yet
   * - 13
     - The pre-driver limits its input, so a drive-amplitude sweep or a two-tone input gives no back-off.
     - minor
     - Back-off comes from outphasing RFIN_P against RFIN_N, and the two tones are fed as their outphasing pair (section 7.1).
     - sweep and twotone benches, not built yet
   * - 14
     - RB CC was missing from the wake budget, and the first cycles after release carried a 0.55 V offset.
     - minor
     - The clamp of finding 1, and an RB CC line in the wake budget (section 3.3).
     - enable bench, spec:wake, not built yet

3 Cases from the Second Plan Reading
====================================

A second reading of the plan raised three cases. None of the parts exist, so nothing
was simulated, and the arithmetic of each case was recomputed.

3.1 Final Value of the Wake Bench
---------------------------------

The enable bench would take its final value from its own burst, which ends when
TX_EN falls at 220 ns. With the replica alone a 5 pF node charges at
10 uA / 5 pF = 2 mV/ns, or 0.44 V over the burst against about 2.1 V needed.
Without fast charge the output holds a flat feedthrough level, which reads as
settled at once, and a driver still rising at 220 ns sets its reference low. The case
holds, and the no_fast_charge fault could pass spec:wake.

The wake must be measured against the steady Pout of the same corner from the pout
bench, which starts at the Settle operating point and passes its window check. The
output must stay within 0.5 dB of that level (a power ratio of 0.89) from the wake
instant until TX_EN falls, and a run that never enters the band prints a wake time
past the limit.

3.2 VBP and the pMOS On-Fraction
--------------------------------

The rule of finding 2 centres the MP1 gate swing only for a 50 % pMOS drive. Two
80 ps dead times in the 416.7 ps period leave 128.3 ps of pMOS on-time, an
on-fraction of 0.308. RB holds the mean gate voltage at VDD - 0.5 k VDDL, while the
swing from VDD to VDD - k VDDL at this duty has its mean at VDD - 0.308 k VDDL.
After release the waveform sinks by 0.192 k VDDL, which is 0.21 V at k = 0.9 and
VDDL = 1.2 V. MP1 is then not fully off, and its peak Vsg rises from 1.08 V to
1.29 V (1.35 V at ff_hot, 0.15 V below the LV limit). The shift settles with RB CC,
up to 15 ns, so 72 % and 46 % of it remain at the start and end of the pout windows
(5 and 11.7 ns), where only Pout is checked for settling. The case holds.

VBP must equal VDD - k D VDDL, with D the pMOS on-fraction from a replica of the
dead-time path, so that release makes no step at any corner. The pout post script
must also fail the run when the efficiency of the two windows disagrees, with a
tolerance not set yet.

3.3 Carrier Stop in Transmit
----------------------------

If RFIN_P and RFIN_N stop at opposite static levels while MUTE is low, both MP1
gates reach VBP within a few RB CC and each MP1 conducts with a Vsg of
k VDDL / 2 = 0.9 x 1.26 V / 2 = 0.57 V at ff_hot. The stack whose MN1 is on draws
current from VDD to VSS until MUTE rises, which happens only when TX_EN falls. In
the other stack MN1 and the bleeders are off, so XN drifts to 1.26 V + 0.3 V =
1.56 V (finding 3), over the 1.5 V LV limit. No bench stops the carrier while MUTE
is low. The case holds, although the size of the supply current needs a bench.

The block must mute its own stacks, through the same path as MUTE so that the clamp
and bleeders return, when either RFIN stops toggling for several periods. A case
of the enable bench must stop the carrier in Transmit and hold the stress rows and
the supply current.

3.4 Pending Rows
----------------

The rows below stand on the pending list. Each stays until its part and bench case
exist and pass.

::

   plan:case:wake_final_value                wake final value taken from pout bench, not built yet
   plan:case:vbp_duty                        VBP set from pMOS on-fraction replica, not built yet
   plan:case:carrier_stop                    carrier-stop mute and bench case, not built yet

4 Review of the Sizing Changes
==============================

The sizing study changed the plan in six places: the bench network (a transformer
balun with a centre-tapped primary as the shunt inductance), series resistance in
the VDD decoupling, the gated-VDDL device scaled with M, a two-stage pre-driver,
the sizes (M = 2, MP1 150 um and MP2 225 um a unit) and the early half-width run.
One reviewer read only the specification and a description of these changes and
stopped at five findings, numbered S1 to S5 below. S1 and parts of S2, S3 and S5
were worked by hand, S2 to S4 with short ngspice runs of kit devices, and the
mismatch spreads of S4 and S5 and the shutdown state of the bias in S2 were
reasoned without numbers. S1 and S4 were then recomputed against the study's
runs. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - The description gave 29.1 % at ff_hot from an earlier ranking at ss_hot alone. The ideal drive sources take about 0.15 mW, while real non-overlap logic is estimated at 0.5 to 0.7 mW, which the 0.4 mW allowance does not name.
     - serious
     - The sweep now runs every point at ss_hot and ff_hot, and the chosen point gives 30.78 % at ff_hot and 30.29 % at ss_hot. The non-overlap logic's power is not in the bench, and 0.5 mW of it brings ss_hot to 29.9 %, so the efficiency row stays pending.
     - pout bench of the driver at every corner with the non-overlap logic drawn, not built yet
   * - S2
     - The 1 Gohm that holds the MP1 gate at VDD sets its level only by the starting state. From a true shutdown the gate swings 3.21 to 4.28 V and MP1 never turns on. After a disable from a driving state it sits near 2.3 V, MP1 conducts, and MN1 leaks 2.0 to 2.3 uA at ff_hot.
     - serious
     - No change to the study, where the 1 Gohm stands in for the clamp and VBP of the architecture (section 2.2), which set the level in every mode. The shutdown state of VCN, VCP and VBP is set by the power-down path (section 2.5).
     - enable bench from a true shutdown at every corner, and the shutdown bench after a disable, not built yet
   * - S3
     - Switching on the gated VDDL abruptly draws about 54 mA through the 1 nH bond wire at ss_hot and can pull the always-on VDDL down to 0.35 V with 1 pF local decoupling.
     - serious
     - The gate device must turn on over a few ns, and the always-on VDDL needs its own decoupling. The study models the device as a fixed resistor.
     - enable bench with the drawn gate device at ss_hot and ff_cold, not built yet
   * - S4
     - A dead time made from gate delays spreads 1.87 times over the corners (fanout-3 delay 43 to 86 ps). The study shows the opposite need: at the chosen sizes 15, 25 and 35 ps give 30.29, 29.09 and 26.67 % at ss_hot but 30.78, 31.77 and 32.52 % at ff_hot.
     - serious
     - The pre-driver must make a dead time that is short at ss_hot and longer at ff_hot, or the efficiency row fails at one of them. Listed as plan:sizing:dead_time.
     - pout bench with the drawn pre-driver at every corner and over mismatch, not built yet
   * - S5
     - The balun is symmetric and shorts the even mode at 2 f0, so driver asymmetry of the size of mismatch hardly reaches the load, and the half-width fault reads -27 dBc.
     - minor
     - No change to the network, which the architecture sets (section 2.7). The half-width fault stays and a miss is listed with its analysis. Even-mode 2 f0 at the outputs is to be printed by the pout bench as a diagnostic.
     - pout bench, half_width_nmos fault, not built yet

Two gaps were reasoned without numbers. The study's stress figure leaves out |Vgb|
and every LV device outside the switches (the pout and enable benches count them
all). When both stacks turn off at a disable, the shunt current can only flow into
the load and the output capacitance, so the outputs may swing past the rails (the
enable bench's hv_stress_wake row holds it).
