* Given final value that the end of the run misses by just under the band
*
* The wave ramps from 0 V to 1.0099 V over the first 20 ns and holds. Its
* given final value is 1 V, so the end of the run is 9.9 mV away, inside
* the 10 mV band. The wave reaches 0.99 V at 20 x 0.99 / 1.0099 ns,
* 19.6059 ns after the start.
V1 w 0 pwl(0 0 20n 1.0099)
R1 w 0 1k
.control
tran 0.1n 200n 0 0.1n
let wave = v(w)
let final = 1
set settle_waves = ( wave )
set settle_finals = ( final )
set settle_name = settle_ns
let settle_from = 0
let settle_band = 10m
let settle_scale = 1e9
source $ROOT/benches/lib/settle.spice
.endc
.end
