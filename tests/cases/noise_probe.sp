jerboa-iq test case: per-device noise of a small cell seen by a probe across one resistor
* tests/test_noise.py runs this deck in a scratch folder beside a header.spice of the kit at tt, and reads the
* noise_probe.raw that it writes.
.include header.spice

.subckt cell a b g vss
x0 a vss vss sky130_fd_pr__res_high_po w=0.69 l=20
x1 a b vss sky130_fd_pr__res_high_po w=0.69 l=20
x2 b g vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends cell

xcell a b g 0 cell
vgate g 0 0.8
cload b 0 1p
iprobe 0 a dc 20u ac 1

.control
set num_threads=1
set filetype=ascii
noise v(a) iprobe dec 2 1meg 1g 1
setplot noise1
write noise_probe.raw
.endc
.end
