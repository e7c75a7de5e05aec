* mirror_ratio.sp, branch ratio errors of the bias mirror
* ------------------------------------------------------------------------------
* benches/mirror_ratio.sp
* Ratio error of every bias_mirror branch
* ------------------------------------------------------------------------------
* The reference branch takes the 10 uA of the architecture's replica bias
* (section 2.4) into its diode. Every output drain is held at the diode's own
* voltage, so the errors printed are the mirror's mismatch alone. A drain at
* VDDL instead adds 3.7 % at tt from channel-length modulation, which belongs
* to the branch that the output feeds. The ratios are those of [bias_mirror] in
* driver/sizes.toml.

.param ireference = 10u
.param ratio_icn = 1
.param ratio_icp = 1
.param ratio_ibp = 1
.csparam ireference = {ireference}
.csparam ratio_icn = {ratio_icn}
.csparam ratio_icp = {ratio_icp}
.csparam ratio_ibp = {ratio_ibp}

XDUT  IREF ICN ICP IBP 0 bias_mirror
VDDR  VDDR 0   {vdd}
IREF  VDDR IREF {ireference}
EDRAIN DRAIN 0  IREF 0 1
VICN  ICN  DRAIN 0
VICP  ICP  DRAIN 0
VIBP  IBP  DRAIN 0

.control
op
let icn_err_pct = 100 * (-i(vicn) / (ratio_icn * ireference) - 1)
let icp_err_pct = 100 * (-i(vicp) / (ratio_icp * ireference) - 1)
let ibp_err_pct = 100 * (-i(vibp) / (ratio_ibp * ireference) - 1)
let iref_v = v(iref)
print icn_err_pct
print icp_err_pct
print ibp_err_pct
print iref_v
.endc
.end
