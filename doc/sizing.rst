==========================
Burst Driver Sizing Study
==========================

1 Design
========

The sizing study sets the multiplier M of the output stacks, their cascode and
p to n width ratios, the dead time, the size of the pre-driver's last stage, the
load resistance RL and the bench load network. Each point of the study is a
transient of the schematic stacks, as canstack writes their netlists, driven by
kit-inverter chains from VDDL into the bench network, in the form of the thesis's
knee-voltage sweep (Class-F push-pull totem-pole power amplifier for 5G base
stations, section 2.4.1, figures 2.14 and 2.15). The study is run by ``make
sizing`` (driver/sizing.py) and writes driver/sizing_results.toml,
benches/load_network.sp and the figures in doc/sizing, each generated.

Every figure below comes from ``make sizing`` on a clean clone of commit b9322d6,
on 2026-12-20, with ngspice-45 and the ihp-sg13g2 0.3.0 models, eight processes
of one ngspice thread each, 26 minutes in all. That run reproduced the committed
driver/sizing_results.toml and benches/load_network.sp byte for byte. A second
run on a clean clone of commit a95fa36, which adds the count of failed runs to the
results, gave the same files and figures with that count at 0, in 23 minutes,
and so did a third on a clean clone of commit e95c0f8, in 25 minutes.

The chosen point is M = 2 with the unit sizes below, a dead time of 15 ps, RL of
250 ohm and a class-F network. In the study's bench it meets the Pout row
(10 dBm) and the total efficiency row (30 %) at all four corners of the
specification, with 0.63 dB and 0.29 points to spare at ss_hot. Section 6 lists
what the bench does not yet count, which is more than that margin.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W a unit (um)
     - W at M = 2 (um)
     - L (um)
     - Finger (um)
   * - MN1
     - sg13_lv_nmos
     - 60
     - 120
     - 0.13
     - 10
   * - MN2
     - sg13_hv_nmos
     - 90
     - 180
     - 0.45
     - 9
   * - MP1
     - sg13_lv_pmos
     - 150
     - 300
     - 0.13
     - 7.5
   * - MP2
     - sg13_hv_pmos
     - 225
     - 450
     - 0.40
     - 7.5

2 Testbench
===========

Each point is run with benches/sizing_point.sp under the conditions listed below.
Ideal parts stand for the parts of the driver that are not designed yet.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - Supplies
     - VDD 3.3 V and the corner's VDDL, each through the 1 nH, 0.1 ohm bond wire; VSS through the same
   * - VDD decoupling
     - 7 pF per unit of M with 10 ohm per unit of M in series (14 pF and 5 ohm at M = 2)
   * - Gated VDDL
     - 30 ohm per unit of M from the bond wire (15 ohm at M = 2), then 5 pF per unit of M
   * - Cascode bias
     - diode-connected HV replicas at 100 nA x W/L (2 uA and 2.5 uA), sources at copies of VDDL and VDD - VDDL, 5 pF on VCN and VCP
   * - Drives
     - ideal pulses of VDDL at the chain inputs, 30 ps edges, on-time T/2 minus the dead time for each switch
   * - Pre-driver
     - two inverters per path (four paths), kit LV devices of 0.13 um, taper 3, pMOS twice the nMOS; the last inverter's input width is the load over the fanout (the MN1 width, or 0.8 x the MP1 width)
   * - pMOS gate feed
     - CC of 8 fF per um of MP1 (2.4 pF at M = 2); the MP1 gate is held at VDD through 1 Gohm, so its high level is VDD from the start, as the clamp and VBP are to hold it
   * - Load
     - benches/load_network.sp into 50 ohm
   * - Analysis
     - 5 ns pre-roll, then two windows of 8 periods, maximum step 1 ps

The output capacitance of each size set is read by an AC run at f0 into OUTA with
both switches of that side off and OUTA at VDD/2 (benches/sizing_cout.sp). A unit
test holds it against the current of a 1 V/ns ramp on OUTA, within 10 %; at M = 1
and tt it gave 90.37 fF against 90.74 fF in the unit test added at commit efb2821.

