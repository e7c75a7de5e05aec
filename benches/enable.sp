* enable.sp, burst_driver through one burst from Off into the bench load
* ------------------------------------------------------------------------------
* benches/enable.sp
* Wake, disable and stress over one burst
* ------------------------------------------------------------------------------
* The driver starts from the Off operating point: EN and PRE low, MUTE high. The
* burst sequencer (rtl/burst_sequencer.v) runs in d_cosim from its Verilator
* build, which benches/enable.py copies into the run folder, and drives EN, PRE
* and MUTE through bridges at VDDL levels (Burst Driver Architecture, section
* 2.6). Its 40 MHz clock first rises at 25 ns. TX_EN rises at t = 0, just after
* the clock edge that would have fallen there, the worst phase, and falls at
* 220 ns. A clock cycle holds exactly 60 carrier periods, so every sequencer
* edge falls on a rising edge of RFIN_N.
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

* Sequencer clock and TX_EN
.param clock_period = 25n
.param clock_first  = 25n
.param reset_off    = 5n
.param tx_on        = 0
.param tx_off       = 220n
.param tstop        = 300n
.csparam tstop      = {tstop}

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

* ------------------------------------------------------------------------------
* Burst sequencer
* ------------------------------------------------------------------------------
VCLK   CLK    VSS PULSE(0 {vddl} {clock_first - edge/2} {edge} {edge} {clock_period/2 - edge}
+                       {clock_period})
VRST   RST_N  VSS PWL(0 0 {reset_off} 0 {reset_off + edge} {vddl})
VTX    TX_EN  VSS PWL(0 0 {tx_on} 0 {tx_on + edge} {vddl} {tx_off} {vddl} {tx_off + edge} 0)

* Both bridges take their levels against VSS, as the pout bench's logic sources do
ALOGIC [%vd(CLK VSS) %vd(RST_N VSS) %vd(TX_EN VSS)] [dclk drst_n dtx_en] logic_in
ASEQ   [dclk drst_n dtx_en] [den dpre dmute] sequencer
ADRIVE [den dpre dmute_held] [%vd(EN VSS) %vd(PRE VSS) %vd(MUTE VSS)] logic_out

* XSPICE starts every digital node at zero and d_cosim reports the sequencer's
* first outputs one output delay later, so the Off operating point would see
* MUTE low. MUTE is therefore held high while the reset is asserted, as the
* sequencer's own reset holds it.
ARESET drst_n dreset reset_sense
AHOLD  [dmute dreset] dmute_held hold

.model sequencer   d_cosim(simulation = "./burst_sequencer.so" delay = 1p)
.model logic_in    adc_bridge(in_low = {vddl/2} in_high = {vddl/2} rise_delay = 1p fall_delay = 1p)
.model logic_out   dac_bridge(out_low = 0 out_high = {vddl} out_undef = {vddl/2}
+                             t_rise = {edge} t_fall = {edge})
.model reset_sense d_inverter(rise_delay = 1p fall_delay = 1p)
.model hold        d_or(rise_delay = 1p fall_delay = 1p)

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
* With any XSPICE device ngspice lowers trtol from 7 to 1 for the whole circuit,
* which is a tighter step control than the pout bench's. xtrtol keeps the default.
set xtrtol=7

* 3 ps as in the pout bench, not yet held against 1 ps over a whole burst
tran 1p $&tstop 0 3p

set filetype=binary
write enable.raw
.endc
.end
