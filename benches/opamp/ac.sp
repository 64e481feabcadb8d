* Op-amp ac bench
*
* The op-amp runs as a gain-of-2 inverting amplifier. R1 joins each input
* source to an op-amp input, R2 returns the opposite output to that input,
* and each output carries RL and CL to ground. A Tian probe (Tian et al.,
* "Striving for small-signal stability", IEEE Circuits and Devices, 2001)
* sits in each feedback path between the R1/R2 junction and the op-amp pin.
* VT runs from the junction to the pin and IT injects into the pin.

.param r1=10k r2=20k iref=8u
.param vcm=1.2 rload=5k cload=8p
.csparam r1={r1}
.csparam r2={r2}

* Supplies and references
*
* IREF is fed from a source of its own, so that idd_ma holds the current of
* the op-amp's VDD pin and nothing of the testbench.
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref 0 {vdd}
IREF vref iref {iref}
VOCM vocm 0 {vcm}

* Input sources and feedback network
VSP sp 0 dc {vcm} ac 0
VSN sn 0 dc {vcm} ac 0
R1P sp jp {r1}
R1N sn jn {r1}
R2P jp outn {r2}
R2N jn outp {r2}

* Tian probes
VTP inp jp dc 0 ac 0
VTN inn jn dc 0 ac 0
ITP 0 inp dc 0 ac 0
ITN 0 inn dc 0 ac 0

* Loads
RLP outp 0 {rload}
RLN outn 0 {rload}
CLP outp 0 {cload}
CLN outn 0 {cload}

XDUT inp inn outp outn vocm iref vdd vss opamp


* Solve with KLU, which is several times faster than the default solver on
* the RC-extracted op-amp and its tens of thousands of wiring resistors
*
* rshunt puts 1e12 Ohm from every node to ground. A planted open in the
* layout (tests/faults/open_zero_resistor.patch) leaves a node with no
* path to ground but through capacitors, where the operating point found
* the matrix singular and fell back to a transient operating point: the
* 12 runs of the bench on that fault took 41 CPU-minutes, and one of them
* took 28 s with rshunt and gave the same phase margin. On the extracted
* op-amp of commit 4bcef14 at tt and 0 C (signoff sim ac --corner tt), rshunt moved vocm_err_mv from 8.5841 to 8.5867 and
* idd_ma from 1.463068 to 1.463077, and left the gain and the phase margin
* as they were to five digits.
.option klu rshunt=1e12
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
  echo Error: opamp ac: no operating point
  quit 1
end
set op_plot = $curplot
let vocm_err_mv = abs((v(outp) + v(outn)) / 2 - v(vocm)) * 1e3
let idd_ma = -i(vdd) * 1e3

* Inject a differential test voltage
alter @VTP[acmag] = 1
alter @VTN[acmag] = 1
alter @VTN[acphase] = 180
ac dec 50 10 1g
set voltage_run = $curplot
let v1 = (v(inp) - v(inn)) / 2
let i1 = (i(vtp) - i(vtn)) / 2
let residue = mag(v(outp)[0] + v(outn)[0]) / mag(v(outp)[0] - v(outn)[0])
alter @VTP[acmag] = 0
alter @VTN[acmag] = 0

* Inject a differential test current
alter @ITP[acmag] = 1
alter @ITN[acmag] = 1
alter @ITN[acphase] = 180
ac dec 50 10 1g
set current_run = $curplot
let v2 = (v(inp) - v(inn)) / 2
let i2 = (i(vtp) - i(vtn)) / 2
alter @ITP[acmag] = 0
alter @ITN[acmag] = 0

* Combine the two runs into the differential loop gain
*
* With V the pin voltage and I the current of VT, Tian's return ratio is
* T = M / (1 - M) with M = 2 (I1 V2 - V1 I2) + V1 + I2. The circuit is
* symmetric, so the halved P minus N readings of a P = +1, N = -1
* injection give the differential loop alone, while the common-mode loops
* stay closed. Its phase is near 0 at low frequency for negative feedback.
let v1 = {$voltage_run}.v1
let i1 = {$voltage_run}.i1
let tian = 2 * (i1 * v2 - v1 * i2) + v1 + i2
let loop = tian / (1 - tian)
let loop_10hz = mag(loop[0])
let gain_db = 20 * log10(loop_10hz * (1 + r2 / r1))

* Refuse a circuit that is not a working differential loop
*
* A comparison with a missing vector is false, so each test names the good
* case and refuses in its else branch.
let residue = {$voltage_run}.residue
if residue < 0.1
else
  echo Error: opamp ac: the outputs answer a differential injection with a common mode
  quit 1
end
if real(loop[0]) > 0
else
  echo Error: opamp ac: the loop is not negative feedback at 10 Hz
  quit 1
end
if loop_10hz > 1
else
  echo Error: opamp ac: no loop gain above 1 at 10 Hz
  quit 1
end

* Measure the closed-loop bandwidth without the probes
alter @VSP[acmag] = 0.5
alter @VSN[acmag] = 0.5
alter @VSN[acphase] = 180
ac dec 50 10 1g
let closed_db = db((v(outp) - v(outn)) / (v(sp) - v(sn)))
let bw_target = closed_db[0] - 3
meas ac bw_hz when closed_db=$&bw_target fall=1
let bw_mhz = bw_hz / 1e6
set closed_run = $curplot

* Print the figures with the loop's plot current for the margin script
setplot $current_run
let bw_mhz = {$closed_run}.bw_mhz
let vocm_err_mv = {$op_plot}.vocm_err_mv
let idd_ma = {$op_plot}.idd_ma
echo opamp ac: gain-of-2 inverting with R1 of $&r1 Ohm and R2 of $&r2 Ohm
print gain_db bw_mhz vocm_err_mv idd_ma
source $ROOT/benches/lib/margin.spice

* Write the loop gain and the closed-loop gain for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop
setplot $closed_run
let closed = (v(outp) - v(outn)) / (v(sp) - v(sn))
wrdata closed.txt closed
.endc
.end
