* pout.sp, burst_driver in Transmit into the bench load
* ------------------------------------------------------------------------------
* benches/pout.sp
* Output power, efficiency, harmonics, stress and dead time in Transmit
* ------------------------------------------------------------------------------
* The driver starts from the Settle operating point: MUTE high, so the drives are
* parked, RB is clamped to VDD and the bleeders are on. RFIN runs from t = 0, and
* MUTE falls after a pre-roll of 12 carrier periods (5 ns) in which VBP settles
* (Burst Driver Architecture, sections 2.2 and 7.1). Twelve more periods let RB CC
* and the load network settle, then two windows of 8 periods each are written out
* for benches/pout.py.
*
* The load network and the bond wires are those of benches/load_network.sp,
* written by the sizing study. EN is held high and PRE low, so the block stays in
* Settle until MUTE falls. The power of every source that feeds the driver
* counts in the efficiency.
* The logic inputs swing from VSS to VDDL above it with 30 ps edges, RFIN_P and
* RFIN_N in antiphase, as from logic on the same die. Referred to the bench
* ground, they would add the bounce of VSS on its bond wire to every gate.

.include benches/load_network.sp

.param f0      = 2.4e9
.param period  = {1/f0}
.param edge    = 30p
.param release = {12*period}
.param tstop   = {40*period + 10p}
.csparam tstop = {tstop}
.csparam late  = {32*period}
.csparam end   = {40*period}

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
VEN    EN     VSS {vddl}
VPRE   PRE    VSS 0
VMUTE  MUTE   VSS PWL(0 {vddl} {release - edge/2} {vddl} {release + edge/2} 0)

* ------------------------------------------------------------------------------
* Driver and load
* ------------------------------------------------------------------------------
XDUT   VDD VDDL VSS RFIN_P RFIN_N EN PRE MUTE OUTP OUTN burst_driver
XNET   OUTP OUTN RFOUT load_network
RLOAD  RFOUT 0 50

* ------------------------------------------------------------------------------
* Switch thresholds
* ------------------------------------------------------------------------------
* One finger of MN1 and one of MP1 (driver/sizes.toml), each diode-connected at
* 100 nA times W/L from a bench supply of its own, so that no driver supply
* carries the current. Their gate-source voltages are the constant-current
* thresholds at the corner, against which benches/pout.py reads the dead times.
VTHN   THNSUP 0      {vdd}
ITHN   THNSUP THN    {100n*10/0.13}
XMTHN  THN    THN    0      0      sg13_lv_nmos w=10u l=0.13u ng=1
VTHP   THPSUP 0      {vdd}
XMTHP  THP    THP    THPSUP THPSUP sg13_lv_pmos w=7.5u l=0.13u ng=1
ITHP   THP    0      {100n*7.5/0.13}

* circuit nodes and branch currents only, for the stress of every device
.save nointernals

.control
* 3 ps, held against 1 ps on 92ea80f (Burst Driver Circuit, section 6.1)
tran 1p $&tstop 0 3p

* VDD power over the second window, for the post script's second method
let vdd_power = -v(vddpad) * i(vvdd)
meas tran vdd_mean avg vdd_power from=$&late to=$&end
let p_vdd_meas_mw = 1e3 * vdd_mean
print p_vdd_meas_mw

set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata pout.data all
.endc
.end
