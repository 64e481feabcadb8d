* Disturbance that starts between two samples
*
* The output is interpolated onto a 1 ns grid, and the disturbance starts
* at settle_from = 10.5 ns. The last sample at or before it, at 10 ns,
* holds the undisturbed 1 V, while the first sample after it, at 11 ns, has
* already moved by 0.16 mV. The wave peaks at 1.003 V at 20 ns, falls to
* 0.998 V at 30 ns and returns to 1 V at 40 ns, so the peak is 3 mV from
* the 10 ns sample and the wave is last 1 mV from 1 V at 35 ns, 24.5 ns
* after the start.
V1 w 0 pwl(0 1 10.5n 1 20n 1.003 30n 0.998 40n 1)
R1 w 0 1k
.control
option interp
tran 1n 200n 0 1n
let wave = v(w)
set settle_waves = ( wave )
set settle_name = settle_ns
set settle_peak_name = peak_mv
let settle_from = 10.5n
let settle_band = 1m
let settle_scale = 1e9
let settle_peak_scale = 1e3
source $ROOT/benches/lib/settle.spice
.endc
.end
