======================
Burst Driver Passives
======================

1 Design
========

The passive cells are drawn from two primitives. canstack/mim.py places kit
cap_cmim units in rows and columns. Their bottom plates share one Metal5 sheet,
which reaches 2 um past the array on the left as the bottom-plate apron, and
their top plates share one TopMetal1 sheet. The sheet reaches a tab on the right,
where TopVia1 drops it onto a Metal5 island, so both plates can be reached on
Metal5. canstack/rppd.py places kit rppd units in one row, joined on Metal1 in
series or in parallel, with one dummy unit at each end. The dummies are shorted
on Metal1 and tied to a Metal2 rail on the side of their own net. Each terminal
lies on a Metal2 pad over its heads.

decap_vdd holds both. Its rppd units run in parallel from VDD to the top plates
(DAMP), and the bottom plates are VSS, so the substrate capacitance of the Metal5
sheet stays on VSS. The resistor row lies 2 um below the MIM array, and its DAMP
pad reaches the top-plate tab through a Metal2 to Metal5 via stack. Every
bottom plate of the other capacitor cells is on the low-impedance side
(VSS, or DRIVE for coupling_cap).

The rppd bodies of gate_bias_resistor and reference_resistor are written on
node 0. These cells have no VSS port, and the extraction ties the untapped
substrate to 0 as well.

2 Ports
=======

The ports of each cell are listed below, in the order of the netlist.

.. list-table::
   :header-rows: 1

   * - Cell
     - First port
     - Second port
     - Layers
   * - decap_bias
     - BIAS (top plate)
     - VSS
     - TopMetal1, Metal5
   * - decap_vddl
     - VDDL (top plate)
     - VSS
     - TopMetal1, Metal5
   * - decap_vdd
     - VDD (through the resistor)
     - VSS
     - Metal2, Metal5
   * - coupling_cap
     - GATE (top plate, MP1 gate)
     - DRIVE (inverter chain)
     - TopMetal1, Metal5
   * - gate_bias_resistor
     - GATE
     - BIAS (dummies)
     - Metal2
   * - reference_resistor
     - VDD (dummies)
     - REF
     - Metal2

3 Sizes
=======

The sizes below are those of driver/sizes.toml at M = 2. The hand values use the
kit's typical models: 1.5 fF/um2 and 0.04 fF/um of perimeter for cap_cmim, and
260 ohm a square over w + 6 nm with 35 ohm um at each head for rppd.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Unit (um)
     - Hand value
     - Target
   * - decap_bias
     - 2 x 2 cap_cmim
     - 28.81 x 28.81
     - 4.999 pF
     - 5 pF (Burst Driver Architecture, section 2.3)
   * - decap_vddl
     - 2 x 4 cap_cmim
     - 28.81 x 28.81
     - 9.997 pF
     - 5 pF per unit of M
   * - decap_vdd
     - 2 x 4 cap_cmim, 12 rppd in parallel
     - 34.10 x 34.10, 8 x 1.6
     - 13.997 pF, 5.059 ohm
     - 7 pF and 10 ohm per unit of M
   * - coupling_cap
     - 1 x 2 cap_cmim
     - 28.23 x 28.23
     - 2.400 pF
     - 8 fF per um of MP1, 300 um
   * - gate_bias_resistor
     - 4 rppd in series
     - 1 x 4.28
     - 4.705 kohm
     - RB CC = 11.3 ns
   * - reference_resistor
     - 26 rppd in series
     - 0.5 x 20
     - 270.8 kohm
     - 10 uA from VDD into the bias mirror's diode at 0.65 V

RB is set for CC at M = 2 and does not scale with M. The kit's rppd corners move
the sheet resistance by 10 % (234 to 286 ohm) and its cap_cmim corners the
density by 10 %, so RB CC spans 9.2 ns to 13.6 ns by hand, inside the window of
20 carrier periods (8.33 ns) to 15 ns (section 2.2). The window is defined on CC
alone. The MP1 gate capacitance adds to CC in the real time constant.

4 Results
=========

The figures below come from ``signoff run signoff/burst_driver.toml`` in .ci/run
on a clean clone of commit ae5aa5a, with signoff 1.6c, on 2026-12-20. Every
cell passed drc, lvs and pex. Capacitance is Im(Y)/(2 pi f) at 10 MHz and series
resistance Re(1/Y) there, resistance is V/I at 0.1 V, each on the extracted
netlist at tt, and each gap is taken to the hand value of section 3.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring (fF)
     - Figure
     - Gap to hand (%)
   * - decap_bias
     - 3,909
     - 60.2
     - 5.027 pF
     - 0.57
   * - decap_vddl
     - 7,511
     - 104.2
     - 10.04 pF
     - 0.44
   * - decap_vdd
     - 11,420
     - 218.5
     - 14.14 pF, 5.027 ohm
     - 1.01, 0.63
   * - coupling_cap
     - 1,882
     - 33.2
     - 2.416 pF
     - 0.67
   * - gate_bias_resistor
     - 79
     - 9.3
     - 4.678 kohm
     - 0.56
   * - reference_resistor
     - 849
     - 80.3
     - 267.7 kohm
     - 1.16

The capacitors read above their hand values by the extracted wiring between the
plates. The resistors read below theirs because the kit's rppd model card adds a second
6 nm to the width (xw), which the hand value leaves out, so the narrowest units
show the largest gap.

The rb_cc row multiplies the extracted RB by the schematic CC at the same corner.
It read 11.23 ns at tt, 13.61 ns at ss_hot, 9.11 ns at ff_cold and 9.22 ns at
ff_hot.
