* The cells of bench startup
* vco_core, extracted by Magic
.subckt vco_core vreg vss ip in qp qn
.ends
* ldo
.subckt ldo vdd3v3 vss vref vreg
.ends
