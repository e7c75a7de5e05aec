* burst_driver.spice, top schematic of the burst driver
* ------------------------------------------------------------------------------
* driver/burst_driver.spice
* Burst driver top schematic
* ------------------------------------------------------------------------------
* Every instance is a cell whose subcircuit driver/cells.py writes from
* driver/sizes.toml. Pins as in the Burst Driver Architecture, section 1.1.
* MUTEI is MUTE, not EN or a lost carrier, and acts on the drives, the bleeders
* and, at VDD level, the RB clamp.

.subckt burst_driver VDD VDDL VSS RFIN_P RFIN_N EN PRE MUTE OUTP OUTN

* ------------------------------------------------------------------------------
* Internal mute, EN and gated PRE, at VDDL and VDD level
* ------------------------------------------------------------------------------
XSHIFT  EN MUTE PRE LOSS MUTEI ENB MUTEH MUTEHB ENH ENHB PREH PREHB VDD VDDL VSS level_shifter

* ------------------------------------------------------------------------------
* Pre-driver and carrier-loss detector on the gated VDDL
* ------------------------------------------------------------------------------
XPRE    RFIN_P RFIN_N MUTEI ENH VDDL VDDLG VSS GNA GNB DPA DPB DREP DREPB predriver
XDET    RFIN_P RFIN_N REF ENB VDDLG VSS LOSS carrier_detector
XDVDDL  VDDLG VSS decap_vddl

* ------------------------------------------------------------------------------
* Cascode bias with fast charge, bleeders, VBP and the power-down path
* ------------------------------------------------------------------------------
XBIAS   VDD VDDB VDDLG VSS REF MUTEI MUTEHB ENH PREH PREHB DREP DREPB VCN VCP VBP
+       XNA XNB XPA XPB replica_bias
XOFF    VDD VDDB VSS ENH ENHB REF VCN VCP VDDLG power_down
XDVCN   VCN VSS decap_bias
XDVCP   VCP VDD decap_bias

* ------------------------------------------------------------------------------
* pMOS gate feed
* ------------------------------------------------------------------------------
XCLAMP  VDD VBP RBF MUTEH MUTEHB gate_clamp
XCCA    GPA DPA coupling_cap
XCCB    GPB DPB coupling_cap
XRBA    GPA RBF gate_bias_resistor
XRBB    GPB RBF gate_bias_resistor

* ------------------------------------------------------------------------------
* Output stacks
* ------------------------------------------------------------------------------
XSN     OUTP OUTN GNA GNB VCN VSS XNA XNB stack_n
XSP     OUTP OUTN GPA GPB VCP VDD XPA XPB stack_p
XDVDD   VDD VSS decap_vdd

.ends burst_driver
