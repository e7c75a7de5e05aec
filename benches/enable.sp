* enable.sp, burst_driver through one burst from Off into the bench load
* ------------------------------------------------------------------------------
* benches/enable.sp
* Wake, disable and stress over one burst
* ------------------------------------------------------------------------------
* The driver starts from the Off operating point: EN and PRE low, MUTE high. EN,
* PRE and MUTE step as the burst sequencer makes them from a 40 MHz clock
* (Burst Driver Architecture, section 2.6). TX_EN rises at t = 0 just after a
* clock edge, the worst phase, so EN and PRE rise at the next edge. PRE lasts
* three cycles and MUTE falls one cycle after it. TX_EN falls at 220 ns, MUTE
* rises at the next edge and EN falls one cycle later. TX_EN itself is not a pin
* of the block and has no source here.
*
* The load network, the bond wires and the logic levels are those of the pout
* bench. RFIN runs from t = 0. The waveforms are written as a binary raw file
* for benches/enable.py, which also takes the final output level from a pout run.

.include benches/load_network.sp

* Every node gets 1 Tohm to ground. With EN low much of the block floats, and at
* ff_cold ngspice found no operating point of the Off state without it.
.option rshunt=1e12

.param f0       = 2.4e9
.param period   = {1/f0}
.param edge     = 30p

* Sequencer edges on the 25 ns cycle of the 40 MHz clock. A cycle holds exactly
* 60 carrier periods, so each of these edges falls on a rising edge of RFIN_N.
.param en_on    = 25n
.param pre_off  = 100n
.param mute_off = 125n
.param mute_on  = 225n
.param en_off   = 250n
.param tstop    = 300n
.csparam tstop  = {tstop}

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
VEN    EN     VSS PWL(0 0 {en_on - edge/2} 0 {en_on + edge/2} {vddl}
+                     {en_off - edge/2} {vddl} {en_off + edge/2} 0)
VPRE   PRE    VSS PWL(0 0 {en_on - edge/2} 0 {en_on + edge/2} {vddl}
+                     {pre_off - edge/2} {vddl} {pre_off + edge/2} 0)
VMUTE  MUTE   VSS PWL(0 {vddl} {mute_off - edge/2} {vddl} {mute_off + edge/2} 0
+                     {mute_on - edge/2} 0 {mute_on + edge/2} {vddl})

* ------------------------------------------------------------------------------
* Driver and load
* ------------------------------------------------------------------------------
XDUT   VDD VDDL VSS RFIN_P RFIN_N EN PRE MUTE OUTP OUTN burst_driver
XNET   OUTP OUTN RFOUT load_network
RLOAD  RFOUT 0 50

* benches/enable.py narrows this to the nodes that the stress and its probes read,
* which keeps the raw file near 55 MB
.save nointernals

.control
* 3 ps as in the pout bench, not yet held against 1 ps over a whole burst
tran 1p $&tstop 0 3p

set filetype=binary
write enable.raw
.endc
.end
