* bias_vbp.sp, VBP and the MP1 gates from a muted start
* ------------------------------------------------------------------------------
* benches/bias_vbp.sp
* VBP generator, level shifter and RB clamps on stack_p
* ------------------------------------------------------------------------------
* benches/bias_char.py includes the corner, the cell netlists and drives.spice
* ahead of this text. drives.spice holds the ideal sources of DREP, DREPB, MUTE,
* the pMOS drives DA and DB, the output waveforms OPA and OPB, and {tstop}.
*
* EN is high, PRE and LOSS are low and VDDB sits on the metered rail VDDM, so
* the fast charge is off. The block starts from a DC point with DREP static,
* muted, so RB is clamped to VDD and the pMOS drives rest at VDDL. DREP toggles
* from the first period with the on-fraction D of the run, as the replica path
* does once RFIN runs. MUTE falls after the pre-roll, and the pMOS drives then
* toggle with the same D, side B half a period after side A. Each output
* follows its own drive between VSS and VDD, as the load network holds it in
* Transmit.
*
* The VBP op-amp settles over hundreds of ns from this start, far longer than
* the run, so this bench gives the coupling and gate levels only. VBP's level,
* settling and loop gain come from bias_amp.sp.

.csparam tstop = {tstop}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VVDD   VDD   0    {vdd}
VBLK   VDD   VDDM 0
VVDDLG VDDLG 0    {vddl}
VVDDL  VDDL  0    {vddl}
VEN    EN    0    {vddl}
VPRE   PRE   0    0
VLOSS  LOSS  0    0

* ------------------------------------------------------------------------------
* Bias block, clamps and gate networks
* ------------------------------------------------------------------------------
XLS  EN MUTE PRE LOSS MUTEI ENB MUTEH MUTEHB ENH ENHB PREH PREHB VDDM VDDL 0 level_shifter
XRB  VDDM VDDM VDDLG 0 REF MUTEI MUTEHB ENH PREH PREHB DREP DREPB VCN VCP VBP XNA XNB XPA XPB
+    replica_bias
XDCN VCN 0 decap_bias
XDCP VCP 0 decap_bias
XKA  VDDM VBP RBFA MUTEH MUTEHB gate_clamp
XKB  VDDM VBP RBFB MUTEH MUTEHB gate_clamp
XRBA GPA RBFA gate_bias_resistor
XRBB GPB RBFB gate_bias_resistor
XCCA GPA DA coupling_cap
XCCB GPB DB coupling_cap

* ------------------------------------------------------------------------------
* Stacks
* ------------------------------------------------------------------------------
XP   OPA OPB GPA GPB VCP VDD XPA XPB stack_p
XN   ONA ONB 0 0 VCN 0 XNA XNB stack_n
VONA ONA 0 {vdd/2}
VONB ONB 0 {vdd/2}

.control
* trapezoidal integration stopped at ff_hot on the first drive edge with
* "timestep too small", so the run uses gear
option method=gear
tran 1p $&tstop 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata waves.txt v(vbp) v(gpa) v(gpb) v(da) v(db) v(drep) v(mute) v(muteh) v(mutehb) i(vblk)
echo "vbp run done"
.endc
.end
