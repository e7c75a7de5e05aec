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
* current, which flows into the balun's centre tap, are read at the pins. The
* sides share VDD inside the block, so the supply power is read for both only.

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
.param angle_3 = 120
.param angle_4 = 140
.param angle_5 = 155
.param angle_6 = 165

.param tstop          = {first_step + steps*step_periods*period + 10p}
.csparam tstop        = {tstop}

* start of each step's window, for the zero-crossing measures
.param window_start   = {first_step + (step_periods - window_periods)*period}
.csparam window_0     = {window_start}
.csparam window_1     = {window_start + 1*step_periods*period}
.csparam window_2     = {window_start + 2*step_periods*period}
.csparam window_3     = {window_start + 3*step_periods*period}
.csparam window_4     = {window_start + 4*step_periods*period}
.csparam window_5     = {window_start + 5*step_periods*period}
.csparam window_6     = {window_start + 6*step_periods*period}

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

* ------------------------------------------------------------------------------
* Fundamental of the output, for the zero-crossing measures
* ------------------------------------------------------------------------------
* Outphasing raises H2 at the load to -6 dBc, which moves the output's own zero
* crossings by tens of degrees. Two tanks at f0 with Q = 5, each fed by a
* transconductance of 1/R, pass the fundamental with no phase shift and take H2
* down by 35 dB. They load nothing, and their time constant of 1.6 periods leaves
* under 0.5 % of a step's change by the window, 12 periods into the step.
.param filter_r = 1k
.param filter_q = 5
.param filter_w = {2*3.14159265358979*f0}
.param filter_l = {filter_r/(filter_q*filter_w)}
.param filter_c = {1/(filter_w*filter_w*filter_l)}
GFIRST 0 FIRST RFOUT 0 {1/filter_r}
RFIRST FIRST 0 {filter_r}
LFIRST FIRST 0 {filter_l}
CFIRST FIRST 0 {filter_c}
GFUND  0 FUND FIRST 0 {1/filter_r}
RFUND  FUND 0 {filter_r}
LFUND  FUND 0 {filter_l}
CFUND  FUND 0 {filter_c}

.save v(rfout) v(fund) v(outp) v(outn) v(vss) v(vddpad) v(vddlpad) v(rfin_p) v(rfin_n)
+     v(en) v(pre) v(mute) i(vvdd) i(vvddl) i(vrfp) i(vrfn) i(ven) i(vpre) i(vmute)
+     i(vsidea) i(vsideb)

.control
* 3 ps as in the pout bench (Burst Driver Circuit, section 6.1)
tran 1p $&tstop 0 3p

* first rising zero crossing of the output's fundamental in each window
meas tran cross_0 when v(fund)=0 rise=1 td=$&window_0
meas tran cross_1 when v(fund)=0 rise=1 td=$&window_1
meas tran cross_2 when v(fund)=0 rise=1 td=$&window_2
meas tran cross_3 when v(fund)=0 rise=1 td=$&window_3
meas tran cross_4 when v(fund)=0 rise=1 td=$&window_4
meas tran cross_5 when v(fund)=0 rise=1 td=$&window_5
meas tran cross_6 when v(fund)=0 rise=1 td=$&window_6

set filetype=binary
write sweep.raw
.endc
.end