The figures are taken over the second window. The powers are means of the sources'
voltage times current, integrated over the raw time points. Pout is also taken
from an FFT of the load voltage, resampled over whole periods, and the two agree
to 0.01 dB at every corner. The windows agree within 0.005 dB at the chosen point.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - Total efficiency
     - load power over the power of the VDD and VDDL sources and the four drive sources, plus 0.4 mW for bias, VBP buffer and level shifters (canstack Burst Driver Architecture, section 3.1)
   * - Drain efficiency
     - power into the network over the VDD source's power
   * - Switch-gate power
     - VDDL times the charge that the last inverters pull into the MN1 gates and the CC inputs
   * - Stack loss
     - power into the stacks' supply pins less the power out of their outputs
   * - Conduction loss
     - the voltage across the stack times its output current while an output rests within 10 % of VDD from a rail
   * - Knee
     - the 10th percentile of each output's distance from its rail over the window, nMOS and pMOS sides apart

3 Load Network
==============

The stacks see a transformer balun whose primary, centre-tapped, lies across OUTP
and OUTN. The primary's inductance is the shunt inductance LSH that carries the
current which swings the output capacitance in the dead time, and it is also the
inductive part of the f0 load. Even-mode current meets only the leakage of the two
primary halves, and the centre tap goes to ground through the capacitor CCT, set
for the least even-mode impedance at 2 f0. Each side has a 1.3 nH series inductor
with a capacitor across it resonant at 3 f0, which makes the class-F odd-mode open,
and a series capacitor that blocks DC and tunes the tank out at f0. The secondary
and its series capacitor are solved for an odd-mode admittance of
2/RL - j 2/(w0 LSH) at f0, and the primary is scaled for the least loss. Every
inductor carries 2 pi f0 L / 10 in series, and the capacitors are ideal.

A lattice LC balun was tried first. Its two arms are unlike for the even mode, so
even-mode 2 f0 reached the load and H2 read -15 to -20 dBc with symmetric stacks.
The transformer balun gives -89 to -92 dBc.

The element values of the chosen network are listed below.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Element
     - Value
   * - LSP, LSN
     - 1.326 nH
     - C3P, C3N
     - 0.368 pF
   * - CSP, CSN
     - 2.947 pF
     - LPP, LPN (k = 0.95)
     - 2.354 nH
   * - LSEC (k = 0.8 to each half)
     - 4.317 nH
     - CSEC
     - 1.153 pF
   * - CCT
     - 1.036 pF
     - RCT (DC level of the centre tap)
     - 1 Mohm

The network's impedances come from an AC run of the network alone
(benches/load_network_ac.sp). The odd-mode figures are those of one side, half the
differential ones.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Odd mode at f0
     - 57.49 + j62.30 ohm, which is 2/RL - j 2/(w0 LSH) with RL 250 ohm and LSH 15.3 nH
   * - Even mode at 2 f0
     - 10.02 ohm
   * - Odd mode at 3 f0
     - 1848 + j3.2 ohm
   * - Power to the load at f0
     - 79.1 %, a loss of 1.02 dB

The unit tests hold these impedances against a nodal analysis of the same elements
in numpy, within 1 %. On the two networks tested (unit tests at commit 5c7b77a)
the gaps were below 5e-5.

The paper's linear-mode set (Pushpull Power Amplifiers for Handsets, section X),
with the 3 f0 tanks replaced by a branch across the outputs resonant at 2.85 f0 so
that it is a slightly inductive near short at 3 f0, was run at the chosen sizes.
The table below compares the two sets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Class F Pout (dBm)
     - Class F efficiency (%)
     - Class F H3 (dBc)
     - Linear Pout (dBm)
     - Linear efficiency (%)
     - Linear H3 (dBc)
   * - tt
     - 12.30
     - 34.51
     - -41.4
     - 11.89
     - 30.41
     - -28.9
   * - ss_hot
     - 10.63
     - 30.29
     - -47.0
     - 10.28
     - 27.93
     - -37.7
   * - ff_cold
     - 13.06
     - 34.21
     - -39.5
     - 12.71
     - 30.12
     - -24.2
   * - ff_hot
     - 12.53
     - 30.78
     - -39.7
     - 12.19
     - 27.62
     - -26.3

Class F is chosen. The stacks are voltage switches, so a 3 f0 short draws 3 f0
current through the switches and lowers the efficiency by 2.4 to 4.1 points, and
it leaves more H3 at the load. The paper's near short suits its linear-mode bipolar
stage, not a switching one.

4 Load Line
===========

