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
     - enable bench, spec:lv_stress_wake at every corner: met at tt, ss_hot and ff_hot, missed at ff_cold by the NAND2 of the pre-driver when MUTE rises, not by the release (enable bench on commit dc68ca3, Burst Driver Circuit, section 15)
   * - 2
     - VBP one LV pMOS threshold below VDD puts the MP1 gate-drain peak at 1.61 V (ff_hot) and 1.52 V (ff_cold).
     - serious
     - VBP = VDD - k VDDL / 2 from a buffer that tracks VDDL and can source and sink (section 2.2). Case 2 of section 3 reopens this rule.
     - pout bench, spec:lv_stress met on the schematic at every corner, 1.48 V at worst (Burst Driver Circuit, section 7)
   * - 3
     - A switch held off for more than about 100 ns leaves its cascode on leakage, and XN settles at 1.53 to 1.56 V (XP 0.3 V low).
     - serious
     - MUTE-gated bleeders hold MN2 and MP2 at the replica's current density outside Transmit (section 2.1).
     - enable bench, spec:lv_stress_wake; the muted-state operating point at ff_cold (tests/test_muted_dc.py), XN at 1.293 V
   * - 4
     - A fast-charge resistor leaves VCN 0.27 V short at ss_hot or overshoots to 2.29 V at ff_cold (XN 1.61 V). The 50 ns PRE was shorter than the charge time.
     - serious
     - A 30 times wider replica copy at 30 times the current charges each node to the replica's own level. PRE lasts three clock cycles, 75 ns (sections 2.4, 2.6).
     - enable bench, spec:wake at every corner (126.3 to 127.1 ns), and the planted fault no_fast_charge at ss_hot (enable bench on commit dc68ca3, Burst Driver Circuit, section 15)
   * - 5
     - A half-width nMOS switch raises H2 to only about -34 dBc, so the fault may never fail spec:h2 (limit -25 dBc).
     - serious
     - No design change. The fault is run on the schematic and, if missed, stays in as a listed miss with its analysis (section 7.4).
     - run early on the sizing bench at tt: -27.1 dBc against -91.6 dBc for the symmetric driver, inside the row (Burst Driver Sizing Study, section 7). On the pout bench the half_width_nmos fault reads -25.00 dBc at ss_hot, 0.001 dB inside the row, and -28.9 to -32.4 dBc at the other corners, so it is a listed miss (Burst Driver Circuit, section 10)
   * - 6
     - The open-gate fault probes nets inside subcells, which signoff cannot reach under a layout fault. A cut that also removes RB leaves the operating point singular.
     - serious
     - Probed nets are labelled in the top cell, the cut lies between CC and the gate, and a run with no valid value prints a failing value (sections 5.3, 7.1).
     - open_upper_gate fault entries (lvs, spec:pout_sat), not built yet
   * - 7
     - The gated VDDL has no decoupling. Gate charge of 0.3 to 1.2 pC in 30 to 40 ps edges gives 0.33 to 1.3 V across the 1 nH bond wire, with a resonance near 2 f0.
     - serious
     - decap_vddl of about 5 pF per unit of M after the gate device, whose 10 ohm damps the resonance (sections 2.2, 2.5, 3.5).
     - pout bench: gated VDDL ripple 9 to 71 mV peak to peak. The gate device is now about 3 ohm, for efficiency (Burst Driver Circuit, sections 3 and 7)
   * - 8
     - Pout read at 10 ns while RB CC was up to 20 ns gave 1.5 dB too little power, unequal sides and a false 1.73 V stress.
     - serious
     - The bench starts in Settle, releases MUTE at t = 0 and fails unless two consecutive 8-period windows agree within 0.05 dB (section 7.1).
     - measure unit tests with a drifting waveform (tests/test_power.py, 0.051 dB fails and 0.049 dB passes); pout bench window_gap_db 0.004 to 0.009 dB on the schematic (Burst Driver Circuit, section 7)
   * - 9
     - The HV stress rows counted bulk junctions. MP2 bulk-drain reaches 3.39 V, which fails any design at 3.3 V.
     - serious
     - Every stress row is the largest of abs Vgs, Vgd, Vgb and Vds, fixed before the specification was locked. HV rows allow 3.6 V for bond-wire ring, LV rows 1.5 V.
     - pout bench: HV stress 3.54 to 3.56 V, LV 1.37 to 1.48 V on the schematic. Enable bench: HV stress 3.53 to 3.57 V over a whole burst (Burst Driver Circuit, section 15)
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
     - shutdown bench with PRE high at every corner, at most 0.075 uA (Burst Driver Circuit, section 17)
   * - 13
     - The pre-driver limits its input, so a drive-amplitude sweep or a two-tone input gives no back-off.
     - minor
     - Back-off comes from outphasing RFIN_P against RFIN_N, and the two tones are fed as their outphasing pair (section 7.1).
     - sweep and twotone benches, not built yet
   * - 14
     - RB CC was missing from the wake budget, and the first cycles after release carried a 0.55 V offset.
     - minor
     - The clamp of finding 1, and an RB CC line in the wake budget (section 3.3).
     - enable bench, spec:wake (enable bench on commit dc68ca3, Burst Driver Circuit, section 15)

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

