* RC step of known settling time
*
* A 1 V step with a 1 ps edge at 10 ns drives R = 1 kOhm into C = 10 pF,
* so tau = 10 ns. The output is within 1 % of 1 V once exp(-t/tau) is
* 0.01, at tau ln(100) = 46.052 ns after the step, plus half the edge. The
* end of the 300 ns run is 29 tau after the step and moves by under 1e-12 V.
V1 in 0 pwl(0 0 10n 0 10.001n 1)
R1 in out 1k
C1 out 0 10p
.control
tran 0.01n 300n 0 0.01n
let wave = v(out)
set settle_waves = ( wave )
set settle_name = settle_ns
let settle_from = 10n
let settle_band = 10m
let settle_scale = 1e9
source $ROOT/benches/lib/settle.spice
.endc
.end
