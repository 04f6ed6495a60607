* bias_mirror: sg13_lv_nmos mirror 1:2 with dummies at the ends
.subckt bias_mirror G P AVSS
XMR G G AVSS AVSS sg13_lv_nmos w=2u l=2u ng=1
XM0A P G AVSS AVSS sg13_lv_nmos w=2u l=2u ng=1
XM0B P G AVSS AVSS sg13_lv_nmos w=2u l=2u ng=1
* The kit's KLayout deck compares shorted dummies, so they are listed
XMD1 AVSS AVSS AVSS AVSS sg13_lv_nmos w=2u l=2u ng=1
XMD2 AVSS AVSS AVSS AVSS sg13_lv_nmos w=2u l=2u ng=1
.ends bias_mirror