canstack/sizing/loadline.py gives RL from VDD, the knee and the power wanted at the
load, with each output taken as a square wave from Vknee to VDD - Vknee (thesis,
section 2.3.1). The differential fundamental is 2 (4/pi)(VDD/2 - Vknee), and the
power at the stack outputs is the load power raised by the network loss.

The unit tests hold the load line against a transient of ideal switches into RL
(unit tests at commit 5c7b77a). Rail to rail (0.5 ohm switches) the fundamental power was 0.45 % below the 20 mW
that RL was chosen for. With 50 ohm switches the measured knee of 0.3048 V put
the load line's RL within 0.002 % of the RL simulated.

At the chosen point the knee at ss_hot is 0.26 V on the nMOS side and 0.60 V on the
pMOS side, 0.43 V in the mean. With the measured loss of 1.02 dB the load line asks
for 383 ohm to deliver 10 dBm. The sweep found 250 ohm best. The outputs are far from
square at 2.4 GHz (section 5), so the fundamental is smaller than the load line
assumes, and a lower RL is needed for the same power.

5 Knee Sweep
============

Every point runs at ss_hot, where Pout is lowest, and at ff_hot, where the total
efficiency is lowest. Points are ranked by the worse of the two. The three leading
points of each M then run at tt and ff_cold, and each M's best by its worst corner
is kept. The grids are listed below, each for M = 1, 2, 3 and 4. The shunt
inductance is set as the resonant value for the stacks' output capacitance at tt,
divided by the ratio in the table.

.. list-table::
   :header-rows: 1

   * - Grid
     - Cascode ratio
     - p to n ratio
     - Dead time (ps)
     - RL (ohm)
     - Resonance over LSH
     - Fanout of last inverter
   * - coarse, 256 points
     - 1.0, 2.0
     - 2.0, 3.0
     - 30, 70
     - 300, 500
     - 0.7, 1.4
     - 1.5, 3.0
   * - fine, 192 points
     - 0.75, 1.0
     - 2.5, 3.0
     - 15, 25, 35
     - 200, 250
     - 2.0, 2.8
     - 3.0

The cascode ratio scales MN2 and MP2 from 90 um a unit, and the p to n ratio
scales MP1 from 60 um and MP2 from the cascode width. Every width is rounded to
whole two-finger groups with fingers of 7.5 to 10 um. The coarse grid showed short
dead times, narrow cascodes and more shunt current than resonance needs to be best,
and the fine grid was placed there. All 896 runs of the grids and every later run
completed.

The best point of each M is listed below as Pout (dBm) and total efficiency (%).

.. list-table::
   :header-rows: 1

   * - M
     - Point
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1
     - cascode 1.0, p to n 3.0, 30 ps, 500 ohm, 54.5 nH, fanout 1.5
     - 9.25, 29.63
     - 8.01, 28.71
     - 9.92, 28.69
     - 9.40, 26.00
   * - 2
     - cascode 1.0, p to n 2.5, 15 ps, 250 ohm, 15.3 nH, fanout 3
     - 12.30, 34.51
     - 10.63, 30.29
     - 13.06, 34.21
     - 12.53, 30.78
   * - 3
     - cascode 0.75, p to n 2.5, 25 ps, 200 ohm, 13.5 nH, fanout 3
     - 13.15, 33.51
     - 11.48, 29.61
     - 13.92, 33.60
     - 13.34, 29.89
   * - 4
     - cascode 0.75, p to n 2.5, 35 ps, 200 ohm, 10.1 nH, fanout 3
     - 13.39, 30.55
     - 11.88, 28.29
     - 14.06, 29.99
     - 13.57, 26.99

.. figure:: sizing/pout_efficiency_m.png

   Pout and total efficiency of each M's best point at the four corners, in the form
   of the thesis's figure 2.15. The dashed lines are the rows' limits.

M = 1 does not reach 10 dBm at ss_hot. Above M = 2 the efficiency falls at every
corner while Pout still rises, because the switch-gate power and the stack loss
grow with M faster than the knee falls. This is the optimum in M that the thesis
shows.

.. figure:: sizing/outp_waveforms.png

   OUTP over two periods at ss_hot for the best points of M = 1, 2 and 4, in the
   form of the thesis's figure 2.14.

