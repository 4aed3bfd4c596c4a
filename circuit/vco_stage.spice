.subckt vco_stage vreg vss nbias stop vctrl sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3 inp inn outp outn mid

* INPUT PAIR AND TAIL
xpair_p outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 nf=12 ad=17.4 as=17.4 pd=67 ps=67 ; l=0.25 for lower gds
xpair_n outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 nf=12 ad=17.4 as=17.4 pd=67 ps=67
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=750 l=1 nf=60 ad=217.5 as=217.5 pd=785 ps=785 ; 3.0 mA; 3.4 mA left a common-mode relaxation from a kick

* ACTIVE-INDUCTOR LOADS
* The followers sit in their own p-well with the body at the source. With the body at vss, gmb and the
* gate-to-body capacitance add about 3 mS of loss a node at 2.44 GHz, more than the cross pair can cancel.
xfol_p vreg gp outp outp sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=178 ps=178 ; large Cgs/Cgd ratio
xfol_n vreg gn outn outn sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=178 ps=178
xrg_p vreg gp vss sky130_fd_pr__res_high_po w=0.69 l=20 ; 9.9 kOhm
xrg_n vreg gn vss sky130_fd_pr__res_high_po w=0.69 l=20
xtune_p gp vctrl vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 ; sets Rg by vctrl
xtune_n gn vctrl vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16

* CROSS-COUPLED PAIR
xcross_p outp outn ctail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.6 ps=44.6
xcross_n outn outp ctail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.6 ps=44.6
xctail ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=125 l=1 nf=10 ad=36 as=36 pd=131 ps=131 ; 0.5 mA
xctail_cap ctail vss sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 ; 1 pF, damps the common mode through the cross pair

* STOP SHUNT
* Two devices in series with their p-well at the middle node. With the body at vss the nodes near 1.05 V leave
* an nfet, or a pfet from the rail, almost no overdrive at ss_cold, and the stopped ring kept oscillating.
xshunt_p outp stop mid mid sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xshunt_n outn stop mid mid sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
* While the ring runs the middle node and its well rest at vss through this resistor; the switched-on devices
* override it and pull the middle node to the ring's common mode.
xmid_hold mid vss vss sky130_fd_pr__res_high_po w=0.35 l=22 ; 20 kOhm, 50 uA only while stopped

* BANKS
xbank_p outp vss sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3 vco_bank
xbank_n outn vss sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3 vco_bank

.ends vco_stage
