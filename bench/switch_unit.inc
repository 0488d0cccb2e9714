* one unit of a ring switch, a quarter of a switch; it must follow spice/ring.spice
.subckt switch_unit D G S B
XM D G S B sg13_lv_nmos w=30u l=0.13u ng=12
.ends switch_unit
