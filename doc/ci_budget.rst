=================================
Burst Driver CI Simulation Budget
=================================

1 Design
========

The CI simulation budget of the burst driver is counted in simulated nanoseconds,
2,824 ns for one CI run with the planted faults included (canstack Burst Driver
Architecture, section 3.6). It is converted into time with the measured
core-seconds per simulated ns of the extracted netlist, against a target of
2 core-s/ns.

The whole driver is not built yet. The figures below are for the two output stacks
alone (stack_n and stack_p). The driver's own figure will be higher, because the
pre-driver, bias and power-down devices add to them. The per-landing report of
core-s/ns, CI time and core count is not yet a CI step. The measurement runs
outside CI, with ``make speed`` (benches/speed.py).

2 Testbench
===========

The testbench (benches/speed.sp) drives both stacks into one differential load.
OUTA of both stacks is tied to OUTP and OUTB to OUTN. Its conditions are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - Switch gates
     - Ideal pulses at 2.4 GHz, nMOS 0 to 1.2 V, pMOS 3.3 V to 2.1 V, sides A and B in antiphase
   * - Dead time
     - 40 ps between the 50 % points of the nMOS and pMOS gates of one side
   * - Edges
     - 30 ps
   * - Load
     - 230 ohm between OUTP and OUTN, 10 kohm from each output to 1.65 V
   * - Supplies
     - Ideal VDD 3.3 V, VCN 1.95 V, VCP 1.35 V
   * - Models
     - cornerMOSlv.lib and cornerMOShv.lib, section mos_tt
   * - Analysis
     - 20 ns transient, maximum step 1 ps, SPARSE 1.3 solver
   * - Process
     - ngspice in batch mode with ``set num_threads=1``, pinned to one core by taskset, own run folder with a copy of the PDK's .spiceinit

The cost is the user and system CPU time of the ngspice process, taken from
wait4, divided by 20 ns. A run fails unless exactly one thread was seen in it. The
OpenMP build of ngspice runs two threads when the thread count is not set.
ngspice's own analysis time is printed as a second measurement and stays within
0.6 s of the CPU time in every run.

3 Netlists
==========

The netlists timed are listed below. Device counts are summed over both stacks.
The stacks are signed off with ``parasitics = "rc"``, so the netlist that signoff
simulates is the rc extraction.

.. list-table::
   :header-rows: 1
   :widths: 18 58 12 12

   * - Netlist
     - Made by
     - MOS
     - R and C
   * - extracted, c
     - ``signoff extract`` with capacitance only, Magic, one device per finger
     - 92
     - 63 C
   * - extracted, rc
     - ``signoff extract`` with wiring resistance, as signed off
     - 92
     - 646 R, 63 C
   * - merged
     - canstack/merge.py from an extracted netlist, parallel fingers as one instance with m set to the finger count
     - 8 from c, 92 from rc
     - as its source
   * - merged_ng
     - canstack/merge.py ``--mode ng``, w and ng summed
     - 8
     - 63 C
   * - schematic
     - driver/cells.py, one instance per net set
     - 8
     - none

Summing w and ng does not give an equal device with this PDK's models, which scale
some parameters with ng (the outer fringe capacitance cfrw of the LV devices is
divided by ng, for example). A 60 um LV nMOS written as w = 60 um, ng = 6 showed
51.5 fF of gate capacitance at 1 GHz against 71.4 fF when written as six 10 um
fingers (m = 6). The merged netlist therefore keeps each finger as drawn and sets
m, and the stack schematics are written the same way. In the rc netlist every
finger ends on its own piece of wire, so no two fingers are parallel and the merge
leaves it as it is.

4 Results
=========

Two runs were made on 2026-12-20 with ngspice-45 on an 8-core machine, each run
pinned to one core.

- Run A, at commit 2aaa1ae (stacks as now, schematic then written with w and ng
  summed), capacitance-only extraction. Each netlist ran twice, four at a time on
  cores 4 to 7, and once alone on core 4.
