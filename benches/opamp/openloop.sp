* Op-amp open-loop bench
*
* The test circuit is that of the ac bench, with the loop broken at the pins
* as in the inductor-capacitor loop bench. LF closes the loop at DC and
* opens it at AC, and CX drives each pin from the test source VX, +1/2 on
* the P side and -1/2 on the N side. The open-loop gain is the differential
* output over the differential pin voltage, with the output loaded by RL,
* CL and R2 in series with R1.

.param r1=10k r2=20k iref=8u
.param vcm=1.2 rload=5k cload=8p
.param lbreak=1g cinject=1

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

* Loop break and injection
LFP jp inp {lbreak}
LFN jn inn {lbreak}
CXP xp inp {cinject}
CXN xn inn {cinject}
VXP xp 0 dc 0 ac 0.5
VXN xn 0 dc 0 ac 0.5 180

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
  echo Error: opamp openloop: no operating point
  quit 1
end
let out_cm_mv = (v(outp) + v(outn)) / 2 * 1e3
let idd_ma = -i(vdd) * 1e3
set op_plot = $curplot

* Sweep 10 Hz to 1 GHz at 20 points a decade, exactly 161 points
ac dec 20 10 1g
let open_gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let open_db = db(open_gain)
let residue = mag(v(outp)[0] + v(outn)[0]) / mag(v(outp)[0] - v(outn)[0])

* Refuse an op-amp that is not a working differential amplifier
*
* A comparison with a missing vector is false, so each test names the good
* case and refuses in its else branch.
if residue < 0.1
else
  echo Error: opamp openloop: the outputs answer a differential input with a common mode
  quit 1
end
if real(open_gain[0]) > 1
else
  echo Error: opamp openloop: no non-inverting gain above 1 at 10 Hz
  quit 1
end

* Find the unity-gain frequency and the phase there
meas ac unity_hz when open_db=0 fall=1
let ugf_mhz = unity_hz / 1e6
let open_deg = 180 / pi * cph(open_gain)
meas ac unity_deg find open_deg at=$&unity_hz
let ol_gain_db = open_db[0]

* Print the figures
let out_cm_mv = {$op_plot}.out_cm_mv
let idd_ma = {$op_plot}.idd_ma
echo opamp openloop: gain-of-2 inverting with the loop broken at the pins
print ol_gain_db ugf_mhz out_cm_mv idd_ma
.endc
.end
