* Op-amp slew bench
*
* The circuit is that of the differential step bench, the unity-gain
* inverting amplifier, with a step of vstep in the differential input, large
* enough that the op-amp slews. slew_v_us is the mean rate of the
* differential output between 20 % and 80 % of its move from the value at
* the step to the value at the end of the run.

.param r1=10k r2=10k iref=8u
.param vcm=1.2 rload=5k cload=8p
.param vstep=1 tstart=5n tedge=0.1n
.csparam r1={r1}
.csparam r2={r2}
.csparam vstep={vstep}
.csparam tstart={tstart}

* Supplies and references
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref 0 {vdd}
IREF vref iref {iref}
VOCM vocm 0 {vcm}

* Input sources and feedback network
VSP sp 0 pwl(0 {vcm} {tstart} {vcm} {tstart + tedge} {vcm + vstep / 2})
VSN sn 0 pwl(0 {vcm} {tstart} {vcm} {tstart + tedge} {vcm - vstep / 2})
R1P sp inp {r1}
R1N sn inn {r1}
R2P inp outn {r2}
R2N inn outp {r2}

* Loads
RLP outp 0 {rload}
RLN outn 0 {rload}
CLP outp 0 {cload}
CLN outn 0 {cload}

XDUT inp inn outp outn vocm iref vdd vss opamp

.option klu
.control
set noaskquit

* Solve the operating point
*
* A failed op still leaves a plot behind, so the check is that v(outp) was
* solved. A missing vector leaves op_points at 0.
op
let op_points = 0
let op_points = length(v(outp))
if op_points eq 0
  echo Error: opamp slew: no operating point
  quit 1
end

* Run 80 ns in steps of at most 0.2 ns
*
* Output is interpolated onto the 0.2 ns grid, so every run holds exactly
* 401 points whatever steps the solver takes.
option interp
tran 0.2n 80n 0 0.2n

* Find the move of the differential output
let out_diff = v(outp) - v(outn)
let slew_points = length(time)
meas tran slew_start find out_diff at=$&tstart
let slew_end = out_diff[slew_points - 1]
let slew_move = slew_end - slew_start

* Refuse a move short of 90 % of the step, or a wave still moving at the end
*
* A comparison with a missing vector is false, so each test names the good
* case and refuses in its else branch.
if slew_move > 0.9 * vstep * r2 / r1
else
  echo Error: opamp slew: the differential output moved less than 90 % of the step
  quit 1
end
if abs(out_diff[slew_points - 51] - slew_end) < 0.01 * slew_move
else
  echo Error: opamp slew: the differential output still moves over the last 10 ns
  quit 1
end

* Measure the mean rate between 20 % and 80 % of the move
let slew_low = slew_start + 0.2 * slew_move
let slew_high = slew_start + 0.8 * slew_move
meas tran slew_t20 when out_diff=$&slew_low rise=1
meas tran slew_t80 when out_diff=$&slew_high rise=1
let slew_v_us = 0.6 * slew_move / (slew_t80 - slew_t20) / 1e6
echo opamp slew: unity-gain inverting with R1 and R2 of $&r1 Ohm and a step of $&vstep V
print slew_v_us
.endc
.end
