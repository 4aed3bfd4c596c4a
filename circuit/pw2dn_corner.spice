* The kit's p-well to deep n-well junction card without its series resistance takes its corner from these.
* They follow the junction parameter of the combined models that every run loads. The card with its
* 3.6 Ohm series resistance makes a node of sub-picosecond time constant that stalls the timestep.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj / 0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}
