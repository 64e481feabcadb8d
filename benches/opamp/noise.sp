* Op-amp noise bench
*
* The op-amp runs as the gain-of-2 inverting amplifier of the ac bench. A
* 0 V source in series with each op-amp pin (VTP at INP, VTN at INN) is
* driven with 0.5 V at 0 and 180 degrees, a differential test voltage of
* 1 V at the pins. The output noise of v(outp,outn) is referred to the pins
* by the transfer from that test voltage. benches/opamp/noise.tcl reads the
* two files that this deck writes into its run folder and prints the
* figures.
*
* spectrum.txt holds the output noise of a sweep with every testbench
* resistor noiseless, so that it is the op-amp's own, with the transfer of
* an AC sweep at the same frequencies. details.txt holds one noise point at
* 10 MHz with every resistor noisy and the contribution of each device.

.param r1=10k r2=20k iref=8u
.param vcm=1.2 rload=5k cload=8p
.csparam r1={r1}
.csparam r2={r2}

* Supplies and references
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref 0 {vdd}
IREF vref iref {iref}
VOCM vocm 0 {vcm}

* Input sources and feedback network
VSP sp 0 {vcm}
VSN sn 0 {vcm}
R1P sp jp {r1} noisy=0
R1N sn jn {r1} noisy=0
R2P jp outn {r2} noisy=0
R2N jn outp {r2} noisy=0

* Pin sources
VTP inp jp dc 0 ac 0.5
VTN inn jn dc 0 ac 0.5 180

* Loads
RLP outp 0 {rload} noisy=0
RLN outn 0 {rload} noisy=0
CLP outp 0 {cload}
CLN outn 0 {cload}

XDUT inp inn outp outn vocm iref vdd vss opamp

* Solve with KLU, as the other op-amp benches do, but switch to the sparse
* solver for each noise analysis, because ngspice 45 refuses noise with KLU
* ("Noise simulation is not (yet) supported with 'option KLU'")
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
  echo Error: opamp noise: no operating point
  quit 1
end

* Measure the transfer from the pins over the sweep
ac dec 20 10 100meg
let transfer = mag(v(outp) - v(outn))
set sweep_ac = $curplot

* Run the noise sweep of the op-amp alone
*
* A sweep of many points leaves its integrated noise as the current plot,
* so the densities are in the plot before it.
option sparse
noise v(outp,outn) vtp dec 20 10 100meg
option klu
setplot previous
let transfer = {$sweep_ac}.transfer
let ac_frequency = real({$sweep_ac}.frequency)
set wr_singlescale
set wr_vecnames
wrdata spectrum.txt onoise_spectrum transfer ac_frequency

* Make every testbench resistor noisy for the point at 10 MHz
alter r1p noisy = 1
alter r1n noisy = 1
alter r2p noisy = 1
alter r2n noisy = 1
alter rlp noisy = 1
alter rln noisy = 1

* Measure the transfer at 10 MHz
ac lin 1 10meg 10meg
let transfer = mag(v(outp) - v(outn))
set point_ac = $curplot

* List each device's noise at 10 MHz
*
* A noise run of one point makes no integrated plot, so its densities are
* the current plot.
option sparse
noise v(outp,outn) vtp lin 1 10meg 10meg 1
let transfer = {$point_ac}.transfer
print all > details.txt
echo opamp noise: gain-of-2 inverting with R1 of $&r1 Ohm and R2 of $&r2 Ohm
.endc
.end
