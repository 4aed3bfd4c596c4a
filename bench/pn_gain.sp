jerboa-iq phase noise: ring frequency against the tail bias and vctrl, each stepped from its operating point
.include $ROOT/bench/pn_fixture.spice
.param nbias_step = 0.01
.param vctrl_step = 0.02

* BENCH BIAS AND CONTROL
* The core's tail gates and tuning pfets take copies of the blocks' own nbias_ring and vctrl, which step once
* the ring has settled. vctrl keeps following vreg as the converter's output diode holds it.
xdut vreg 0 bench_nbias run bench_vctrl sw0 sw1 sw2 sw3 ip in qp qn mid_i mid_q vco_core
vnbias_step nbias_step 0 pwl(0 0 10n 0 10.5n {nbias_step})
vvctrl_step vctrl_step 0 pwl(0 0 20n 0 20.5n {vctrl_step})
bbench_nbias bench_nbias 0 v = v(nbias_ring) + v(nbias_step)
bbench_vctrl bench_vctrl 0 v = v(vctrl) + v(vctrl_step)

* The ring starts from an initial imbalance.
.ic v(ip)=1.1 v(in)=0.8

.control
set num_threads=1
set numdgt=10
save v(ip) v(in) i(vrail)
tran 2p 30n 0 10p
let ring = v(ip) - v(in)
meas tran rise_a when ring=0 td=5.5n rise=1
meas tran rise_b when ring=0 td=5.5n rise=9
meas tran rise_c when ring=0 td=15.5n rise=1
meas tran rise_d when ring=0 td=15.5n rise=9
meas tran rise_e when ring=0 td=25.5n rise=1
meas tran rise_f when ring=0 td=25.5n rise=9
meas tran rail_base avg i(vrail) from=6n to=10n
meas tran rail_nbias avg i(vrail) from=16n to=20n
let freq_base = 8 / (rise_b - rise_a)
let freq_nbias = 8 / (rise_d - rise_c)
let freq_vctrl = 8 / (rise_f - rise_e)
print freq_base
print freq_nbias
print freq_vctrl
* Only the core's tails follow the bench nbias, so the rail current's change is theirs.
let tail_gm = (rail_base - rail_nbias) / NBIAS_STEP
print tail_gm
.endc
.end
