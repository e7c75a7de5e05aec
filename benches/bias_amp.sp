* bias_amp.sp, VBP op-amp in Transmit from a static start
* ------------------------------------------------------------------------------
* benches/bias_amp.sp
* VBP op-amp: level, settling, ripple, loop gain and current
* ------------------------------------------------------------------------------
* benches/bias_char.py includes the corner, the cell netlists and drives.spice
* ahead of this text. drives.spice holds {tstop}, {settled}, {vddlg}, {duty}
* and the ideal sources of DREP and DREPB, which rest at D = 0 until the first
* period and toggle with on-fraction {duty} after it. The open copy holds DREP
* at its mean, (1 - D) VDDLG.
*
* EN is high at VDD level, the fast charge is off and VDDB sits on each copy's
* supply. XRB is the cell in Transmit. Its VBP carries the two RB clamps, RB and
* CC of each side, with the pMOS drive held at VDDL. XOL is the same cell with
* the op-amp's inverting gate on its own port VS. LB closes the loop at DC and
* CB feeds the test signal, so the loop gain is -v(vno)/v(vs).

.csparam tstop   = {tstop}
.csparam settled = {settled}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VVDD   VDD    0    {vdd}
VBLK   VDD    VDDM 0
VVDDLG VDDLG  0    {vddlg}
VMUTE  MUTE   0    0
VMTHB  MUTEHB 0    {vdd}
VMUTH  MUTEH  0    0
VENH   ENH    0    {vdd}
VPREH  PREH   0    0
VPREHB PREHB  0    {vdd}
VDRV   DRV    0    {vddl}
VDC    DC     0    {(1-duty)*vddlg}

* ------------------------------------------------------------------------------
* Cell in Transmit and its load
* ------------------------------------------------------------------------------
XRB  VDDM VDDM VDDLG 0 REF MUTE MUTEHB ENH PREH PREHB DREP DREPB VCN VCP VBP XNA XNB XPA XPB
+    replica_bias
XKA  VDD VBP RBFA MUTEH MUTEHB gate_clamp
XKB  VDD VBP RBFB MUTEH MUTEHB gate_clamp
XRBA GPA RBFA gate_bias_resistor
XRBB GPB RBFB gate_bias_resistor
XCCA GPA DRV coupling_cap
XCCB GPB DRV coupling_cap

* ------------------------------------------------------------------------------
* Open copy for the loop gain
* ------------------------------------------------------------------------------
XOL  VDD VDD VDDLG 0 OREF MUTE MUTEHB ENH PREH PREHB DC DC OCN OCP VBPO OXNA OXNB OXPA OXPB VNO VS
+    replica_open
XOKA VDD VBPO ORBFA MUTEH MUTEHB gate_clamp
XOKB VDD VBPO ORBFB MUTEH MUTEHB gate_clamp
XORA OGPA ORBFA gate_bias_resistor
XORB OGPB ORBFB gate_bias_resistor
XOCA OGPA DRV coupling_cap
XOCB OGPB DRV coupling_cap
LB   VNO VS  1T
CB   VS  VIN 1T
VAC  VIN 0   DC 0 AC 1

.control
option method=gear

* op-amp current at the Transmit point of the open copy
op
let amp_ua = 1e6 * (@n.xol.xmad.nsg13_hv_pmos[ids] + @n.xol.xmal.nsg13_hv_pmos[ids] + @n.xol.xmao.nsg13_hv_pmos[ids])
let vbp_dc_v = v(vbpo)
print amp_ua
print vbp_dc_v

* loop gain
ac dec 40 10 10G
let loop = -v(vno) / v(vs)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac loop_dc_db find loop_db at=10
meas ac ugf_hz when loop_db=0
meas ac crossing_deg find loop_deg when loop_db=0
let pm_deg = 180 + crossing_deg
print pm_deg

* settling and ripple from D = 0
tran 2p $&tstop 0 20p
meas tran vbp_mean avg v(vbp) from=$&settled to=$&tstop
meas tran vbp_max max v(vbp) from=$&settled to=$&tstop
meas tran vbp_min min v(vbp) from=$&settled to=$&tstop
meas tran block_mean avg i(vblk) from=$&settled to=$&tstop
let ripple_mv = 1e3 * (vbp_max - vbp_min)
let vbp_v = vbp_mean
let block_ua = 1e6 * block_mean
print ripple_mv
print vbp_v
print block_ua
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata waves.txt v(vbp)
echo "amp run done"
.endc
.end
