* Second use that sets no waves of its own
*
* The first use measures a ramp that enters the band at 19.9 ns and prints
* 9.9 ns. The script then unsets settle_waves, so a second use that names
* no wave must be refused rather than measure the first wave again.
V1 w 0 pwl(0 0 10n 0 20n 1)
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
set settle_name = again_ns
source $ROOT/benches/lib/settle.spice
.endc
.end
