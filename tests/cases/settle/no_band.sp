* Bench that sets no band
*
* settle_band is not set, so the script must refuse the run.
V1 w 0 pwl(0 0 10n 0 20n 1)
R1 w 0 1k
.control
tran 0.1n 200n 0 0.1n
let wave = v(w)
set settle_waves = ( wave )
set settle_name = settle_ns
let settle_from = 10n
let settle_scale = 1e9
source $ROOT/benches/lib/settle.spice
.endc
.end
