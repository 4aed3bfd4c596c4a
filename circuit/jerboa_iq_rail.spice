.include ../layout/vco_core_wells.spice

.subckt jerboa_iq_rail vdd3v3 vss vreg ibias ibias_ldo tune_p tune_n code0 code1 code2 code3 osc_en tune_hold
+ outi_p outi_n outq_p outq_n div_clk

xbias vreg vdd3v3 vss ibias run nbias nbias_ring ibias_ldo bias
xdrive vreg vss code0 code1 code2 code3 osc_en tune_hold sw0 sw1 sw2 sw3 run hold code_drive

* RING AND TUNING
xvi vreg vss nbias tune_p tune_n hold vctrl tune_vi
xcore vreg vss nbias_ring run vctrl sw0 sw1 sw2 sw3 ip in qp qn mid_i mid_q vco_core
* The core's well junctions that its extraction lacks, outside the drawn cell.
xwells vreg vss ip in qp qn mid_i mid_q vco_core_wells

* OUTPUT BUFFERS
xbufi vreg vss nbias ip in outi_p outi_n cml_buffer
xbufq vreg vss nbias qp qn outq_p outq_n cml_buffer

* DIVIDER PATH
* The Q pre-buffer is a dummy, so both ring phases see one pre-buffer input. Its outputs drive gates like
* the clock pairs of the divider's first latches.
xprei vreg vss nbias ip in divin_p divin_n cml_prebuffer
xpreq vreg vss nbias qp qn dummy_p dummy_n cml_prebuffer
xdummy_p1 vss dummy_p vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_p2 vss dummy_p vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n1 vss dummy_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy_n2 vss dummy_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdiv vreg vss nbias run divin_p divin_n div_p div_n div16
xconv vreg vss nbias div_p div_n div_clk cml2cmos

.ends jerboa_iq_rail
