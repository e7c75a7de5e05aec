* burst_driver.spice, top schematic of the burst driver
* ------------------------------------------------------------------------------
* driver/burst_driver.spice
* Burst driver top schematic
* ------------------------------------------------------------------------------
* Every instance is a cell whose subcircuit driver/cells.py writes from
* driver/sizes.toml. Pins as in the Burst Driver Architecture, section 1.1.
* EN feeds only the MUTE level shifter so far, and PRE is not used inside yet;
* the fast charge and the power-down path come with the next cells. The gated
* VDDL device takes VDD on its gate, so the pre-driver is always supplied.

.subckt burst_driver VDD VDDL VSS RFIN_P RFIN_N EN PRE MUTE OUTP OUTN

* ------------------------------------------------------------------------------
* MUTE at VDD level
* ------------------------------------------------------------------------------
XSHIFT  EN MUTE MUTEH MUTEHB VDD VDDL VSS level_shifter

* ------------------------------------------------------------------------------
* Pre-driver on the gated VDDL
* ------------------------------------------------------------------------------
XPRE    RFIN_P RFIN_N MUTE VDD VDDL VDDLG VSS GNA GNB DPA DPB DREP DREPB predriver
XDVDDL  VDDLG VSS decap_vddl

* ------------------------------------------------------------------------------
* Cascode bias, bleeders and VBP
* ------------------------------------------------------------------------------
XBIAS   VDD VDDLG VSS MUTE MUTEHB EN PRE DREP DREPB VCN VCP VBP XNA XNB XPA XPB replica_bias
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
