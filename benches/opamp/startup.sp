* Op-amp start-up bench
*
* The op-amp runs as the gain-of-2 inverting amplifier of the ac bench, with
* both input sources at vcm. VDD ramps from 0 to {vdd} in tramp from t = 0.
* VREF stands at {vdd} from t = 0, so the ideal IREF source drives the
* reference current into the pin for the whole ramp.
*
* settle_us is the time from the start of the ramp until OUTP, OUTN and both
* first-stage outputs (X1 and X2) stay within 10 mV of their final values.
* The final values come from the operating point of the same circuit at the
* full supply. A net whose end of run is still more than 10 mV from that
* operating point has started into another state. It reads as the whole
* run of 12 us, which fails the row, rather than voiding the run, because a
* wrong start-up state is a fault of the circuit and not of the bench.

.param r1=10k r2=20k iref=8u
.param vcm=1.2 rload=5k cload=8p
.param tramp=1u
.csparam r1={r1}
.csparam r2={r2}

* Supplies and references
*
* The op analysis takes the dc value of VDD, and the transient its ramp.
VDD vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
VSS vss 0 0
VREF vref 0 {vdd}
IREF vref iref {iref}
VOCM vocm 0 {vcm}

* Input sources and feedback network
VSP sp 0 {vcm}
VSN sn 0 {vcm}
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

* Solve the operating point at the full supply
*
* A failed op still leaves a plot behind, so the check is that v(outp) was
* solved. A missing vector leaves op_points at 0.
op
let op_points = 0
let op_points = length(v(outp))
if op_points eq 0
  echo Error: opamp startup: no operating point
  quit 1
end
set op_plot = $curplot

* Run 12 us in steps of at most 5 ns
*
* Output is interpolated onto the 5 ns grid, so every run holds exactly
* 2401 points whatever steps the solver takes.
option interp
tran 5n 12u 0 5n

* Copy the four nets and their operating points into the transient plot
let wave_outp = v(outp)
let wave_outn = v(outn)
let wave_x1 = v(xdut.x1)
let wave_x2 = v(xdut.x2)
let final_outp = {$op_plot}.v(outp)
let final_outn = {$op_plot}.v(outn)
let final_x1 = {$op_plot}.v(xdut.x1)
let final_x2 = {$op_plot}.v(xdut.x2)

* Measure the settling of the slowest net
set settle_waves = ( wave_outp wave_outn wave_x1 wave_x2 )
set settle_finals = ( final_outp final_outn final_x1 final_x2 )
set settle_names = ( settle_outp_us settle_outn_us settle_x1_us settle_x2_us )
set settle_name = settle_us
let settle_from = 0
let settle_band = 10m
let settle_scale = 1e6
echo opamp startup: gain-of-2 inverting with R1 of $&r1 Ohm and R2 of $&r2 Ohm
source $ROOT/benches/lib/settle.spice
.endc
.end
