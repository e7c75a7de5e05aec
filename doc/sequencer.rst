===============
Burst Sequencer
===============

1 Design
========

The burst sequencer turns the radio's TX_EN into the driver's EN, PRE and MUTE
on a 40 MHz reference clock. It is synthesisable Verilog (rtl/burst_sequencer.v)
and is not part of the driver's layout. TX_EN is taken as synchronous to the
clock, because the radio drives it from the same reference, so a change of
TX_EN acts at the next rising edge. A TX_EN from another clock domain must be
synchronized first, and the synchronizer's cycles then add to the wake time.

Every output comes from a flip-flop. MUTE is the inverse of the flip-flop that
marks Transmit, so flip-flops that power up at zero give the Off outputs (EN and
PRE low, MUTE high) before the first reset or clock edge. rst_n is asserted
asynchronously and puts the sequencer in Off at once. It must be released
synchronously to the clock. A reset in Transmit drops EN in the same instant as
MUTE rises, which the driver tolerates, because EN low also forces its internal
mute (Burst Driver Circuit, section 13).

2 Ports and Parameters
======================

The module has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 40 MHz reference clock, rising edge active
   * - rst_n
     - input
     - asynchronous reset to Off, active low, released synchronously
   * - tx_en
     - input
     - burst request from the radio, synchronous to clk
   * - en
     - output
     - driver bias and pre-driver on
   * - pre
     - output
     - bias precharge
   * - mute
     - output
     - every switch of the driver held off

The cycle counts are parameters. Each must be at least 1.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - PRE_CYCLES
     - 3
     - clock cycles of Precharge, PRE high (75 ns)
   * - SETTLE_CYCLES
     - 1
     - cycles of Settle between PRE falling and MUTE falling
   * - RAMP_CYCLES
     - 1
     - cycles of Ramp-down between MUTE rising and EN falling

3 Modes
=======

The sequencer holds one of the driver's modes (Burst Driver Architecture,
section 1.2). Its outputs in each mode are given below.

.. list-table::
   :header-rows: 1

   * - Mode
     - EN
     - PRE
     - MUTE
     - Left at the next edge
   * - Off
     - 0
     - 0
     - 1
     - to Precharge when TX_EN is high
   * - Precharge
     - 1
     - 1
     - 1
     - to Settle after PRE_CYCLES, to Ramp-down when TX_EN is low
   * - Settle
     - 1
     - 0
     - 1
     - to Transmit after SETTLE_CYCLES, to Ramp-down when TX_EN is low
   * - Transmit
     - 1
     - 0
     - 0
     - to Ramp-down when TX_EN is low
   * - Ramp-down
     - 1
     - 0
     - 1
     - to Precharge when TX_EN is high, to Off after RAMP_CYCLES

A TX_EN that falls during Precharge or Settle therefore ends the burst with MUTE
still high, and one that rises again during Ramp-down starts a fresh Precharge
with a whole PRE pulse. A TX_EN pulse that is sampled high at one edge only gives
Off, one cycle of Precharge, Ramp-down and Off, and every output pulse lasts a
whole number of cycles. MUTE is never low while EN is low, and PRE is never high
while MUTE is low, because no mode has either pair of levels.

With the default counts and TX_EN rising just after a clock edge, the worst
phase, the edges fall as below, in ns after TX_EN rises. TX_EN falls at 220 ns in
this example, as in the enable bench.

.. list-table::
   :header-rows: 1

   * - Edge
     - Time (ns)
   * - EN and PRE rise
     - 25
   * - PRE falls
     - 100
   * - MUTE falls
     - 125
   * - MUTE rises
     - 225
   * - EN falls
     - 250

4 Verification
==============

tests/rtl/burst_sequencer_tb.v is a self-checking Icarus testbench, run by
``make rtl``, which fails unless vvp exits 0 and the testbench's last line reports
the checks passed. It runs three sets of cycle counts (3, 1, 1 as built, 5, 2, 2,
and 1, 4, 2) through the same cases:

- the nominal burst, with every edge timed against the clock;
- TX_EN rising and falling at every whole ns of the clock period, each checked
  just before and just after the next edge;
- TX_EN falling in every cycle of Precharge and of Settle, rising in every
  cycle of Ramp-down, and pulses one cycle long at three phases;
- rst_n asserted in each of the five modes, with the Off outputs checked before
  the next clock edge and a fresh burst after the release;
- a stream of 40,000 cycles of pseudo-random TX_EN and occasional resets with
  fixed seeds, held every cycle against an independent cycle model, which must
  take every change of mode at least ten times.

