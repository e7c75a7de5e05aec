* wiring_cell, written by hand in the form of a Magic rc extraction
.subckt wiring_cell OUTA OUTB XA XB VDD
X0 OUTA__label1xt3 VDD__label0xt1 XA__label6xt2 VDD__label0xt0 sg13_hv_pmos ad=1.425p pd=7.88u as=2.55p ps=15.68u w=7.5u l=0.4u pre_layout=0
X1 OUTB__label2xt4 VDD__label0xt1 XB__label7xt5 VDD__label0xt0 sg13_hv_pmos ad=1.425p pd=7.88u as=2.55p ps=15.68u w=7.5u l=0.4u pre_layout=0
Cw0 OUTA__label1xn2 OUTB__label2xn1 2.70312e-15
Cw1 OUTA__label1xt3 VDD__label0xn4 1.65e-15
Cw2 OUTB__label2xt4 OUTA__label1xn7 4.5e-16
Cw3 VDD__label0xt0 XA__label6xn12 8.0766e-15
Cw4 XA__label6xn12 XB__label7xn11 7.95668e-15
Cw5 XB__label7xt5 XA__label6xt2 1.04432e-15
Cw6 XA__label6xt2 XA__label6xn12 3.1e-17
Cw7 XB__label7xn11 VDD__label0xt1 5.658e-15
Cw8 XA__label6xt2 untied_substrate 6.9e-17
Cw9 OUTB__label2xn1 0 2.2e-16
Rw0 XA XA__label6xn12 12.5
Rw1 XA__label6xn12 XA__label6xt2 3.75
Rw2 XB XB__label7xn11 11.9
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends wiring_cell
