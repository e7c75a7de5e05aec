* ------------------------------------------------------------------------------
* tests/cases/stress_cells.spice
* One LV and one HV device inside subcircuits
* ------------------------------------------------------------------------------

.subckt pair D G S B OUT VDD
XMN D G S B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XH  OUT VDD MID__label0xt1 VDD half wp = 2u   $ extraction-style node name
XRM MID__label0xt1 S 0 rppd w=0.5u l=2u b=0 m=1
.ends pair

.subckt half D G S B params: wp=1u
XMP D G S
+ B sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
XCD D B cap_cmim w=5u l=5u m=1
.ends half
