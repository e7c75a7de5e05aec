* bias_dc.sp, DC point of the replica bias on the output stacks
* ------------------------------------------------------------------------------
* benches/bias_dc.sp
* Replica bias, level shifter and RB clamps on stack_n and stack_p
* ------------------------------------------------------------------------------
* benches/bias_char.py includes the corner (models, temperature, {vdd} and
* {vddl}), the cell netlists and point.spice ahead of this text. point.spice
* sets {muted}, 1 for Settle and 0 for Transmit.
*
* EN is high, PRE and LOSS are low, so the fast charge is off and replica_bias
* draws on VDD directly, with its switched supply VDDB on the metered rail.
* MN1 and MP1 are off. In Settle the bleeders hold MN2 and MP2, and in Transmit
* they are off, so the second point gives the block's own current with the
* stacks idle. Side A has its output at the rail that stresses its switch drain
* most (OUTA of stack_n at VDD, of stack_p at VSS), side B at VDD/2. DREP rests
* high (D = 0), so VBP sits at VDD. The pMOS drive rests parked at VDDL.
* VBLK carries every current that the block draws from VDD, the bleeders'
* included, onto the metered rail VDDM.

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
VVDD   VDD   0     {vdd}
VBLK   VDD   VDDM  0
VVDDLG VDDLG 0     {vddl}
VVDDL  VDDL  0     {vddl}
VEN    EN    0     {vddl}
VPRE   PRE   0     0
VLOSS  LOSS  0     0
VMUTE  MUTE  0     {muted*vddl}
VDREP  DREP  0     {vddl}
VDREPB DREPB 0     0
VDRV   DRV   0     {vddl}

* ------------------------------------------------------------------------------
* Bias block and its decoupling
* ------------------------------------------------------------------------------
XLS  EN MUTE PRE LOSS MUTEI ENB MUTEH MUTEHB ENH ENHB PREH PREHB VDDM VDDL 0 level_shifter
XRB  VDDM VDDM VDDLG 0 REF MUTEI MUTEHB ENH PREH PREHB DREP DREPB VCN VCP VBP BXNA BXNB BXPA BXPB
+    replica_bias
XDCN VCN 0 decap_bias
XDCP VCP 0 decap_bias
XKA  VDDM VBP RBFA MUTEH MUTEHB gate_clamp
XKB  VDDM VBP RBFB MUTEH MUTEHB gate_clamp
XRBA GPA RBFA gate_bias_resistor
XRBB GPB RBFB gate_bias_resistor
XCCA GPA DRV coupling_cap
XCCB GPB DRV coupling_cap

* ------------------------------------------------------------------------------
* Stacks, switches off
* ------------------------------------------------------------------------------
VSNA BXNA XNA 0
VSNB BXNB XNB 0
VSPA BXPA XPA 0
VSPB BXPB XPB 0
XN   ONA ONB 0 0 VCN 0 XNA XNB stack_n
XP   OPA OPB GPA GPB VCP VDD XPA XPB stack_p
VONA ONA 0 {vdd}
VONB ONB 0 {vdd/2}
VOPA OPA 0 0
VOPB OPB 0 {vdd/2}

.control
op
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let vbp_v = v(vbp)
let xna_v = v(xna)
let xnb_v = v(xnb)
let xpa_v = v(xpa)
let xpb_v = v(xpb)
let gpa_v = v(gpa)
let sp_v = v(xrb.sp)
let ref_v = v(ref)
let bleed_na_ua = -1e6 * i(vsna)
let bleed_nb_ua = -1e6 * i(vsnb)
let bleed_pa_ua = 1e6 * i(vspa)
let bleed_pb_ua = 1e6 * i(vspb)
let replica_n_ua = 1e6 * @n.xrb.xmrn.nsg13_hv_nmos[ids]
let replica_p_ua = 1e6 * @n.xrb.xmrp.nsg13_hv_pmos[ids]
let vdd_ua = 1e6 * i(vblk)
let vddlg_ua = -1e6 * i(vvddlg)
let vddl_ua = -1e6 * i(vvddl)
print vcn_v
print vcp_v
print vbp_v
print xna_v
print xnb_v
print xpa_v
print xpb_v
print gpa_v
print sp_v
print ref_v
print bleed_na_ua
print bleed_nb_ua
print bleed_pa_ua
print bleed_pb_ua
print replica_n_ua
print replica_p_ua
print vdd_ua
print vddlg_ua
print vddl_ua
.endc
.end
