* bias_shifter.sp, delay and static current of the MUTE level shifter
* ------------------------------------------------------------------------------
* benches/bias_shifter.sp
* level_shifter at rest in four input states and switching its loads
* ------------------------------------------------------------------------------
* benches/bias_char.py includes the corner and the cell netlists ahead of this
* text. Copies 1 to 4 rest with EN and MUTE at (1, 1), (1, 0), (0, 1) and
* (0, 0), each on its own supplies, and the operating point gives their static
* current. The switching copy drives the MUTEH and MUTEHB loads of the block
* (two gate_clamp cells and the pMOS bleeder switches of replica_bias). MUTE
* falls at 1 ns, rises at 6 ns and falls again at 11 ns, then EN falls at 16 ns,
* each with 50 ps edges.

.param edge = 50p

* ------------------------------------------------------------------------------
* Copies at rest
* ------------------------------------------------------------------------------
VD1 VD1 0 {vdd}
VL1 VL1 0 {vddl}
XS1 VL1 VL1 H1 HB1 VD1 VL1 0 level_shifter
VD2 VD2 0 {vdd}
VL2 VL2 0 {vddl}
XS2 VL2 0 H2 HB2 VD2 VL2 0 level_shifter
VD3 VD3 0 {vdd}
VL3 VL3 0 {vddl}
XS3 0 VL3 H3 HB3 VD3 VL3 0 level_shifter
VD4 VD4 0 {vdd}
VL4 VL4 0 {vddl}
XS4 0 0 H4 HB4 VD4 VL4 0 level_shifter

* ------------------------------------------------------------------------------
* Switching copy and its loads
* ------------------------------------------------------------------------------
VVDD   VDD   0 {vdd}
VVDDL  VDDL  0 {vddl}
VMUTE  MUTE  0 PWL(0 {vddl} 1n {vddl} {1n+edge} 0 6n 0 {6n+edge} {vddl} 11n {vddl} {11n+edge} 0)
VEN    EN    0 PWL(0 {vddl} 16n {vddl} {16n+edge} 0)
VDREP  DREP  0 {vddl}
VDREPB DREPB 0 0
VBIAS  VBP   0 {vdd - 0.3}
XT  EN MUTE MUTEH MUTEHB VDD VDDL 0 level_shifter
XRB VDD VDDL 0 MUTE MUTEHB EN 0 DREP DREPB VCN VCP VBPI XNA XNB XPA XPB replica_bias
XKA VDD VBP RBFA MUTEH MUTEHB gate_clamp
XKB VDD VBP RBFB MUTEH MUTEHB gate_clamp
RXNA XNA 0 100k
RXNB XNB 0 100k
RXPA XPA VDD 100k
RXPB XPB VDD 100k

.control
op
let static_1_na = -1e9 * (i(vd1) + i(vl1))
let static_2_na = -1e9 * (i(vd2) + i(vl2))
let static_3_na = -1e9 * (i(vd3) + i(vl3))
let static_4_na = -1e9 * (i(vd4) + i(vl4))
let muteh_1_v = v(h1)
let muteh_2_v = v(h2)
let muteh_3_v = v(h3)
let muteh_4_v = v(h4)
let mutehb_1_v = v(hb1)
let mutehb_2_v = v(hb2)
let mutehb_3_v = v(hb3)
let mutehb_4_v = v(hb4)
print static_1_na
print static_2_na
print static_3_na
print static_4_na
print muteh_1_v
print muteh_2_v
print muteh_3_v
print muteh_4_v
print mutehb_1_v
print mutehb_2_v
print mutehb_3_v
print mutehb_4_v
tran 1p 21n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata waves.txt v(mute) v(en) v(muteh) v(mutehb)
echo "shifter run done"
.endc
.end
