* load_network_ac.sp, impedances and loss of the bench load network
* ------------------------------------------------------------------------------
* benches/load_network_ac.sp
* AC run of the load network alone at f0, 2 f0 and 3 f0
* ------------------------------------------------------------------------------
* network.spice is the network under test, as benches/load_network.sp holds it.
* One copy is fed 1 A into OUTP and out of OUTN (odd mode), the other 1 A into
* each output (even mode). Each side's impedance is half the differential one in
* the odd mode and the mean output voltage in the even mode.

.include network.spice

XODD   ODD_P  ODD_N  ODD_RF  load_network
RODD   ODD_RF 0      50
IODDP  0      ODD_P  dc 0 ac 1
IODDN  ODD_N  0      dc 0 ac 1
XEVEN  EVEN_P EVEN_N EVEN_RF load_network
REVEN  EVEN_RF 0     50
IEVENP 0      EVEN_P dc 0 ac 1
IEVENN 0      EVEN_N dc 0 ac 1

.control
ac lin 3 2.4e9 7.2e9
let zodd  = (v(odd_p) - v(odd_n)) / 2
let zeven = (v(even_p) + v(even_n)) / 2
let share = mag(v(odd_rf)) * mag(v(odd_rf)) / 50 / real(v(odd_p) - v(odd_n))
let zodd_f0_re   = real(zodd[0])
let zodd_f0_im   = imag(zodd[0])
let zeven_f0_re  = real(zeven[0])
let zeven_f0_im  = imag(zeven[0])
let zeven_2f0_re = real(zeven[1])
let zeven_2f0_im = imag(zeven[1])
let zodd_3f0_re  = real(zodd[2])
let zodd_3f0_im  = imag(zodd[2])
let zeven_3f0_re = real(zeven[2])
let zeven_3f0_im = imag(zeven[2])
let transfer_f0  = real(share[0])
echo "zodd_f0_re = $&zodd_f0_re"
echo "zodd_f0_im = $&zodd_f0_im"
echo "zeven_f0_re = $&zeven_f0_re"
echo "zeven_f0_im = $&zeven_f0_im"
echo "zeven_2f0_re = $&zeven_2f0_re"
echo "zeven_2f0_im = $&zeven_2f0_im"
echo "zodd_3f0_re = $&zodd_3f0_re"
echo "zodd_3f0_im = $&zodd_3f0_im"
echo "zeven_3f0_re = $&zeven_3f0_re"
echo "zeven_3f0_im = $&zeven_3f0_im"
echo "transfer_f0 = $&transfer_f0"
.endc
.end