- Run B, at commit 0323ff3, rc extraction and the schematic written finger by
  finger. Each netlist ran twice, three at a time on cores 4 to 6.

The cost of every run is listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Netlist
     - Run A, 1 (core-s/ns)
     - Run A, 2 (core-s/ns)
     - Run A, alone (core-s/ns)
     - Run B, 1 (core-s/ns)
     - Run B, 2 (core-s/ns)
   * - extracted, c
     - 2.699
     - 2.376
     - 2.772
     - not run
     - not run
   * - extracted, rc
     - not run
     - not run
     - not run
     - 3.707
     - 4.790
   * - merged from c
     - 0.317
     - 0.227
     - 0.236
     - not run
     - not run
   * - merged from rc
     - not run
     - not run
     - not run
     - 4.122
     - 5.459
   * - merged_ng from c
     - 0.301
     - 0.351
     - 0.237
     - not run
     - not run
   * - schematic
     - 0.318
     - 0.254
     - 0.235
     - 0.203
     - 0.325

The same netlist varied by up to 48 % from run to run on this machine, so the budget
uses the highest figure. The schematic figure agrees with the tool notes (Tool
Notes, section 3), where eight lumped PSP devices took about 6 s for the same 20 ns
run, or 0.3 core-s/ns.

The output waveform over 10 ns to 20 ns is compared below. A merged netlist must
agree with its source within 1 % in output power, peak-to-peak differential voltage
and VDD current, and both merged netlists did, to below 0.001 %. The other rows are
shown for reference and are not checked.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Netlist
     - Output power (mW)
     - OUTP - OUTN peak-to-peak (V)
     - VDD current (mA)
     - Largest difference
   * - extracted, c (run A)
     - 9.985
     - 3.762
     - 7.295
     - reference of run A
   * - merged_ng (run A)
     - 9.151
     - 3.709
     - 6.961
     - 8.35 %, not checked
   * - extracted, rc (run B)
     - 9.413
     - 3.660
     - 7.088
     - reference of run B
   * - schematic (run B)
     - 10.632
     - 3.795
     - 7.288
     - 12.9 %, not checked

The wiring resistance of the stacks costs 5.7 % of the output power in this
testbench (9.985 mW against 9.413 mW), which is why the stacks are signed off with it.

5 Budget
========

The 2,824 ns of one CI run are converted below with the highest measured figure of
each netlist. Wall times assume that the runs pack evenly across the cores. The
longest single run (260 ns) sets a floor of 20.8 min with the rc netlist and 1.4 min
with a merged capacitance-only one.

.. list-table::
   :header-rows: 1
   :widths: 24 15 15 15 15 16

   * - Netlist
     - core-s/ns
     - core-s
     - core-minutes
     - minutes on 8 cores
     - minutes on 2 cores
   * - target
     - 2.00
     - 5,648
     - 94.1
     - 11.8
     - 47.1
   * - extracted, rc
     - 4.79
     - 13,527
     - 225.5
     - 28.2
     - 112.7
   * - extracted, c
     - 2.77
     - 7,828
     - 130.5
     - 16.3
     - 65.2
   * - merged from c
     - 0.32
     - 895
     - 14.9
     - 1.9
     - 7.5

The stacks alone miss the 2 core-s/ns target with Magic's per-finger netlists, by a
factor of 2.4 with wiring resistance. A merged capacitance-only netlist meets it at
a sixth of the target, but drops the wiring resistance that the rc netlist shows to
matter. The driver's transient benches will need a netlist that keeps that
resistance in lumped form at the stack terminals, given to signoff through its
``extracted`` key, or the CI time of the 2-core machine will not hold. DRC, LVS and
extraction come on top of these times.

6 Open Items
============

- The figures are for the stacks, not the extracted driver.
- No merged netlist is passed to signoff through its ``extracted`` key yet.
- The per-landing report of core-s/ns is not yet a CI step.
