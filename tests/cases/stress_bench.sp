* stress_bench.sp, terminal voltages of two devices inside subcircuits
* ------------------------------------------------------------------------------
* tests/cases/stress_bench.sp
* Writes stress_bench.data for the stress unit tests, run by fixtures.sh
* ------------------------------------------------------------------------------
* The LV device's worst is Vgb = 1.2 + 0.25 = 1.45 V at 0.5 ns, where G peaks.
* The HV device's worst is Vds = 3.45 V at 0.6 ns, where OUT peaks, with its
* source held near 0 V through XRM, because its gate at VDD keeps it off.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include stress_cells.spice

XDUT D G 0 B
+ OUT VDD pair
VD   D   0 1.0
VG   G   0 pwl(0 0 0.3n 0 0.5n 1.2 0.7n 0.9 0.9n 0)
VB   B   0 -0.25
VOUT OUT 0 pwl(0 0 0.6n 3.45 1n 0)
VDDS VDD 0 3.3

.save nointernals
.control
tran 1p 1n 0 5p
set wr_singlescale
set wr_vecnames
wrdata stress_bench.data all
.endc
.end
