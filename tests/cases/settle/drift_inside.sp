* End of run that moves by just under a tenth of the band
*
* The wave ramps from 0 V at 10 ns to 1 V at 20 ns and then creeps to
* 1.0009 V over the last 10 % of the 200 ns run (180 to 200 ns), a span
* of 0.9 mV against the limit of 1 mV. The final value is 1.0009 V, whose
* band starts at 0.9909 V, reached at 19.909 ns, so the settling time is
* 9.909 ns.
V1 w 0 pwl(0 0 10n 0 20n 1 180n 1 200n 1.0009)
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
