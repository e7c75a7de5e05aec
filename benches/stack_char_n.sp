* stack_char_n.sp, on-resistance and output capacitance of stack_n
* ------------------------------------------------------------------------------
* benches/stack_char_n.sp
* Characterisation deck of the nMOS output stack
* ------------------------------------------------------------------------------
* The models, {vdd}, {vddl} and stack_n are included ahead of this text by
* benches/stack_char.py.
*
* VCN is VDDL plus one sg13_hv_nmos threshold. The threshold is the gate-source
* voltage at 100 nA x W/L (W/L = 9/0.45, 2 uA) with Vds = 1 V, the source at
* VDDL and the bulk at VSS, so that XA settles at VDDL when MN1A is off. A DC
* run at tt, 27 C, gave 0.82 V there (0.59 V with the source at VSS).

.param vthn = 0.82
.param vcn  = {vddl + vthn}
.param vron = 0.05

* ------------------------------------------------------------------------------
* On-resistance: MN1A on, OUTA just above VSS
* ------------------------------------------------------------------------------
Xon      on_outa on_outb on_ga on_gb on_vcn 0 on_xa on_xb stack_n
Von_ga   on_ga   0 {vddl}
Von_gb   on_gb   0 0
Von_vcn  on_vcn  0 {vcn}
Von_outa on_outa 0 {vron}
Von_outb on_outb 0 {vdd/2}

* ------------------------------------------------------------------------------
* Output capacitance: MN1A off, OUTA at VDD/2
* ------------------------------------------------------------------------------
Xoff      off_outa off_outb off_ga off_gb off_vcn 0 off_xa off_xb stack_n
Voff_ga   off_ga   0 0
Voff_gb   off_gb   0 0
Voff_vcn  off_vcn  0 {vcn}
Voff_outa off_outa 0 dc {vdd/2} ac 1
Voff_outb off_outb 0 {vdd/2}

.control
op
let ron_ohm = v(on_outa) / (-i(von_outa))
let xa_v = v(on_xa)
print ron_ohm
print xa_v

* Y is taken into OUTA, so the source current is negated
ac lin 1 2.4e9 2.4e9
let cout_ff = 1e15 * imag(-i(voff_outa)) / (2 * pi * 2.4e9)
print cout_ff
.endc
.end
