* passive_res.sp, DC resistance of a resistor cell
* ------------------------------------------------------------------------------
* benches/passive_res.sp
* DC resistance of a two-port resistor cell
* ------------------------------------------------------------------------------
* The models, the cell and dut are included ahead of this text by
* benches/passive_char.py. dut holds the cell with its first port on p and its
* second on n.
*
* The resistance is V/I with 0.1 V across the cell, where the kit's rppd model
* is linear to well under 0.1 %.

Vp p 0 0.1
Xdut p 0 dut

.control
op
let res_kohm = 1e-3 * v(p) / (-i(vp))
print res_kohm
.endc
.end
