* passive_cap.sp, capacitance and series resistance of a capacitor cell
* ------------------------------------------------------------------------------
* benches/passive_cap.sp
* AC admittance of a two-port capacitor cell
* ------------------------------------------------------------------------------
* The models, the cell and dut are included ahead of this text by
* benches/passive_char.py. dut holds the cell with its first port on p and its
* second on n.
*
* The capacitance is Im(Y)/(2 pi f) and the series resistance Re(1/Y), at
* 10 MHz. There 14 pF is 1.1 kohm, so decap_vdd's 5 ohm in series moves
* Im(Y) by less than 0.01 %, and 100 fF of wiring across the ports moves
* Re(1/Y) by under 2 %.

Vp p 0 dc 0 ac 1
Xdut p 0 dut

.control
ac lin 1 10e6 10e6
* Y is taken into p, so the source current is negated
let y = -i(vp)
let cap_pf = 1e12 * imag(y) / (2 * pi * 10e6)
let esr_ohm = real(1 / y)
print cap_pf
print esr_ohm
.endc
.end
