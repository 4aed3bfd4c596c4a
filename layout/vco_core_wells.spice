* Estimate from the floorplan until the drawn core exists: every isolated p-well of vco_core as the kit's
* p-well to deep n-well junction, with the deep n-well on vreg. Follower wells are 250 um2 and 66 um around
* (two rows of 20 fingers), shunt wells 152 um2 and 54 um. The deep n-well's own junction to the substrate
* sits on vreg, beside the regulator's 5 pF, and is left to the extraction, since the kit's ps2dn stalls
* ngspice's timestep on the rail.
.subckt vco_core_wells vreg vss ip in qp qn mid_i mid_q

* FOLLOWER WELLS
xfollow_ip ip vreg sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=66
xfollow_in in vreg sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=66
xfollow_qp qp vreg sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=66
xfollow_qn qn vreg sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=66

* SHUNT WELLS
xshunt_i mid_i vreg sky130_fd_pr__model__parasitic__diode_pw2dn area=152 perim=54
xshunt_q mid_q vreg sky130_fd_pr__model__parasitic__diode_pw2dn area=152 perim=54

* RING NODE WIRING
* Estimate until the drawn core is extracted; kept out of the core, since LVS refuses ideal elements.
cwire_ip ip vss 10f
cwire_in in vss 10f
cwire_qp qp vss 10f
cwire_qn qn vss 10f

.ends vco_core_wells