The replica of the pMOS drive and VBP were built with the driver schematic
(Burst Driver Circuit, section 4). A row of the project's own holds the two
pout windows' efficiency within 0.5 points. VBP has no buffer and
misses the gates' own mean by 0.1 to 0.2 V, so RBF is handed to it through about
300 kohm and the gates keep the mean that CC sets at release. The case stays on
the pending list.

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

The rows below were put on the pending list. plan:case:wake_final_value and
plan:case:carrier_stop left it when the enable and carrier_stop benches were built
(Burst Driver Circuit, sections 15 and 16), and plan:case:vbp_duty stays.

::

   plan:case:wake_final_value                wake final value taken from pout bench, not built yet
   plan:case:vbp_duty                        VBP misses the gates' own mean, no buffer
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
     - pout bench with the drawn pre-driver: 30.44 % at ss_hot and 30.32 % at ff_hot on the schematic, after the points of Burst Driver Circuit, section 9
   * - S2
     - The 1 Gohm that holds the MP1 gate at VDD sets its level only by the starting state. From a true shutdown the gate swings 3.21 to 4.28 V and MP1 never turns on. After a disable from a driving state it sits near 2.3 V, MP1 conducts, and MN1 leaks 2.0 to 2.3 uA at ff_hot.
     - serious
     - No change to the study, where the 1 Gohm stands in for the clamp and VBP of the architecture (section 2.2), which set the level in every mode. The shutdown state of VCN, VCP and VBP is set by the power-down path (section 2.5).
     - enable bench from Off at every corner (Burst Driver Circuit, section 15); its disable runs to 300 ns, and the shutdown bench starts from the Off operating point, not from a disable
   * - S3
     - Switching on the gated VDDL abruptly draws about 54 mA through the 1 nH bond wire at ss_hot and can pull the always-on VDDL down to 0.35 V with 1 pF local decoupling.
     - serious
     - The gate device must turn on over a few ns, and the always-on VDDL needs its own decoupling. The study models the device as a fixed resistor.
     - enable bench at every corner: the gate device turns on through 2.5 kohm and 2 pF, and VDDLG peaks at 1.27 V at ff_cold. The always-on VDDL has no decoupling of its own (Burst Driver Circuit, sections 3 and 15)
   * - S4
     - A dead time made from gate delays spreads 1.87 times over the corners (fanout-3 delay 43 to 86 ps). The study shows the opposite need: at the chosen sizes 15, 25 and 35 ps give 30.29, 29.09 and 26.67 % at ss_hot but 30.78, 31.77 and 32.52 % at ff_hot.
     - serious
     - The pre-driver must make a dead time that is short at ss_hot and longer at ff_hot, or the efficiency row fails at one of them. Listed as plan:sizing:dead_time.
     - pout bench with the drawn pre-driver at every corner: skewed gates give 6.6 and 8.3 ps at ss_hot and 9.3 and 0.9 ps at ff_hot, so plan:sizing:dead_time stays open. Not run over mismatch
   * - S5
     - The balun is symmetric and shorts the even mode at 2 f0, so driver asymmetry of the size of mismatch hardly reaches the load, and the half-width fault reads -27 dBc.
     - minor
     - No change to the network, which the architecture sets (section 2.7). The half-width fault stays and a miss is listed with its analysis. Even-mode 2 f0 at the outputs is to be printed by the pout bench as a diagnostic.
     - pout bench with the half_width_nmos fault: missed at ss_hot by 0.001 dB, a listed miss. Even-mode H2 at the outputs read -35.5 to -46.6 dBc with the fault (Burst Driver Circuit, section 10)