The outputs are rounded rather than square. A chain of kit LV inverters at ss_hot,
in a probe run on 2026-12-20 outside the study, gave fanout-3 delays of 66 to 84 ps and edges near
100 ps (51 to 57 ps and 70 ps at tt), so the switch gates spend a
large part of each 208 ps half-period in transition, and the pMOS side, whose gate
swings only k VDDL, reaches VDD later than the nMOS side reaches VSS.

6 Efficiency Row
================

At ss_hot the chosen point meets both rows together, with 10.63 dBm and 30.29 %
total efficiency, margins of 0.63 dB and 0.29 points, with the pre-driver counted.
It also meets both at tt, ff_cold and ff_hot (table of section 5), and the least
efficiency over the four corners is the ss_hot figure. The earlier schematic probe
with a plain series-tuned network gave 28.5 % at 6.8 dBm at ss_hot, so the chosen
point has 3.8 dB more Pout and 1.8 points more efficiency there. Of the 448 points, 15 met both rows at
ss_hot and 2 at both ss_hot and ff_hot.

The power of the chosen point is divided below.

.. list-table::
   :header-rows: 1

   * - Item (mW)
     - ss_hot
     - ff_hot
   * - Load power
     - 11.56
     - 17.91
   * - Network loss
     - 3.15
     - 4.83
   * - Stack conduction loss
     - 0.66
     - 1.15
   * - Other stack loss: output and inner-node capacitance, overlap
     - 16.20
     - 24.82
   * - Switch gates and CC
     - 3.83
     - 5.73
   * - Inverter chains
     - 2.10
     - 2.98
   * - Drive sources
     - 0.12
     - 0.16
   * - Bias allowance
     - 0.40
     - 0.40
   * - Rest of the VDD power (replica bias, decoupling, bond wires)
     - 0.14
     - 0.16
   * - Total
     - 38.16
     - 58.13

The stacks lose more than the load receives, and almost all of it outside
conduction. The shunt inductance carries 2.8 times the resonant current, yet the
slow gate edges let a switch conduct before its output has swung, so the output
and inner-node capacitance is still partly hard-switched. The dead time matters
at both ends. At the chosen sizes, a dead time of 15, 25 and 35 ps gives 30.29,
29.09 and 26.67 % at ss_hot, but 30.78, 31.77 and 32.52 % at ff_hot. The slow
corner wants a short dead time because its slow edges already keep the switches
apart, and the fast corner a long one. A dead time made from gate delays grows at
ss_hot and shrinks at ff_hot, which is the wrong way for both.

The bench does not count the non-overlap logic, whose VDDL power the design review
puts at 0.5 to 0.7 mW, nor the real clamp, VBP buffer and gated-VDDL device beyond
the 0.4 mW allowance. 0.5 mW more at ss_hot would bring the chosen point to 29.9 %.
The total efficiency row is therefore not shown to hold for the driver. It stays
on the pending list until the pout bench of the driver meets it, and the dead time
stands there as its own row.

7 Half-Width Case
=================

With stack A's nMOS switch at half its fingers (MN1A at 60 um) and the chosen
network, H2 at the 50 ohm load at tt is -27.1 dBc, against -91.6 dBc for the
symmetric driver, and Pout is 12.07 dBm. The row allows -25 dBc, so the
half_width_nmos fault is not expected to fail spec:h2. The balun rejects the
even mode, and the centre tap shorts it at about 10 ohm, so only the odd-mode
part of the imbalance reaches the load. The fault stays in the plan and is to be
run on the driver's pout bench, and a miss there is listed with this analysis.

8 Open Items
============

- The dead time of the study is ideal timing at the chain inputs. The pre-driver
  must make it shorter at ss_hot than at ff_hot, or the efficiency row fails at one
  of them (section 6).
- The efficiency margin at ss_hot (0.29 points) is smaller than the power the
  bench does not yet count.
- The MP1 gate is held at VDD by 1 Gohm. The clamp and VBP of the architecture are
  not in the bench.
- The VDD decoupling needs its series resistance in the driver, or the supply
  rings for about 20 ns after each start of the drive.
- The stress figures of the study cover the switches and cascodes only, without
  |Vgb|. The pout bench counts every device.
- The study runs on the schematic. Wiring resistance cost 5.7 % of Pout on the
  extracted stacks at M = 1 (Burst Driver CI Simulation Budget, section 4).
