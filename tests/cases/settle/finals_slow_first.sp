* Two waves with given final values, the slower one named first
*
* Wave a ramps from 0 V to 1 V over the first 30 ns and enters the 10 mV
* band of its final value of 1 V at 29.7 ns. Wave b ramps to 2 V over
* 50 ns and enters the band of 2 V at 49.75 ns. The figures are 0.0297 and
* 0.04975 us, and settle_us is the greater, 0.04975 us. The greatest
* excursion from the value at t = 0 is that of b, 2000 mV. The lists name
* b first, so the figures come in the order b, a.
VA a 0 pwl(0 0 30n 1)
VB b 0 pwl(0 0 50n 2)
RA a 0 1k
RB b 0 1k
.control
tran 0.1n 200n 0 0.1n
let wave_a = v(a)
let wave_b = v(b)
let final_a = 1
let final_b = 2
set settle_waves = ( wave_b wave_a )
set settle_finals = ( final_b final_a )
set settle_names = ( settle_b_us settle_a_us )
set settle_name = settle_us
set settle_peak_name = peak_mv
let settle_from = 0
let settle_band = 10m
let settle_scale = 1e6
let settle_peak_scale = 1e3
source $ROOT/benches/lib/settle.spice
.endc
.end
