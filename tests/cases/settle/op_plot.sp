* Wave of the one point of an operating point
*
* The current plot is an op analysis with no time scale, so the script must
* refuse the run.
V1 w 0 dc 1
R1 w 0 1k
.control
op
let wave = v(w)
set settle_waves = ( wave )
set settle_name = settle_ns
let settle_from = 0
let settle_band = 10m
let settle_scale = 1e9
source $ROOT/benches/lib/settle.spice
.endc
.end