Both invariants are checked at both clock edges throughout, and any output edge
away from a rising clock edge or a reset fails. On commit 15a567a with Icarus
Verilog 13.0 the run passed 889,916 checks in about 7 s. Eleven altered copies
of the RTL (a PRE one cycle long, a synchronous reset, a Ramp-down one cycle
short and eight more) each failed it in a trial that is not part of the
repository.

``make synth`` reads and synthesises the module with Yosys 0.69 (``synth -top
burst_sequencer``, ``check -assert``), and fails on any latch. It gives 50 cells,
10 of them flip-flops.

5 Co-simulation with the Driver
===============================

The enable bench (Burst Driver Circuit, section 15) runs the sequencer in
ngspice's d_cosim from a Verilator build, build/cosim/burst_sequencer.so, which
``make cosim`` makes with ``ngspice vlnggen``. The clock, rst_n and TX_EN are
VDDL-level sources that reach the sequencer through an adc_bridge at half VDDL.
EN, PRE and MUTE reach the driver through a dac_bridge from 0 V to VDDL with
30 ps edges. The bridges and the d_cosim output each add 1 ps, so every edge
crosses half VDDL 17 ps after its clock edge. The bench differs from the block's
use in two places.

- XSPICE starts every digital node at zero, and d_cosim reports the sequencer's
  first outputs one output delay later, so the Off operating point would see
  MUTE low. The bench holds MUTE high while rst_n is low, as the sequencer's
  own reset does.
- With any XSPICE device in a circuit, ngspice lowers its truncation error
  tolerance trtol from 7 to 1. The deck sets it back to 7 (``set xtrtol=7``), so
  that its step control is that of the pout bench and of the earlier runs with
  timed sources.

benches/enable.py reads the EN, PRE and MUTE edges at the driver's pins, at half
VDDL with a band from 20 % to 80 % of VDDL, and holds them against an Icarus run
of the same RTL under the same clock and TX_EN (benches/enable_sequence.v). The
two must have the same start levels, the same edges in the same order, and each
pair must round to the same clock edge. sequence_gap_ns is the largest time
between a pair, and a mismatch prints 999. The project's own row sequencer_edges
holds it under half a clock period at every corner.

The figures below compare the enable bench through d_cosim (``signoff sim
signoff/burst_driver.toml enable --schematic --samples 0 -j 1`` on commit
a0df5ec, signoff 1.6c, 2026-12-21) with the same bench driven by sources timed
to the clock edges (the enable runs of ``.ci/run`` on a clean clone of commit
2daefc1, the same driver). Each cell gives the co-simulation first.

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
     - 126.7, 126.7
     - 127.1, 127.1
     - 126.3, 126.3
     - 126.3, 126.3
   * - disable_ns
     -
     - 6.7, 6.7
     - 6.7, 6.7
     - 6.7, 6.7
     - 6.7, 6.7
   * - LV stress (V)
     - at most 1.5
     - 1.420, 1.414
     - 1.410, 1.410
     - 1.548, 1.522
     - 1.486, 1.486
   * - HV stress (V)
     - at most 3.6
     - 3.543, 3.543
     - 3.531, 3.531
     - 3.560, 3.566
     - 3.567, 3.570
   * - sequence_gap_ns
     - under 12.5
     - 0.020
     - 0.020
     - 0.020
     - 0.020

The wake times agree to the printed digit, because the output envelope is read
per carrier period and every edge moved by 17 ps only. The LV figure at
ff_cold is set by the ringing after MUTE rises, which the 17 ps moved by 26 mV
(Burst Driver Circuit, section 15). The co-simulated burst took 539 to 557 s of
ngspice time at the four corners, with eight simulations on eight cores, against
601 to 622 s for the timed sources within a CI run, so d_cosim adds no
measurable cost.

The own-test fault no_fast_charge runs the same co-simulated bench at ss_hot to
230 ns. On a patched copy of commit a0df5ec its wake row read 999 (missed) and
sequence_gap_ns 0.020.

6 Open Items
============

- The RTL does not refuse a cycle count of 0. SETTLE_CYCLES = 0 would wrap its
  counter and give a long Settle.
- A start from flip-flops at zero was run only in the Verilator build. Icarus
  starts them unknown, so its testbench asserts the reset at 1 ns.
- The bench's clock is aligned with the carrier, so the sequencer's edges fall
  17 ps after a rising edge of RFIN_N. Other phases were not run.
- The bench drives the pins against VSS. Against the board's ground the LV row
  is missed at tt as well (plan:case:logic_ground, Burst Driver Circuit,
  section 15).
- CI installs Debian's Icarus Verilog, Yosys and Verilator only on a machine that
  lacks them. Debian's Icarus 12 and Yosys 0.52 passed the testbench and the
  synthesis in a trial, and Debian's Verilator was not tried with vlnggen.
