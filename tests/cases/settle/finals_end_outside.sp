* Given final value that the end of the run misses by just over the band
*
* As finals_end_inside.sp, but the wave holds at 1.0101 V, 10.1 mV from its
* given final value of 1 V. The wave has not settled, so it reads as the
* whole 200 ns of the run.
V1 w 0 pwl(0 0 20n 1.0101)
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
