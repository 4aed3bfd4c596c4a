* Estimate from the floorplan until the drawn core exists: every isolated p-well of vco_core as the kit's
* p-well to deep n-well junction, with the deep n-well on vreg. Follower wells are 213 um2 and 59 um around
* (two rows of 16 fingers), shunt wells 104 um2 and 42 um. The deep n-well's own junction to the substrate
* sits on vreg, beside the regulator's 5 pF, and is left to the extraction, since the kit's ps2dn stalls
* ngspice's timestep on the rail.
.subckt vco_core_wells vreg vss ip in qp qn mid_i mid_q

* FOLLOWER WELLS
dfollow_ip ip vreg sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=213 pj=59
dfollow_in in vreg sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=213 pj=59
dfollow_qp qp vreg sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=213 pj=59
dfollow_qn qn vreg sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=213 pj=59

* SHUNT WELLS
dshunt_i mid_i vreg sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=104 pj=42
dshunt_q mid_q vreg sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=104 pj=42

* RING NODE WIRING
* Estimate until the drawn core is extracted; kept out of the core, since LVS refuses ideal elements.
cwire_ip ip vss 10f
cwire_in in vss 10f
cwire_qp qp vss 10f
cwire_qn qn vss 10f

.ends vco_core_wells