Two gaps were reasoned without numbers. The study's stress figure leaves out Vgb
and every LV device outside the switches (the pout and enable benches count them
all). When both stacks turn off at a disable, the shunt current can only flow into
the load and the output capacitance, so the outputs may swing past the rails (the
enable bench's hv_stress_wake row holds it).

5 Review of the Driver Schematic
================================

The driver schematic changed the plan in five places: RBF handed to VBP through
about 300 kohm, with VBP from a steered tail and no buffer (since replaced, see
D1), a gated-VDDL device
of 1,100 um, a pre-driver of one skewed gate and one inverter per path, the
stacks' switch drains brought out for bleeders of unequal current, and the
replicas' sources on VDDLG and on an rppd string from VDD. One reviewer read only
the specification and a description of these changes with the schematic's
figures, and stopped at five findings, numbered D1 to D5 below. D1 to D4 were
worked with short ngspice runs of kit devices alone and by hand, and D5 was
reasoned without numbers. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - The pout windows read the gates at the mean that CC sets at release, while VBP, 0.1 V low at tt and 0.2 V high at ss_hot, pulls them over about 2 us. MP1's on-resistance rises from 22 to 126 ohm at ss_hot for 0.2 V more gate, so a long burst at ss_hot misses the Pout or efficiency row, and the wake's final value may lie 0.5 dB from the 200 ns level.
     - serious
     - VBP now comes from a difference amplifier on the replica's mean, VDD - a (VDDLG - mean(DREP)), which met the gates' own mean within 8 mV at tt and 6 mV at ss_hot at the end of 417 ns pout runs (Burst Driver Circuit, section 4). The ff corners were not run that long.
     - pout runs of 1,000 periods at tt and ss_hot. Runs that settle VBP at every corner are not made (plan:case:vbp_duty)
   * - D2
     - With the carrier stopped in the pMOS-on state and MUTE low, the whole tail flows through VBP's load, VBP falls to 1.19 to 1.60 V and the gates follow within 1.2 to 1.5 us, so MP1 passes 1.5 V and the other side's MP1 conducts.
     - serious
     - With the difference amplifier VBP cannot fall below VDD - a VDDLG, the gate's own low level, so a stopped carrier leaves MP1 at about k VDDL of gate drive, inside the LV row. The carrier-loss mute of the next cells must still turn the conducting stack off.
     - carrier_stop bench, 150 ns stops at each rest state and corner, with the carrier-loss mute (Burst Driver Circuit, section 16); stops of 10 us not run
   * - D3
     - With the gate device at about 3 ohm the VDDL bond wire and decap_vddl form a tank of Q 3.2. A 0.2 ns turn-on of the gate overshoots VDDLG to 1.88 V at ff_cold, 1.41 V for 1 ns and 1.27 V for 10 ns.
     - minor
     - The gate must rise in 10 ns or more when EN drives it (finding S3 asks a few ns for the same device). Its driver is built with the power-down path.
     - enable bench, vddlg_peak_v at most 1.27 V at ff_cold and ff_hot, with the gate device turned on through an rppd (enable bench on commit dc68ca3, Burst Driver Circuit, section 15)
   * - D4
     - With the gate device's gate at VDD, the pre-driver and the VCN replica stay supplied when EN is low. An off LV nMOS leaks 8.5 nA/um at ff_hot, so 100 um of pre-driver costs 0.85 uA, and the 10 uA replica alone breaks the 2 uA row.
     - serious
     - The gate device is driven from EN through the level shifter, and the reference, replicas and bleeders are opened by EN, in the power-down path (Burst Driver Architecture, section 2.5).
     - shutdown bench at every corner (Burst Driver Circuit, section 17)
   * - D5
     - The falling edge keeps under 1 ps of dead time at the fast corners, so mismatch in the skewed gates can make it negative, with shoot-through and a loss of zero-voltage switching that no row sees.
     - minor
     - No change yet. The dead time's corner spread is open as plan:sizing:dead_time.
     - dead time and efficiency over 40 mismatch samples at ff_cold and ff_hot, not run (plan:case:dead_time_mismatch)

6 Review of the Stack Wiring Rules
==================================

One reviewer with no part in the revision read the revised plan and the next two
work items against the specification, and ran nothing. The plan had been revised
after the driver was run with extracted stacks: three wiring rules for the stacks,
a measured step limit, the cost of extraction and a study of the driver with
extracted stacks (Design Review of the Burst Driver Plan, section 5). Each finding
below was checked and the plan fixed, and no requirement was eased. Fix sections
are those of the Burst Driver Architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 22
     - Joining each switch group to its cascode locally, with no strap along the array, leaves three XA islands a side. LVS against one XA net then fails and nothing is extracted. With one net a group, two islands a side go unbled and XN drifts about 0.3 V above VDDL, to 1.56 V at ff_cold against the 1.5 V LV row.
     - serious
     - The groups of one side stay one net, tied by a minimum-width line on a low metal that the bleeder taps, with a rail between the A and B ties (section 2.1).
     - lvs of the redrawn stacks, one XA and one XB net each (commit 3f28eef), and the cut_inner_tie fault; lv_stress in Settle with the extracted ties comes with the driver's layout
   * - 23
     - The sign-off netlist had only to agree with the full per-finger netlist within 1 point, at tt. The efficiency margin is 0.1 to 0.4 points, so a lumped netlist keeping 70 % of the 2.2 points of wiring-resistance loss would pass and sign off a 29.7 % driver as 30.3 %.
     - serious
     - The two netlists must agree at tt, ss_hot and ff_hot, and the sign-off netlist may never read above the full one by more than 0.05 dB or 0.1 point (section 3.6).
     - the second simulation of the sign-off netlist at tt, ss_hot and ff_hot, with the driver's layout, not built yet
   * - 24
     - At the 5 ps step the schematic costs about 0.8 to 1.1 core-s/ns, and lumped wiring resistance raised the stacks' cost 1.5 to 1.7 times. At 1.6 core-s/ns the 4,349 ns table takes 58 minutes on 2 cores before DRC, LVS and extraction. The twotone run was also short, because its signal repeats every 80 ns, not 40.
     - serious
     - The no_fast_charge fault runs at ss_hot only, as an own-test fault stopped at 230 ns. The table counts both carrier-stop polarities and a 100 ns twotone run, 4,211 ns in all, which breaks even at 1.35 core-s/ns on 2 cores (section 3.6).
     - the no_fast_charge fault in CI, an own test at ss_hot stopped at 230 ns; core-s/ns and the simulated ns of a CI run in Burst Driver Circuit, section 18
   * - 25
     - The step limit was confirmed on Pout and efficiency alone. The half_width_nmos fault's H2 lies 0.001 dB inside its row at ss_hot and the LV stress 0.02 V inside at ff_cold, so the step can decide a verdict.
     - serious
     - Every figure that a row or fault reads is confirmed at that row's tightest corner and must move by less than a tenth of its margin. The half-width H2 is reported at both steps (section 3.6).
     - the step-limit runs of Burst Driver Circuit, section 6.1, repeated on the redrawn stacks
   * - 26
     - signoff's extracted wiring resistors carry no temperature coefficient, while the kit's parasitic-resistor model gives metal TC1 = 3.53e-3 /K. At 85 C the wiring resistance reads about 20 % low, 0.35 to 0.4 points of efficiency at the two corners with the least margin.
     - serious
     - The extracted-stack study and the sign-off netlist give every wiring resistor the kit's coefficient and print the factor (sections 3.6, 7.1).
     - the extracted-stack study (``make pout-stacks``), which prints the factor, 1.205 at 85 C. The sign-off netlist comes with the driver's layout
   * - 27
     - Outphasing drives the even mode. At f0 the centre-tap capacitor sets it near -j126 ohm a side, so at 4 dB back-off one side carries 2.3 mA and the other 23.5 mA, and AM-PM and IMD3 partly measure that capacitor.
     - minor
     - The sweep prints each side's power and the even-mode current, and the even-mode impedance at f0 and 3 f0 joins the network's AC check (section 7.1).
     - sweep bench and the network unit test, in the sweep and two-tone work item, not built yet
   * - 28
     - A 40 ns two-tone window leaves every tone and product half a bin off, so IMD3 reads tone leakage of -3.9 or -13.5 dBc whatever the driver does.
     - minor
     - The window holds whole 80 ns repeats, and a unit test holds that a 40 ns window fails (section 7.1).
     - twotone bench and its unit tests, in the sweep and two-tone work item, not built yet
   * - 29
     - Case D5 (dead time over mismatch) would stay listed with no figure, because the pout bench prints no dead time. The falling-edge dead time is 0.2 ps at ff_cold.
     - minor
     - The pout bench prints the dead time of each side, and D5 stays listed until that figure is printed and run over mismatch.
     - pout bench dead time and the mismatch run of plan:case:dead_time_mismatch, in the sweep and two-tone work item, not built yet

7 Review of the Column Layout of the Stacks
===========================================

The three wiring rules of the stacks change the architecture (Burst Driver
Architecture, section 2.1), so one reviewer with no part in them was given only the
specification and that section. The reviewer worked each case with hand
calculations from the kit's extraction coefficients and process specification and
about 60 short transient runs of one pair of stacks at the starting sizes with
ideal drives, and drew and extracted no layout. The stacks were drawn in the
meantime (Burst Driver Stacks, section 1), so the fix column gives what the drawn
columns do. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The rule gives the inner node's vertical connection no width, cut count or resistance. One via a level in each of 6 groups is 3.0 to 6.7 ohm a side, which cost 1.0 to 2.9 points in the reviewer's bench, and one Via1 or a narrow Metal1 strip carries over twice the process specification's average current.
     - serious
     - Each column's inner node is joined by a Metal3 strap half the column wide (4.3 um in stack_n, 4.8 um in stack_p) with a Via2 array on both bands, and every stripe reaches its band through a column of Via1. The extracted Ron gaps are 9.8 % and 4.1 %. The switch drain stripes are the kit PCell's 0.16 um Metal1. At the reviewer's 5.2 mA average a side, each of the 6 drain stripes a side of stack_n carries about 0.9 mA, over the specification's limit for that width. No current-density check is built, so this stays open.
     - stack_char benches (Ron gap); plan:case:stripe_current on the pending list
   * - R2
     - At each A-B boundary of an ABAB cascode row two antiphase strips face each other over the finger height, 1.0 fF per 10 um on Metal1 and up to 3.3 fF with straps, 0.6 to 3.1 points at 6 groups.
     - serious
     - The groups place the cascode sources, the inner node, on their outer strips, and the columns are 1.0 um apart, so every cascode boundary faces XA against XB and every switch boundary faces rail against rail. The extracted XA-XB is 3.8 fF in stack_n and 9.7 fF in stack_p.
     - wiring capacitance per pair (Burst Driver Stacks, section 3.1)
   * - R3
     - A rail at minimum space between antiphase lines turns each coupling into capacitance to ground on both nets, and costs 1.3 to 1.65 times an empty gap of the same width. The recovery measured by deleting couplings cannot be reached that way.
     - serious
     - Not changed in this work item, because the plan asks for the rails. They are drawn 0.3 um from the lines beside them, and rail to GA grew from 12.3 to 45.3 fF in stack_p. A copy with the three rail tracks between lines and the TopMetal1 rail left out, the gaps empty, read 34.49 % at ss_hot and 33.41 % at ff_hot with extracted stacks, 0.25 and 0.11 points above the stacks as drawn, so the finding holds. Whether the plan's rule changes is left open.
     - ``make pout-stacks`` on both; plan:case:rail_or_gap on the pending list
   * - R4
     - The rule names XA-XB, OUTA-OUTB and GA-GB only, and leaves out OUTA-XB and OUTB-XA, which cost more per fF, and same-side pairs such as GA-XA, which raise the LV stress of the switch (about 4.4 mV per fF).
     - serious
     - The tracks are ordered by phase family (rail, GA, rail, GB, XA tie, rail, XB tie, rail), so GB lies beside the XA tie of its own family and every other neighbour is a rail. OUTA-XB and OUTB-XA extract at 0.07 and 0.03 fF in stack_n and 0.26 and 0.08 fF in stack_p. The plan's text is not changed here.
     - wiring capacitance per pair; LV stress with extracted stacks in ``make pout-stacks``
   * - R5
     - No rule asks for alike A and B wiring. 1 ohm of inner-node difference gives -52.5 dBc of H2 at the load in the reviewer's bench, 3 ohm -43 dBc.
     - minor
     - Every column of a side is drawn alike. The OUTB risers are longer than the OUTA risers by the OUTA bus and the rail, about 0.03 ohm a side in stack_p and 0.09 ohm in stack_n with the risers in parallel. H2 with the extracted stacks is reported by the study.
     - ``make pout-stacks`` (H2); h2_mismatch with extracted stacks not run
   * - R6
     - The group count, the even finger count per group and the spreading of the switch row are left to the implementer.
     - minor
     - driver/sizes.toml sets the fingers per group so that switch and cascode have as many groups, two columns a side in stack_n and five in stack_p at M = 2. The generator refuses a layout with unequal group counts and odd finger counts.
     - unit tests of the stack and of the finger array
   * - R7
     - A minimum-width tie tapped at one end drops the bleeder current times its resistance, 180 mV at 10 uA/um of bleeder density on a 120 um row, and leaves the far groups unbled.
     - minor
     - The ties are about 24 um (stack_n) and 90 um (stack_p) of 0.2 um Metal2, at most about 40 ohm at the typical sheet resistance. The bleeders hold the cascodes at the replica's density, about 0.2 uA/um, so the drop stays under 5 mV.
     - none yet; the wake bench with extracted stacks comes with the driver's layout
   * - R8
     - If LVS merged equal labels on pieces that no wire joins, a cut tie would not show.
     - minor
     - The planted fault cut_inner_tie cuts the last A group of stack_p from its tie, and lvs of stack_p must fail.
     - the cut_inner_tie fault in CI

8 Cases Found while Building Wake, Carrier Loss and Shutdown
============================================================

The cases below came up in runs of the enable, carrier_stop and pout benches while
the fast charge, the power-down path and the carrier-loss detector were built. No
reviewer took part. Each run was ``signoff sim`` on the schematic or a 17 to 60 ns
run of the same netlist outside signoff, on the commit named in the circuit
document. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - W1
     - REF and ICN carry a few pF of mirror gates and take about 150 ns on their 10 uA branches, so after PRE the replicas lost their current and VCP drifted from 1.12 to 1.40 V at ss_hot.
     - serious
     - REF and ICN get fast-charge sections of their own diodes, at 30 times the current during PRE.
     - Settle and Precharge operating points; enable bench vcn_pre_v and vcp_pre_v (Burst Driver Circuit, sections 12 and 15)
   * - W2
     - Turned on straight from ENH, VDDLG rose within 2 ns. The drives, parking high as VDDLG rose, kicked each MP1 gate 0.8 V above VDD through CC and lifted XPA to 3.55 V, 3.63 V across the pMOS bleeder switch at tt.
     - serious
     - The gate device's gate is driven through 2.5 kohm with 2 pF to VSS, for a rise of about 10 ns. Its gate then follows VDDLG at the carrier by about half, and the pre-driver bench shows 0.2 ps of overlap at tt.
     - enable bench hv_stress_wake, 3.53 to 3.57 V; plan:case:gate_device_drive and the listed miss of the pre-driver test
   * - W3
     - REF's fall at power-down coupled the detector's floating hold node to -0.4 V, 1.60 V across its charging pMOS at ff_cold.
     - serious
     - ENB clamps the hold node to VSS while EN is low.
     - enable bench lv_stress_wake after EN falls
   * - W4
     - The drives took MUTE through a minimum inverter, whose 0.6 ns edge on about 110 um of gates raised the release stress at ff_cold from 1.48 to 1.49 V.
     - minor
     - MUTEI leaves the level shifter through three tapered inverters.
     - pout bench lv_stress, 1.480 V at ff_cold
   * - W5
     - When MUTE rises after a burst, VDDLG and VSS ring, and the floating inner node of the pre-driver's NAND2 goes 0.13 V below VSS. The RFIN nMOS then sees 1.53 V at ff_cold. With a slower MUTEI the worst device moves to MP1, whose drain the cascode no longer holds while the output rings low.
     - serious
     - None found in this work item. Damping decap_vddl, swapping the NAND2 and NOR2 inputs and slowing MUTEI's rise did not bring it under 1.5 V.
     - enable bench at ff_cold; burst_driver:spec:lv_stress_wake stays listed with its figure
   * - W6
     - The plan holds the carrier-loss mute until VBP has settled again, but VBP takes hundreds of ns after a 150 ns stop and the bench restarts for 50 ns.
     - minor
     - The mute is released within a few ns of the carrier's return. The gates reach VBP only through 300 kohm and moved by at most 6 mV over a stop.
     - carrier_stop bench restart_gap and gpa_end_drop_v; plan:case:loss_hold

9 Input Drive
=============

The case below came up in runs under the pout bench's conditions with kit buffers
in place of the ideal RFIN sources, made outside CI. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - I1
     - No RFIN drive was stated. From sg13g2_buf_4 the driver stays muted, and from sg13g2_buf_8 H2 over mismatch fails its row at ss_hot.
     - serious
     - Burst Driver Circuit, section 2, states the least drive, as from sg13g2_buf_16.
     - none in CI
