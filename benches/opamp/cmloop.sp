* Op-amp common-mode loop bench
*
* benches/opamp/cmloop.tcl fills in this template once for each loop,
* replacing $HEADER, $NETLIST, $ROOT and $LOOP as text. $NETLIST holds the
* op-amp broken by tools/loopbreak.tcl, whose two last ports are the moved
* gates and the net that drove them. A Tian probe (Tian et al., "Striving
* for small-signal stability", IEEE Circuits and Devices, 2001) joins them,
* VT from the gates to the net and IT into the gates. The test circuit is
* that of the ac bench, with no signal at the inputs.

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

* Tian probe at the break
VT gates net dc 0 ac 0
IT 0 gates dc 0 ac 0

XDUT inp inn outp outn vocm iref vdd vss gates net opamp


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
  echo Error: opamp cmloop $LOOP: no operating point
  quit 1
end

* Inject a test voltage
alter @VT[acmag] = 1
ac dec 50 10 1g
set voltage_run = $curplot
let v1 = v(gates)
let i1 = i(vt)
alter @VT[acmag] = 0

* Inject a test current
alter @IT[acmag] = 1
ac dec 50 10 1g
let v2 = v(gates)
let i2 = i(vt)
alter @IT[acmag] = 0

* Combine the two runs into the loop gain
*
* With V the gate voltage and I the current of VT, the return ratio is
* T = M / (1 - M) with M = 2 (I1 V2 - V1 I2) + V1 + I2, as in the ac
* bench. Its phase is near 0 at low frequency for negative feedback.
let v1 = {$voltage_run}.v1
let i1 = {$voltage_run}.i1
let tian = 2 * (i1 * v2 - v1 * i2) + v1 + i2
let loop = tian / (1 - tian)
let gain_db = db(loop[0])
let phase_deg = ph(loop[0]) * 90 / ph(j(1))

* Print the figures of this loop
*
* They are printed ahead of the refusal below, so that a refused loop can
* still be compared with a probe written into the schematic. The runner voids every
* figure of a run that ends in an error.
echo gain$LOOP_db = $&gain_db
echo phase$LOOP_10hz_deg = $&phase_deg
set margin_name = pm$LOOP
source $ROOT/benches/lib/margin.spice

* Write the loop gain for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata loop$LOOP.txt loop

* Refuse a loop that is not negative feedback
*
* A comparison with a missing vector is false, so the test names the good
* case and refuses in its else branch.
if real(loop[0]) > 0
else
  echo Error: opamp cmloop $LOOP: the loop is not negative feedback at 10 Hz
  quit 1
end
.endc
.end
