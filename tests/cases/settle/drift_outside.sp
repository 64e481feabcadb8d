* End of run that moves by just over a tenth of the band
*
* As drift_inside.sp, but the wave creeps to 1.0011 V over the last 10 %
* of the run, a span of 1.1 mV against the limit of 1 mV, so the script
* must refuse the run.
V1 w 0 pwl(0 0 10n 0 20n 1 180n 1 200n 1.0011)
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
