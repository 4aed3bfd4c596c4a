* NODE COPIES
* Replicas driven by copies of stage i's node voltages give the model's vdsat on the extracted netlist, where
* the core's own devices are renumbered. The core's inner nets carry the extraction's flat names (xi_tail),
* so this bench runs on the drawn core only. Their sizes must follow vco_stage.
epair_p_d rp_pd 0 xdut.xrail.in 0 1
epair_p_g rp_pg 0 xdut.xrail.qn 0 1
epair_n_d rp_nd 0 xdut.xrail.ip 0 1
epair_n_g rp_ng 0 xdut.xrail.qp 0 1
etail rp_tail 0 xdut.xrail.xcore.xi_tail 0 1
efollow_p_g rf_pg 0 xdut.xrail.xcore.xi_gp 0 1
efollow_n_g rf_ng 0 xdut.xrail.xcore.xi_gn 0 1
evreg rf_vreg 0 xdut.vreg 0 1
enbias rt_g 0 xdut.xrail.nbias_ring 0 1

* REPLICAS
xrep_pair_p rp_pd rp_pg rp_tail 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 nf=12 ad=17.4 as=17.4 pd=67 ps=67
xrep_pair_n rp_nd rp_ng rp_tail 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 nf=12 ad=17.4 as=17.4 pd=67 ps=67
xrep_follow_p rf_vreg rf_pg rp_nd rp_nd sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=178 ps=178
xrep_follow_n rf_vreg rf_ng rp_pd rp_pd sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=178 ps=178
xrep_tail rp_tail rt_g 0 0 sky130_fd_pr__nfet_01v8 w=750 l=1 nf=150 ad=217.5 as=217.5 pd=837 ps=837
