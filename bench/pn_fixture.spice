* SUPPLIES AND REFERENCES
* The core runs alone at an ideal 1.8 V rail; the bias block's 3.3 V branches see an ideal 3.3 V.
vrail vreg 0 1.8
vinput vdd3v3 0 3.3
ibias 0 ibias 100u
xbias vreg vdd3v3 0 ibias run nbias nbias_ring vdd3v3 bias

* TUNE AT ZERO DIFFERENCE
vtune tune_source 0 0.9
rtune_p tune_source tune_p 1k
rtune_n tune_source tune_n 1k
xvi vreg 0 nbias tune_p tune_n hold vctrl tune_vi

* CODE 8 AND ENABLE AT THE RAIL
vcode_low code_low 0 0
vcode_high code_high 0 1.8
xdrive vreg 0 code_low code_low code_low code_high code_high code_low sw0 sw1 sw2 sw3 run hold code_drive

* WELL JUNCTIONS THAT THE CORE'S EXTRACTION LACKS
* Each deck places the core itself, since the bias and control nodes reach it from the blocks or from bench
* sources.
xwells vreg 0 ip in qp qn mid_i mid_q vco_core_wells

* OUTPUT BUFFERS AND MIXER GATES
xbufi vreg 0 nbias ip in outi_p outi_n cml_buffer
xbufq vreg 0 nbias qp qn outq_p outq_n cml_buffer
.include mixer_gates.spice

* PRE-BUFFER AND DUMMY TWIN
xprei vreg 0 nbias ip in divin_p divin_n cml_prebuffer
xpreq vreg 0 nbias qp qn dummy_p dummy_n cml_prebuffer
xdivin_p1 0 divin_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdivin_p2 0 divin_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdivin_n1 0 divin_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdivin_n2 0 divin_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p1 0 dummy_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p2 0 dummy_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n1 0 dummy_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n2 0 dummy_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.include ../layout/vco_core_wells.spice
