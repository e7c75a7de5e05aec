* speed.sp, timing testbench of stack_n and stack_p
* ------------------------------------------------------------------------------
* benches/speed.sp
* Transient cost of the two output stacks
* ------------------------------------------------------------------------------

* Models and cells
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include stack_n.spice
.include stack_p.spice

.param vdd    = 3.3
.param vddl   = 1.2
.param vcn    = 1.95
.param vcp    = 1.35
.param rload  = 230
.param rlevel = 10k
.param period = {1/2.4g}
.param dead   = 40p
.param edge   = 30p
.param delay  = {dead/2 - edge/2}
.param flat   = {period/2 - dead - edge}

* Supplies and bias
VDD  VDD  0 {vdd}
VCN  VCN  0 {vcn}
VCP  VCP  0 {vcp}
VMID VMID 0 {vdd/2}

* Gate drives, 40 ps dead time between 50 % points
* Side A pulls OUTP high in the first half period, side B pulls OUTN low.
VGPA GPA 0 PULSE({vdd} {vdd-vddl} {delay}          {edge} {edge} {flat} {period})
VGNB GNB 0 PULSE(0     {vddl}     {delay}          {edge} {edge} {flat} {period})
VGNA GNA 0 PULSE(0     {vddl}     {period/2+delay} {edge} {edge} {flat} {period})
VGPB GPB 0 PULSE({vdd} {vdd-vddl} {period/2+delay} {edge} {edge} {flat} {period})

* Stacks
XN OUTP OUTN GNA GNB VCN 0   XNA XNB stack_n
XP OUTP OUTN GPA GPB VCP VDD XPA XPB stack_p

* Load
RL  OUTP OUTN {rload}
RLP OUTP VMID {rlevel}
RLN OUTN VMID {rlevel}

.csparam rload = {rload}

.control
* The OpenMP build runs two threads unless told otherwise.
set num_threads=1
save v(outp) v(outn) i(vdd)
tran 1p 20n 0 1p
let vd = v(outp) - v(outn)
let pload = vd * vd / rload
meas tran pout  avg pload   from=10n to=20n
meas tran vdmax max vd      from=10n to=20n
meas tran vdmin min vd      from=10n to=20n
meas tran idd   avg i(vdd)  from=10n to=20n
rusage
quit
.endc

.end
