* Op-amp common-mode loops with probes written into the schematic
*
* benches/opamp/cmloop_compare.tcl fills in this template, replacing
* $HEADER, $NETLIST and $ROOT as text. $NETLIST holds a copy of the op-amp
* schematic rewired by benches/opamp/cmloop_direct.sed, with the gates of M3
* and M4 on GATES1 and the gate of M15 on GATES2. A Tian probe joins each
* to the net that drove it, VT from the gates to the net and IT into the
* gates, and the two loops are measured in turn. The test circuit is that
* of the ac bench, with no signal at the inputs.

.include "$HEADER"
.include "$NETLIST"

.param r1=10k r2=20k iref=8u
.param vcm=1.2 rload=5k cload=8p

* Supplies and references
VDD vdd 0 {vdd}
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

* Tian probes at the gates of M3, M4 and M15
VT1 gates1 cmfb1 dc 0 ac 0
IT1 0 gates1 dc 0 ac 0
VT2 gates2 sense dc 0 ac 0
IT2 0 gates2 dc 0 ac 0

XDUT inp inn outp outn vocm iref vdd vss gates1 cmfb1 gates2 sense opamp

.control
set noaskquit

* Solve the operating point
op
let op_points = 0
let op_points = length(v(outp))
if op_points eq 0
  echo Error: opamp cmloop_direct: no operating point
  quit 1
end

* Measure the first-stage loop
alter @VT1[acmag] = 1
ac dec 50 10 1g
set voltage_run = $curplot
let v1 = v(gates1)
let i1 = i(vt1)
alter @VT1[acmag] = 0
alter @IT1[acmag] = 1
ac dec 50 10 1g
let v2 = v(gates1)
let i2 = i(vt1)
alter @IT1[acmag] = 0
let v1 = {$voltage_run}.v1
let i1 = {$voltage_run}.i1
let tian = 2 * (i1 * v2 - v1 * i2) + v1 + i2
let loop = tian / (1 - tian)
let gain_db = db(loop[0])
let phase_deg = ph(loop[0]) * 90 / ph(j(1))
echo gain1_db = $&gain_db
echo phase1_10hz_deg = $&phase_deg
set margin_name = pm1
source $ROOT/benches/lib/margin.spice

* Measure the second-stage loop
alter @VT2[acmag] = 1
ac dec 50 10 1g
set voltage_run = $curplot
let v1 = v(gates2)
let i1 = i(vt2)
alter @VT2[acmag] = 0
alter @IT2[acmag] = 1
ac dec 50 10 1g
let v2 = v(gates2)
let i2 = i(vt2)
alter @IT2[acmag] = 0
let v1 = {$voltage_run}.v1
let i1 = {$voltage_run}.i1
let tian = 2 * (i1 * v2 - v1 * i2) + v1 + i2
let loop = tian / (1 - tian)
let gain_db = db(loop[0])
let phase_deg = ph(loop[0]) * 90 / ph(j(1))
echo gain2_db = $&gain_db
echo phase2_10hz_deg = $&phase_deg
set margin_name = pm2
source $ROOT/benches/lib/margin.spice
.endc
.end
