* Op-amp offset bench
*
* The op-amp runs as the gain-of-2 inverting amplifier of the ac bench,
* with both input sources at the common mode. A 0 V source in series with
* each op-amp pin (VTP at INP, VTN at INN) carries a differential test step
* in a second operating point.

.param r1=10k r2=20k iref=8u
.param vcm=1.2 rload=5k cload=8p
.param vstep=1m
.csparam r1={r1}
.csparam r2={r2}
.csparam vstep={vstep}

* Supplies and references
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref 0 {vdd}
IREF vref iref {iref}
VOCM vocm 0 {vcm}

* Input sources and feedback network
VSP sp 0 {vcm}
VSN sn 0 {vcm}
R1P sp jp {r1}
R1N sn jn {r1}
R2P jp outn {r2}
R2N jn outp {r2}

* Pin sources
VTP inp jp 0
VTN inn jn 0

* Loads
RLP outp 0 {rload}
RLN outn 0 {rload}
CLP outp 0 {cload}
CLN outn 0 {cload}

XDUT inp inn outp outn vocm iref vdd vss opamp


* Solve with KLU, which is several times faster than the default solver on
* the RC-extracted op-amp and its tens of thousands of wiring resistors
.option klu
.control
set noaskquit

* Solve the operating point at zero input
*
* A failed op still leaves a plot behind, so the check is that v(outp) was
* solved. A missing vector leaves op_points at 0.
op
let op_points = 0
let op_points = length(v(outp))
if op_points eq 0
  echo Error: opamp offset: no operating point
  quit 1
end
let vod = v(outp) - v(outn)
set rest_plot = $curplot

* Solve it again with a differential step at the pins
*
* The step is split evenly between VTP and VTN, so the pins' common mode
* stays where it was.
let half_step = vstep / 2
alter VTP dc = $&half_step
alter VTN dc = -$&half_step
op
let op_points = 0
let op_points = length(v(outp))
if op_points eq 0
  echo Error: opamp offset: no operating point with the test step
  quit 1
end
let vod_step = v(outp) - v(outn)

* Refer the output to the pins
*
* The step's gain k = dVod / dVpin is G T / (1 + T) for a loop gain T and
* a noise gain G = 1 + R2/R1, so T = k / (G - k). The source at INP that
* gives the measured output is Vod / k, which equals Vod / G (1 + 1/T). A
* comparison with a missing vector is false, so each test names the good
* case and refuses in its else branch.
let vod = {$rest_plot}.vod
let noise_gain = 1 + r2 / r1
let step_gain = (vod_step - vod) / vstep
if step_gain > 0
else
  echo Error: opamp offset: the output does not follow a step at the pins
  quit 1
end
if step_gain < noise_gain
else
  echo Error: opamp offset: the step gain is not under 1 + R2/R1
  quit 1
end
let loop_dc = step_gain / (noise_gain - step_gain)
if loop_dc ge 10
else
  echo Error: opamp offset: DC loop gain under 10
  quit 1
end

* Print the figures
*
* The limit takes 1e-9 mV more, so that an offset of exactly 6 mV is not
* counted outside for the last bit of the division.
let vos_mv = vod / step_gain * 1e3
let within_6mv = 0
if abs(vos_mv) le 6 + 1e-9
  let within_6mv = 1
end
echo opamp offset: gain-of-2 inverting with R1 of $&r1 Ohm and R2 of $&r2 Ohm
print vos_mv within_6mv loop_dc
.endc
.end
