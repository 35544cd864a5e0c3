* servo of one pseudo-resistor pair
*-------------------------------------------------------------------------------
* one_pair.spice  one back-to-back pair from SO to G
*-------------------------------------------------------------------------------
.subckt servo G SO
XRA1 SO RM1 RM1 SO sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XRB1 G RM1 RM1 SO sg13_lv_pmos w=0.15u l=10u ng=1 m=1
.ends servo
