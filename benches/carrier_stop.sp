* carrier_stop.sp, burst_driver in Transmit with the carrier stopped
* ------------------------------------------------------------------------------
* benches/carrier_stop.sp
* Carrier stop and restart in Transmit
* ------------------------------------------------------------------------------
* The start is that of the pout bench: the Settle operating point, RFIN from
* t = 0, MUTE falling after 12 periods, and 40 periods in all, so that the pout
* bench's second window gives the steady output. The carrier then stops for
* 150 ns with RFIN_P and RFIN_N at opposite static levels, and restarts for
* 50 ns in the phase that it would have had (Burst Driver Architecture,
* sections 2.1 and 7.1). stop_p_high = 1 holds RFIN_P high and RFIN_N low,
* 0 the reverse.
*
* Each input is three sources in series: the carrier up to the stop (PULSE
* with a pulse count), a step that holds the stopped level, and the carrier
* again from the restart. The step moves exactly when a carrier edge does, so
* the sum makes no glitch.
*
* The operating point in Settle is run first with the same sources, and its
* VDD current is written beside the waveforms as settle_vdd.

.include benches/load_network.sp

.param f0          = 2.4e9
.param period      = {1/f0}
.param edge        = 30p
.param release     = {12*period}
.param stop        = {40*period}
.param restart     = {400*period}
.param tstop       = {520*period + 10p}
.param stop_p_high = 1
.param held_p      = {stop_p_high*vddl}
.csparam tstop = {tstop}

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
VRFP   RFIN_P  RFP_H   PULSE(0 {vddl} {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period} 40)
VHOLDP RFP_H   RFP_R   PWL(0 0 {stop - edge/2} 0 {stop + edge/2} {held_p}
+                          {restart - edge/2} {held_p} {restart + edge/2} 0)
VRESTP RFP_R   VSS     PULSE(0 {vddl} {restart + period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})

VRFN   RFIN_N  RFN_H   PULSE({vddl} 0 {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period} 40)
VHOLDN RFN_H   RFN_R   PWL(0 0 {stop - edge/2} 0 {stop + edge/2} {-held_p}
+                          {restart - edge/2} {-held_p} {restart + edge/2} 0)
VRESTN RFN_R   VSS     PULSE(0 {-vddl} {restart + period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})

VEN    EN      VSS     {vddl}
VPRE   PRE     VSS     0
VMUTE  MUTE    VSS     PWL(0 {vddl} {release - edge/2} {vddl} {release + edge/2} 0)

* ------------------------------------------------------------------------------
* Driver and load
* ------------------------------------------------------------------------------
XDUT   VDD VDDL VSS RFIN_P RFIN_N EN PRE MUTE OUTP OUTN burst_driver
XNET   OUTP OUTN RFOUT load_network
RLOAD  RFOUT 0 50

* circuit nodes and branch currents only, for the stress of every device
.save nointernals

.control
op
let settle_vdd = -i(vvdd)
set settle_plot = $curplot

* 3 ps as in the pout bench
tran 1p $&tstop 0 3p
let settle_vdd = {$settle_plot}.settle_vdd + 0 * time

set filetype = binary
write carrier_stop.raw
.endc
.end
