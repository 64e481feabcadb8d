* Wave that never leaves the band after the step
*
* The wave moves by 5 mV at 10 ns, inside the 10 mV band of its final
* value, so no step is seen and the script must refuse the run rather
* than print 0.
V1 w 0 pwl(0 1 10n 1 20n 1.005)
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
