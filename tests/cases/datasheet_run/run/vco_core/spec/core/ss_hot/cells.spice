* The cells of bench core
* vco_core, extracted by Magic
.subckt vco_core vreg vss ip in qp qn
.ends
