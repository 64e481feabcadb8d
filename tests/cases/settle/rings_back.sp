* Wave that enters the band and rings back out below it
*
* The wave rises from 0 V at 10 ns to 1.05 V at 20 ns, falls to 0.98 V at
* 40 ns and returns to 1 V at 50 ns. It first enters the 10 mV band at
* 31.43 ns and leaves it below 0.99 V at 37.14 ns. It is back at 0.99 V at
* 45 ns for good, so the settling time from the step is 35 ns.
V1 w 0 pwl(0 0 10n 0 20n 1.05 40n 0.98 50n 1)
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
