.subckt code_drive vreg vss code0 code1 code2 code3 en_in hold_in sw0 sw1 sw2 sw3 run hold

* BANK SWITCH DRIVERS
xb0 vreg vss code0 sw0 code_drive_buffer
xb1 vreg vss code1 sw1 code_drive_buffer
xb2 vreg vss code2 sw2 code_drive_buffer
xb3 vreg vss code3 sw3 code_drive_buffer

* RING ENABLE AND TUNE HOLD
xb4 vreg vss en_in run code_drive_buffer
xb5 vreg vss hold_in hold code_drive_buffer

.ends code_drive

* Two inverters; the first one's input swings to the logic rail, which may sit 0.2 V below vreg.
.subckt code_drive_buffer vreg vss in out
xp1 mid in vreg vreg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, so a 1.6 V high still wins
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32 ; bank gates, about 0.3 pF
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
cw out vss 5f ; wire load, estimate
.ends code_drive_buffer
