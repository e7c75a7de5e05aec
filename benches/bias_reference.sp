* bias_reference.sp, reference current of the replica bias
* ------------------------------------------------------------------------------
* benches/bias_reference.sp
* reference_resistor into the bias mirror's diode
* ------------------------------------------------------------------------------
* The reference current is set by reference_resistor from VDD into the IREF
* diode of bias_mirror (Burst Driver Architecture, section 2.3), so it follows
* the rppd sheet resistance and the HV nMOS threshold of the corner. The branch
* drains are held at the diode's voltage.

XRES  VDD  REFIN reference_resistor
VREF  REFIN IREF 0
XDUT  IREF ICN ICP IBP 0 bias_mirror
VDDS  VDD  0    {vdd}
EDRAIN DRAIN 0  IREF 0 1
VICN  ICN  DRAIN 0
VICP  ICP  DRAIN 0
VIBP  IBP  DRAIN 0

.control
op
let iref_ua = 1e6 * i(vref)
let diode_v = v(iref)
print iref_ua
print diode_v
.endc
.end
