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
core-s/ns, CI time and core count is not yet a CI step. The measurement is run by
hand with benches/speed.py.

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

Four netlists of the stacks were timed. Their device counts, summed over both
stacks, are given below.

.. list-table::
   :header-rows: 1
   :widths: 15 60 12 13

   * - Netlist
     - Made by
     - MOS
     - Capacitors
   * - extracted
     - ``signoff extract``, Magic, one device per finger
     - 92
     - 63
   * - merged
     - canstack/merge.py from extracted, parallel fingers as one instance with m set to the finger count
     - 8
     - 63
   * - merged_ng
     - canstack/merge.py ``--mode ng`` from extracted, w and ng summed
     - 8
     - 63
   * - schematic
     - driver/cells.py, one instance per finger group
     - 8
     - 0

Summing w and ng does not give an equal device with this PDK's models, which scale
some parameters with ng (the outer fringe capacitance cfrw of the LV devices is
divided by ng, for example). The merged netlist therefore keeps each finger as
drawn and sets m, which leaves the waveform unchanged (section 4).

4 Results
=========

Both runs were made on 2026-12-20 at commit 2aaa1ae, with only doc/design_review.rst
modified in the working tree, with ngspice-45 on an 8-core machine. Run P
ran each netlist twice, four runs at a time on cores 4 to 7. Run S ran each
netlist once, one run at a time on core 4. The cost of every run is listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Netlist
     - Run P, first (core-s/ns)
     - Run P, second (core-s/ns)
     - Run S (core-s/ns)
     - Highest (core-s/ns)
   * - extracted
     - 2.699
     - 2.376
     - 2.772
     - 2.77
   * - merged
     - 0.317
     - 0.227
     - 0.236
     - 0.32
   * - merged_ng
     - 0.301
     - 0.351
     - 0.237
     - 0.35
   * - schematic
     - 0.318
     - 0.254
     - 0.235
     - 0.32

The same netlist varied by up to 48 % from run to run, so the budget uses the
highest figure. The schematic figure agrees with the tool notes (Tool Notes,
section 3), where eight lumped PSP devices took about 6 s for the same 20 ns run,
or 0.3 core-s/ns.

The output waveform of each netlist over 10 ns to 20 ns is compared with the
extracted netlist below. The merged netlist must agree within 1 % in output power,
peak-to-peak differential voltage and VDD current. The other two are shown for
reference and are not checked.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Netlist
     - Output power (mW)
     - OUTP - OUTN peak-to-peak (V)
     - VDD current (mA)
     - Largest difference
   * - extracted
     - 9.9850
     - 3.7622
     - 7.2946
     - reference
   * - merged
     - 9.9850
     - 3.7622
     - 7.2946
     - below 0.001 %, pass
   * - merged_ng
     - 9.1513
     - 3.7091
     - 6.9613
     - 8.35 %, not checked
   * - schematic
     - 9.5440
     - 3.7357
     - 6.8655
     - 5.88 %, not checked

5 Budget
========

The 2,824 ns of one CI run are converted below with the highest measured figure of
each netlist. Wall times assume that the runs pack evenly across the cores. The
longest single run (260 ns) sets a floor of 12.0 min with the extracted netlist and
1.4 min with the merged one.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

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
   * - extracted
     - 2.77
     - 7,828
     - 130.5
     - 16.3
     - 65.2
   * - merged
     - 0.32
     - 895
     - 14.9
     - 1.9
     - 7.5
   * - schematic
     - 0.32
     - 898
     - 15.0
     - 1.9
     - 7.5

The stacks alone miss the 2 core-s/ns target with Magic's per-finger netlist. The
merged netlist meets it at about a sixth of the target.
DRC, LVS and extraction come on top of these times.

6 Open Items
============

- The figures are for the stacks, not the extracted driver.
- The merged netlist is not yet passed to signoff through its ``extracted`` key.
- benches/speed.py has no unit tests of its own yet.
