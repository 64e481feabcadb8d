* Late bump that stays just inside the band
*
* The wave ramps from 0 V at 10 ns to 1 V at 20 ns, which takes it into the
* 10 mV band at 0.99 V, at 19.9 ns. A bump to 1.0099 V between 50 and
* 60 ns stays inside, so the settling time is 9.9 ns.
V1 w 0 pwl(0 0 10n 0 20n 1 50n 1 51n 1.0099 59n 1.0099 60n 1)
R1 w 0 1k
.control
tran 0.1n 200n 0 0.1n
let wave = v(w)
set settle_waves = ( wave )
set settle_name = settle_ns
let settle_from = 10n
let settle_band = 10m
let settle_scale = 1e9
source $ROOT/benches/lib/settle.spice
.endc
.end
