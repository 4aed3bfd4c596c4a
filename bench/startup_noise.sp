jerboa-iq startup noise: input-referred current noise across the stopped ring's I outputs at 2.44 GHz
* Run by bench/startup.py before the start-up transient.
.include $ROOT/bench/analog_fixture.spice
.param code = 8
.param tune = 0
iprobe xdut.xrail.ip xdut.xrail.in dc 0 ac 1

.control
set num_threads=1
alter venable dc = 0
noise v(xdut.xrail.ip, xdut.xrail.in) iprobe lin 1 2.44e9 2.44e9
let density = inoise_spectrum
echo ring_noise_density = $&density
.endc
.end
