* sweep.sp, burst_driver outphased from saturation to 10 dB below
* ------------------------------------------------------------------------------
* benches/sweep.sp
* Outphasing sweep of Pout, efficiency and output phase
* ------------------------------------------------------------------------------
* Back-off is made by outphasing, because the pre-driver limits its input (design
* review, finding 13). RFIN_P leads and RFIN_N lags antiphase by half the
* outphasing angle each, so their mean phase is the reference and the outphasing
* itself never reads as a phase change of the output. The angle steps through the
* values below, each held for step_periods carrier periods and reached by a ramp
* over ramp_periods, and the last window_periods of each step are measured.
*
* benches/sweep.py writes RFIN_P and RFIN_N as PWL sources into rfin.sp in the run
* folder from these values. As in the pout bench, the driver starts in Settle,
* RFIN runs from t = 0 and MUTE falls after a pre-roll of 12 periods. The first
* step begins 12 periods after that. A zero-volt source in each output carries
* that side's current into the network, so each side's power and the even-mode
* current, which flows into the balun's centre tap, are read at the pins.

.include benches/load_network.sp

.param f0             = 2.4e9
.param period         = {1/f0}
.param edge           = 30p
.param release        = {12*period}
.param first_periods  = 24
.param steps          = 7
.param step_periods   = 20
.param ramp_periods   = 2
.param window_periods = 8
.param first_step     = {first_periods*period}

* outphasing angles in degrees, one a step
.param angle_0 = 0
.param angle_1 = 60
.param angle_2 = 90
.param angle_3 = 110
.param angle_4 = 125
.param angle_5 = 135
.param angle_6 = 145

.param tstop          = {first_step + steps*step_periods*period + 10p}
.csparam tstop        = {tstop}

* zero crossings of the output in the first and last windows, the second method
.csparam window_first = {first_step + (step_periods - window_periods)*period}
.csparam window_last  = {first_step + (steps*step_periods - window_periods)*period}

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
.include rfin.sp
VEN    EN     VSS {vddl}
VPRE   PRE    VSS 0
VMUTE  MUTE   VSS PWL(0 {vddl} {release - edge/2} {vddl} {release + edge/2} 0)

* ------------------------------------------------------------------------------
* Driver and load
* ------------------------------------------------------------------------------
XDUT   VDD VDDL VSS RFIN_P RFIN_N EN PRE MUTE PINP PINN burst_driver
VSIDEA PINP OUTP 0
VSIDEB PINN OUTN 0
XNET   OUTP OUTN RFOUT load_network
RLOAD  RFOUT 0 50

.save v(rfout) v(outp) v(outn) v(vss) v(vddpad) v(vddlpad) v(rfin_p) v(rfin_n)
+     v(en) v(pre) v(mute) i(vvdd) i(vvddl) i(vrfp) i(vrfn) i(ven) i(vpre) i(vmute)
+     i(vsidea) i(vsideb)

.control
* 3 ps as in the pout bench (Burst Driver Circuit, section 6.1)
tran 1p $&tstop 0 3p

meas tran cross_first when v(rfout)=0 rise=1 td=$&window_first
meas tran cross_last when v(rfout)=0 rise=1 td=$&window_last

set filetype=binary
write sweep.raw
.endc
.end
