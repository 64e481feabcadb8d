* Wave that rings until the end of the run
*
* A 50 MHz sine of 0.1 V about 1 V starts at 10 ns and never decays, so the
* last 10 % of the run moves by 0.2 V and the script must refuse the run.
V1 w 0 sin(1 0.1 50meg 10n)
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
