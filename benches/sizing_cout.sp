* sizing_cout.sp, output capacitance of one side of both stacks
* ------------------------------------------------------------------------------
* benches/sizing_cout.sp
* Small-signal output capacitance at the knee sweep's sizes
* ------------------------------------------------------------------------------
* corner.spice and stacks.spice are written by canstack/sizing/knee.py, as for
* benches/sizing_point.sp, with the same replica bias. Both switches of side A are
* off and OUTA sits at VDD/2. Y is taken into OUTA at f0, so the source current
* is negated.

.include corner.spice
.include stacks.spice

VVDD  VDD   0 {vdd}
IREPN VDD   VCN 2u
XREPN VCN   VCN SREPN 0 sg13_hv_nmos w=9u l=0.45u
VREPN SREPN 0   {vddl}
IREPP VCP   0   2.5u
XREPP VCP   VCP SREPP VDD sg13_hv_pmos w=10u l=0.4u
VREPP VDD   SREPP {vddl}

VGNA  GNA 0 0
VGNB  GNB 0 0
VGPA  GPA 0 {vdd}
VGPB  GPB 0 {vdd}
VOUTA OUTA 0 dc {vdd/2} ac 1
VOUTB OUTB 0 {vdd/2}
XN    OUTA OUTB GNA GNB VCN 0   XNA XNB stack_n
XP    OUTA OUTB GPA GPB VCP VDD XPA XPB stack_p

.control
op
let vcn_v = v(vcn)
let vcp_v = v(vcp)
print vcn_v
print vcp_v
ac lin 1 2.4e9 2.4e9
let cout_ff = 1e15 * imag(-i(vouta)) / (2 * pi * 2.4e9)
print cout_ff
.endc
.end
