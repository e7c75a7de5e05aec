* predriver_char.sp, pre-driver into the output stacks and the bench load
* ------------------------------------------------------------------------------
* benches/predriver_char.sp
* Pre-driver timing, on-fraction, rail ripple and parked levels
* ------------------------------------------------------------------------------
* benches/predriver_char.py places these files ahead of this text: corner.spice
* (models, temperature, vdd and vddl of the specification's corner), bench.spice
* (the run's timing), the cells that driver/cells.py writes (stack_n, stack_p,
* coupling_cap, gate_bias_resistor, decap_vddl), predriver.spice and
* benches/load_network.sp.
*
* Supplies, decoupling of VDD, cascode bias and load are those of the sizing
* study's bench (benches/sizing_point.sp). The ideal VDDL reaches the pre-driver
* through the bond wire, and decap_vddl sits on the gated VDDL, as the top cell
* places it. ENH is tied to VDD.
* RFINP and RFINN run from t = 0 in antiphase with 30 ps edges. MUTE is high
* until TREL, so the parked levels can be read while the replica already runs.
* RB's far end stands in for the clamp and the VBP buffer. It is at VDD while
* MUTE is high and steps to VDD - k D VDDL at TREL, with k and D the bench's
* estimates KEST and DEST, so the MP1 gates start from the high level that the
* clamp leaves them at.
* DREP and DREPB each drive one 2 um / 0.45 um sg13_hv_nmos gate, the load of
* the VBP generator's switches.

.param period = {1/f0}
.param half   = {period/2 - edge}
.param vbp    = {vdd - kest*dest*vddl}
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
XBVDDL VDDLPAD VDDL bond_wire
XBVSS  0       VSS bond_wire
XDECAP VDDLG   VSS decap_vddl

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
* Inputs
* ------------------------------------------------------------------------------
VRFP  RFINP VSS PULSE(0      {vddl} {tlead}          {edge} {edge} {half} {period})
VRFN  RFINN VSS PULSE({vddl} 0      {tlead}          {edge} {edge} {half} {period})
VMUTE MUTE  VSS PWL(0 {vddl} {trel} {vddl} {trel+edge} 0)
VENH  ENH   VSS {vdd}

* ------------------------------------------------------------------------------
* Pre-driver and switch gate loads
* ------------------------------------------------------------------------------
XPRE  RFINP RFINN MUTE ENH VDDL VDDLG VSS GNA GNB DPA DPB DREP DREPB predriver
XCCA  GPA   DPA   coupling_cap
XCCB  GPB   DPB   coupling_cap
XRBA  GPA   BIAS  gate_bias_resistor
XRBB  GPB   BIAS  gate_bias_resistor
VBIAS BIAS  0     PWL(0 {vdd} {trel} {vdd} {trel+edge} {vbp})
XVBPR VSS   DREP  VSS VSS sg13_hv_nmos w=2u l=0.45u
XVBPC VSS   DREPB VSS VSS sg13_hv_nmos w=2u l=0.45u

* ------------------------------------------------------------------------------
* Stacks and load
* ------------------------------------------------------------------------------
XN    OUTP   OUTN GNA GNB VCN VSS XNA XNB stack_n
XP    OUTP   OUTN GPA GPB VCP VDD XPA XPB stack_p
XNET  OUTP   OUTN RFOUT load_network
RLOAD RFOUT  0    50

.control
save v(gna) v(gnb) v(dpa) v(dpb) v(gpa) v(gpb) v(drep) v(drepb) v(vddlg) v(vddl)
+ v(rfinp) v(rfinn) v(mute) v(outp) v(outn) v(vss) v(vdd) i(vvddl)
tran 1p $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata waves.txt v(gna) v(gnb) v(dpa) v(dpb) v(gpa) v(gpb) v(drep) v(drepb) v(vddlg)
+ v(vddl) v(rfinp) v(rfinn) v(mute) v(outp) v(outn) v(vss) v(vdd) i(vvddl)
echo "predriver done"
quit
.endc
.end
