* bias_shifter.sp, delay and static current of the level shifter
* ------------------------------------------------------------------------------
* benches/bias_shifter.sp
* level_shifter at rest in sixteen input states and switching its loads
* ------------------------------------------------------------------------------
* benches/bias_char.py includes the corner, the cell netlists and states.spice
* ahead of this text. states.spice holds copies 1 to 16, each at rest on its own
* supplies VDk and VLk with one combination of EN, MUTE, PRE and LOSS, and its
* outputs on MIk, MHk, MHBk, EHk, EHBk, PHk and PHBk. The operating point gives
* their levels and static current.
*
* The switching copy drives the loads that it has in the block: the bleeder,
* fast-charge and op-amp switches of replica_bias, power_down and two gate_clamp
* cells. Every input edge takes 50 ps. The block starts in Settle. PRE is high
* from 1 ns to 4 ns, MUTE falls at 7 ns, LOSS is high from 10 ns to 13 ns, MUTE
* rises at 16 ns and EN falls at 19 ns. PRE rises at 22 ns, while EN is still
* low, and EN rises again at 25 ns.

.param edge = 50p

* ------------------------------------------------------------------------------
* Switching copy and its loads
* ------------------------------------------------------------------------------
VVDD   VDD   0 {vdd}
VVDDL  VDDL  0 {vddl}
VPRE   PRE   0 PWL(0 0 1n 0 {1n+edge} {vddl} 4n {vddl} {4n+edge} 0 22n 0 {22n+edge} {vddl})
VMUTE  MUTE  0 PWL(0 {vddl} 7n {vddl} {7n+edge} 0 16n 0 {16n+edge} {vddl})
VLOSS  LOSS  0 PWL(0 0 10n 0 {10n+edge} {vddl} 13n {vddl} {13n+edge} 0)
VEN    EN    0 PWL(0 {vddl} 19n {vddl} {19n+edge} 0 25n 0 {25n+edge} {vddl})
VDREP  DREP  0 {vddl}
VDREPB DREPB 0 0
VBIAS  VBP   0 {vdd - 0.3}
XT   EN MUTE PRE LOSS MUTEI ENB MUTEH MUTEHB ENH ENHB PREH PREHB VDD VDDL 0 level_shifter
XRB  VDD VDDB VDDL 0 REF MUTEI MUTEHB ENH PREH PREHB DREP DREPB VCN VCP VBPI XNA XNB XPA XPB
+    replica_bias
XOFF VDD VDDB 0 ENH ENHB REF VCN VCP power_down
XKA  VDD VBP RBFA MUTEH MUTEHB gate_clamp
XKB  VDD VBP RBFB MUTEH MUTEHB gate_clamp
RXNA XNA 0 100k
RXNB XNB 0 100k
RXPA XPA VDD 100k
RXPB XPB VDD 100k

.control
op
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let static_{$k}_na = -1e9 * (i(vd$k) + i(vl$k))
  let mutei_{$k}_v = v(mi$k)
  let muteh_{$k}_v = v(mh$k)
  let mutehb_{$k}_v = v(mhb$k)
  let enh_{$k}_v = v(eh$k)
  let enhb_{$k}_v = v(ehb$k)
  let preh_{$k}_v = v(ph$k)
  let prehb_{$k}_v = v(phb$k)
  print static_{$k}_na mutei_{$k}_v muteh_{$k}_v mutehb_{$k}_v
  print enh_{$k}_v enhb_{$k}_v preh_{$k}_v prehb_{$k}_v
end
tran 1p 28n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata waves.txt v(pre) v(mute) v(loss) v(en) v(mutei) v(muteh) v(mutehb) v(enh) v(enhb) v(preh) v(prehb)
echo "shifter run done"
.endc
.end
