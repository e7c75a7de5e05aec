* power_bench.sp, three series sources into a divider
* ------------------------------------------------------------------------------
* tests/cases/power_bench.sp
* Writes power_bench.data for the power unit tests, run by fixtures.sh
* ------------------------------------------------------------------------------
* The sources deliver 20 mW (VS1, 1 V DC), 2.5 mW (VS2, 0.5 V at f0) and
* 0.1 mW (VS3, 0.1 V at 3 f0) into 50 ohm. RL takes 0.8^2 of the 1.13 V^2
* mean square over 40 ohm, 18.08 mW, an efficiency of 80 %. At OUT, H3 is
* 20 log10(0.1 / 0.5) = -13.98 dBc.

VS1  MID1 0    dc 1
VS2  MID2 MID1 sin(0 0.5 2.4g)
VS3  IN   MID2 sin(0 0.1 7.2g)
RS   IN   OUT  10
RL   OUT  0    40

.save nointernals
.control
tran 1p 2n 0 5p
set wr_singlescale
set wr_vecnames
wrdata power_bench.data all
.endc
.end
