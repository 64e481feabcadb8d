* Disturbance whose greater excursion is downwards
*
* The wave stands at 1 V, falls to 0.997 V at 20 ns, rises to 1.002 V at
* 30 ns and returns to 1 V at 40 ns. The greatest excursion from 1 V after
* the disturbance starts at 10 ns is 3 mV. The wave is last 1 mV from 1 V
* at 35 ns, so the settling time in a 1 mV band is 25 ns.
V1 w 0 pwl(0 1 10n 1 20n 0.997 30n 1.002 40n 1)
R1 w 0 1k
.control
tran 0.1n 200n 0 0.1n
let wave = v(w)
set settle_waves = ( wave )
set settle_name = settle_ns
set settle_peak_name = peak_mv
let settle_from = 10n
let settle_band = 1m
let settle_scale = 1e9
let settle_peak_scale = 1e3
source $ROOT/benches/lib/settle.spice
.endc
.end
