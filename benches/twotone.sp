* twotone.sp, burst_driver fed two tones as their outphasing pair
* ------------------------------------------------------------------------------
* benches/twotone.sp
* Third-order intermodulation at 4 dB average back-off
* ------------------------------------------------------------------------------
* Two tones tone_spacing apart about f0 make the signal 2 cos(pi df t) cos(2 pi
* f0 t). Each input's edges follow the signal's phase plus or minus half the
* outphasing angle, and the angle follows the envelope, so that a zero of the
* envelope becomes a phase step of 180 degrees. The envelope is scaled so that the
* ideal average output lies backoff_db below saturation.
*
* benches/twotone.py writes RFIN_P and RFIN_N as PWL sources into rfin.sp in the
* run folder from these values. The driver starts in Settle and MUTE falls after
* 12 periods, as in the pout bench. The inputs stay in antiphase until
* saturated_periods, and the last 8 of those periods give the saturated Pout of
* the corner. The two tones then start at an envelope peak, settle for settle,
* and whole repeats of the signal are measured. With tones at 2.3875 and
* 2.4125 GHz the signal repeats every 80 ns, the inverse of the tones' greatest
* common divisor, because it changes sign after 40 ns.

.include benches/load_network.sp

.param f0                = 2.4e9
.param period            = {1/f0}
.param edge              = 30p
.param release           = {12*period}
.param tone_spacing      = 25e6
.param backoff_db        = 4
.param envelope_peak     = 0.750
.param saturated_periods = 40
.param settle            = 20n
.param repeat            = 80n
.param repeats           = 1

.param tones_start       = {saturated_periods*period}
.param tstop             = {tones_start + settle + repeats*repeat + 10p}
.csparam tstop           = {tstop}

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
XDUT   VDD VDDL VSS RFIN_P RFIN_N EN PRE MUTE OUTP OUTN burst_driver
XNET   OUTP OUTN RFOUT load_network
RLOAD  RFOUT 0 50

.save v(rfout) v(vss) v(vddpad) v(vddlpad) v(rfin_p) v(rfin_n) v(en) v(pre) v(mute)
+     i(vvdd) i(vvddl) i(vrfp) i(vrfn) i(ven) i(vpre) i(vmute)

.control
* 3 ps as in the pout bench (Burst Driver Circuit, section 6.1)
tran 1p $&tstop 0 3p

set filetype=binary
write twotone.raw
.endc
.end
