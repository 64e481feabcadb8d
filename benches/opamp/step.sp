* Op-amp differential step bench
*
* The op-amp runs as the unity-gain inverting amplifier. R1 joins each input
* source to an op-amp input, R2 returns the opposite output to that input,
* and each output carries RL and CL to ground. The closed-loop gain has a
* magnitude of R2/R1, so unity gain takes R2 = R1, where the ac bench's
* gain-of-2 circuit has R2 = 2 R1.
*
* Each input source steps by half of vstep about vcm, in opposite
* directions, with edges of tedge. settle_ns is the time from the start of
* the step until the differential output stays within 1 % of the 0.2 V step
* (2 mV) of its final value, which is its value at the end of the run.

.param r1=10k r2=10k iref=8u
.param vcm=1.2 rload=5k cload=8p
.param vstep=0.2 tstart=20n tedge=0.1n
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
  echo Error: opamp step: no operating point
  quit 1
end

* Run 400 ns in steps of at most 0.1 ns
*
* Output is interpolated onto the 0.1 ns grid, so every run holds exactly
* 4001 points whatever steps the solver takes.
option interp
tran 0.1n 400n 0 0.1n

* Measure the settling of the differential output
let out_diff = v(outp) - v(outn)
set settle_waves = ( out_diff )
set settle_name = settle_ns
let settle_from = tstart
let settle_band = 0.01 * vstep
let settle_scale = 1e9
echo opamp step: unity-gain inverting with R1 and R2 of $&r1 Ohm
source $ROOT/benches/lib/settle.spice

* Write the output for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata step.txt out_diff
.endc
.end
