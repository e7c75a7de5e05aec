* shutdown.sp, burst_driver disabled with the carrier running
* ------------------------------------------------------------------------------
* benches/shutdown.sp
* Supply current in Off, PRE low and PRE high
* ------------------------------------------------------------------------------
* EN is low and MUTE high. RFIN keeps running, so that a circuit left on the
* ungated VDDL shows its switching current (Design Review of the Burst Driver
* Plan, finding 21). Each run starts from the operating point of its own PRE
* level, first low and then high, because PRE must draw nothing while EN is low
* (Burst Driver Architecture, section 2.5, and finding 12). Each run lasts 10
* carrier periods after the first nanosecond, over which benches/shutdown.py
* takes the mean VDD and VDDL currents.

.include benches/load_network.sp

* Every node gets 1 Tohm to ground. With EN low much of the block floats, and at
* ff_cold the operating point with PRE high was not found without it. The shunts
* draw at most about 1 nA from the supplies, which counts in supply_ua.
.option rshunt=1e12

.param f0      = 2.4e9
.param period  = {1/f0}
.param edge    = 30p
.param tstop   = {1n + 10*period + 10p}
.csparam tstop    = {tstop}
.csparam pre_high = {vddl}

* ------------------------------------------------------------------------------
* Supplies through bond wires
* ------------------------------------------------------------------------------
VVDD   VDDPAD  0 {vdd}
XBVDD  VDDPAD  VDD bond_wire
VVDDL  VDDLPAD 0 {vddl}
XBVDDL VDDLPAD VDDL bond_wire
XBVSS  0       VSS bond_wire

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------
VRFP   RFIN_P VSS PULSE(0 {vddl} {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})
VRFN   RFIN_N VSS PULSE({vddl} 0 {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})
VEN    EN     VSS 0
VPRE   PRE    VSS 0
VMUTE  MUTE   VSS {vddl}

* ------------------------------------------------------------------------------
* Driver and load
* ------------------------------------------------------------------------------
XDUT   VDD VDDL VSS RFIN_P RFIN_N EN PRE MUTE OUTP OUTN burst_driver
XNET   OUTP OUTN RFOUT load_network
RLOAD  RFOUT 0 50

.save i(vvdd) i(vvddl)

.control
set filetype = binary

* PRE low
tran 1p $&tstop 0 3p
write shutdown_pre_low.raw

* PRE high, from its own operating point
alter vpre dc = $&pre_high
tran 1p $&tstop 0 3p
write shutdown_pre_high.raw
.endc
.end
