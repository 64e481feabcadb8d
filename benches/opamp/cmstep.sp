* Op-amp common-mode step bench
*
* The op-amp runs as the unity-gain inverting amplifier. R1 joins each input
* source to an op-amp input, R2 returns the opposite output to that input,
* and each output carries RL and CL to ground. The closed-loop gain has a
* magnitude of R2/R1, so unity gain takes R2 = R1, where the ac bench's
* gain-of-2 circuit has R2 = 2 R1.
*
* Both input sources step together by vstep from vcm, with edges of tedge,
* and the common-mode feedback returns the outputs to VOCM. settle_ns is
* the time from the start of the step until the output common mode,
* (v(outp) + v(outn)) / 2, stays within 1 % of the 0.1 V step (1 mV) of
* its final value, which is its value at the end of the run. cm_peak_mv is
* the greatest distance of the output common mode from its value at the
* start of the step, over the run after it.

.param r1=10k r2=10k iref=8u
.param vcm=1.2 rload=5k cload=8p
.param vstep=0.1 tstart=20n tedge=0.1n
.csparam r1={r1}
.csparam vstep={vstep}
.csparam tstart={tstart}

* Supplies and references
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref 0 {vdd}
IREF vref iref {iref}
VOCM vocm 0 {vcm}

* Input sources and feedback network
VSP sp 0 pwl(0 {vcm} {tstart} {vcm} {tstart + tedge} {vcm + vstep})
VSN sn 0 pwl(0 {vcm} {tstart} {vcm} {tstart + tedge} {vcm + vstep})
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


* Solve with KLU, which is several times faster than the default solver on
* the RC-extracted op-amp and its tens of thousands of wiring resistors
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
  echo Error: opamp cmstep: no operating point
  quit 1
end

* Run 400 ns in steps of at most 0.1 ns
*
* Output is interpolated onto the 0.1 ns grid, so every run holds exactly
* 4001 points whatever steps the solver takes.
option interp
tran 0.1n 400n 0 0.1n

* Measure the settling of the output common mode
let out_cm = (v(outp) + v(outn)) / 2
set settle_waves = ( out_cm )
set settle_name = settle_ns
set settle_peak_name = cm_peak_mv
let settle_from = tstart
let settle_band = 0.01 * vstep
let settle_scale = 1e9
let settle_peak_scale = 1e3
echo opamp cmstep: unity-gain inverting with R1 and R2 of $&r1 Ohm
source $ROOT/benches/lib/settle.spice

* Write the output for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata cmstep.txt out_cm
.endc
.end
