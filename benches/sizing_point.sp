* sizing_point.sp, one point of the knee sweep
* ------------------------------------------------------------------------------
* benches/sizing_point.sp
* Output stacks and pre-driver into the bench load network
* ------------------------------------------------------------------------------
* canstack/sizing/knee.py writes the included files into the run folder:
* corner.spice (models, temperature, vdd and vddl of the specification's corner),
* point.spice (the point's parameters), stacks.spice (the netlists that canstack
* writes for the point's sizes), predriver.spice (tapered kit inverter chains)
* and network.spice (load_network and bond_wire, as benches/load_network.sp).
*
* The supplies reach the block through bond wires, and the gated VDDL through a
* stand-in for its gate device, 10 ohm at M = 3 and scaled with M. Decoupling is
* 7 pF per unit of M on VDD (20 pF at M = 3) and 5 pF per unit of M on the gated
* VDDL. The VDD decoupling carries 10 ohm per unit in series, because the two bond
* wires and an ideal decap ring near 1 GHz for about 20 ns after the drive starts,
* which swings VSS by more than 0.5 V.
* VCN and VCP come from diode-connected HV replicas at 100 nA x W/L with their
* sources at copies of VDDL and VDD - VDDL, each held by 5 pF.
* Each MP1 gate is AC-coupled through CC and held at VDD by 1 Gohm, so its high
* level is VDD from the start, as the clamp and VBP hold it in Transmit.
* The drive timing is made by ideal pulses at the chain inputs, dead time DEAD
* at each transition between the 50 % points.

.include corner.spice
.include point.spice
.include stacks.spice
.include predriver.spice
.include network.spice

.param period = {1/f0}
.param flat   = {period/2 - dead - edge}
.param tstop  = {preroll + 2*window*period}
.csparam tstop = {tstop}
.csparam tmax  = {tmax}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VVDD   VDDPAD  0 {vdd}
XBVDD  VDDPAD  VDD bond_wire
CDVDD  VDD     DAMP {7p*mult}
RDVDD  DAMP    VSS {10/mult}
VVDDL  VDDLPAD 0 {vddl}
XBVDDL VDDLPAD VDDLB bond_wire
RGATE  VDDLB   VDDLG {30/mult}
CDVDDL VDDLG   VSS {5p*mult}
XBVSS  0       VSS bond_wire

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
IREPN VDD  VCN  2u
XREPN VCN  VCN  SREPN VSS sg13_hv_nmos w=9u l=0.45u
VREPN SREPN VSS {vddl}
CVCN  VCN  VSS  5p
IREPP VCP  VSS  2.5u
XREPP VCP  VCP  SREPP VDD sg13_hv_pmos w=10u l=0.4u
VREPP VDD  SREPP {vddl}
CVCP  VCP  VDD  5p

* ------------------------------------------------------------------------------
* Drives: side A high in the first half period, side B low, through two
* non-inverting stages
* ------------------------------------------------------------------------------
VINPA INPA VSS PULSE({vddl} 0      {dead/2-edge/2}          {edge} {edge} {flat} {period})
VINNA INNA VSS PULSE(0      {vddl} {period/2+dead/2-edge/2} {edge} {edge} {flat} {period})
VINPB INPB VSS PULSE({vddl} 0      {period/2+dead/2-edge/2} {edge} {edge} {flat} {period})
VINNB INNB VSS PULSE(0      {vddl} {dead/2-edge/2}          {edge} {edge} {flat} {period})

XCNA INNA DNA VDDLG VSS chain_n
XCNB INNB DNB VDDLG VSS chain_n
XCPA INPA DPA VDDLG VSS chain_p
XCPB INPB DPB VDDLG VSS chain_p
VGNA DNA  GNA 0
VGNB DNB  GNB 0
VDPA DPA  CPA 0
VDPB DPB  CPB 0
CCA  CPA  GPA {cc}
CCB  CPB  GPB {cc}
RBA  GPA  VDD 1G
RBB  GPB  VDD 1G

* ------------------------------------------------------------------------------
* Stacks and load
* ------------------------------------------------------------------------------
XN    DRAINP DRAINN GNA GNB VCN SSTACK XNA XNB stack_n
XP    DRAINP DRAINN GPA GPB VCP DSTACK XPA XPB stack_p
VSTKD VDD    DSTACK 0
VSTKS SSTACK VSS    0
VOUTP DRAINP OUTP 0
VOUTN DRAINN OUTN 0
XNET  OUTP   OUTN RFOUT load_network
RLOAD RFOUT  0    50

.control
save v(outp) v(outn) v(rfout) v(vdd) v(vss) v(vddlg) v(vcn) v(vcp)
+ v(gna) v(gnb) v(gpa) v(gpb) v(xna) v(xnb) v(xpa) v(xpb)
+ i(vvdd) i(vvddl) i(voutp) i(voutn) i(vinpa) i(vinna) i(vinpb) i(vinnb)
+ v(inpa) v(inna) v(inpb) v(innb)
+ i(vgna) i(vgnb) i(vdpa) i(vdpb) i(vstkd) i(vstks)
tran 1p $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata waves.txt v(outp) v(outn) v(rfout) v(vdd) v(vss) v(vddlg) v(vcn) v(vcp)
+ v(gna) v(gnb) v(gpa) v(gpb) v(xna) v(xnb) v(xpa) v(xpb)
+ i(vvdd) i(vvddl) i(voutp) i(voutn) i(vinpa) i(vinna) i(vinpb) i(vinnb)
+ v(inpa) v(inna) v(inpb) v(innb)
+ i(vgna) i(vgnb) i(vdpa) i(vdpb) i(vstkd) i(vstks)
echo "point done"
quit
.endc
.end
