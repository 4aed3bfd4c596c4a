.subckt tune_vi vreg vss nbias tune_p tune_n hold vctrl

* HOLD SWITCH
xhinv_p holdb hold vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xhinv_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xhold_n tune_p hold tune_n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.6 ps=44.6
xhold_p tune_p holdb tune_n vreg sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.6 ps=44.6

* DEGENERATED PAIR
xin_p vctrl tune_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.6 ps=44.6
xin_n dummy tune_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.6 ps=44.6
xdeg src_p src_n vss sky130_fd_pr__res_high_po w=0.69 l=3.1 ; 2 kOhm
* The tails are resistors and nbias is left unused. A mirror tail from nbias goes into triode at ss_cold with one
* input at 0.7 V, where its source sits near 0.09 V.
xtail_p src_p vss vss sky130_fd_pr__res_high_po w=0.69 l=5.25 ; 3 kOhm
xtail_n src_n vss vss sky130_fd_pr__res_high_po w=0.69 l=5.25

* OUTPUT DIODE AND DUMMY
xdiode vctrl vctrl vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xdummy dummy dummy vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16

.ends tune_vi
