* stack_char_p.sp, on-resistance and output capacitance of stack_p
* ------------------------------------------------------------------------------
* benches/stack_char_p.sp
* Characterisation deck of the pMOS output stack
* ------------------------------------------------------------------------------
* The models, {vdd}, {vddl} and stack_p are included ahead of this text by
* benches/stack_char.py.
*
* The MP1A gate low level is VDD - VDDL, the coupling ratio k taken as 1.
* VCP is VDD - VDDL less one sg13_hv_pmos threshold. The threshold is the
* source-gate voltage at 100 nA x W/L (W/L = 10/0.40, 2.5 uA) with |Vds| = 1 V,
* the source at VDD - VDDL and the bulk at VDD, so that XA settles at VDD - VDDL
* when MP1A is off. A DC run at tt, 27 C, gave 1.05 V there (0.62 V with the
* source at VDD).

.param vthp = 1.05
.param vcp  = {vdd - vddl - vthp}
.param vron = 0.05

* ------------------------------------------------------------------------------
* On-resistance: MP1A on, OUTA just below VDD
* ------------------------------------------------------------------------------
Xon      on_outa on_outb on_ga on_gb on_vcp on_vdd on_xa on_xb stack_p
Von_vdd  on_vdd  0 {vdd}
Von_ga   on_ga   0 {vdd - vddl}
Von_gb   on_gb   0 {vdd}
Von_vcp  on_vcp  0 {vcp}
Von_outa on_outa 0 {vdd - vron}
Von_outb on_outb 0 {vdd/2}

* ------------------------------------------------------------------------------
* Output capacitance: MP1A off, OUTA at VDD/2
* ------------------------------------------------------------------------------
Xoff      off_outa off_outb off_ga off_gb off_vcp off_vdd off_xa off_xb stack_p
Voff_vdd  off_vdd  0 {vdd}
Voff_ga   off_ga   0 {vdd}
Voff_gb   off_gb   0 {vdd}
Voff_vcp  off_vcp  0 {vcp}
Voff_outa off_outa 0 dc {vdd/2} ac 1
Voff_outb off_outb 0 {vdd/2}

.control
op
let ron_ohm = (v(on_vdd) - v(on_outa)) / i(von_outa)
let xa_v = v(on_xa)
print ron_ohm
print xa_v

* Y is taken into OUTA, so the source current is negated
ac lin 1 2.4e9 2.4e9
let cout_ff = 1e15 * imag(-i(voff_outa)) / (2 * pi * 2.4e9)
print cout_ff
.endc
.end
