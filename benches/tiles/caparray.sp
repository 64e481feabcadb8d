* Capacitance ratio of the reference 1:4 MIM array
*
* Two copies of the array are driven, one on the top plate of A and one on
* the top plate of B. Every other plate and the ring sit at AC ground, and
* each capacitance is read from the current out of its own bottom plate,
* so only the capacitance between the plates of that capacitor counts.

.param vbias={vdd / 2} freq=1meg
.csparam freq={freq}

VDD vdd 0 {vdd}
VAT at1 0 dc {vbias} ac 1
VAB ab1 0 0
VBT1 bt1 0 0
VBB1 bb1 0 0
XA at1 ab1 bt1 bb1 0 vt_caparray_s10_u2x8
VAT2 at2 0 0
VAB2 ab2 0 0
VBT bt2 0 dc {vbias} ac 1
VBB bb2 0 0
XB at2 ab2 bt2 bb2 0 vt_caparray_s10_u2x8

.control
ac lin 1 $&freq $&freq
let c_a_ff = abs(i(vab)) / (2 * pi * freq) * 1e15
let c_b_ff = abs(i(vbb)) / (2 * pi * freq) * 1e15
let ratio = c_b_ff / c_a_ff
let ratio_err_pct = abs(ratio / 4 - 1) * 100
let ratio_err_signed_pct = (ratio / 4 - 1) * 100
echo caparray: vt_caparray_s10_u2x8 at 1 MHz between the plates of A (2 units) and of B (8 units)
print c_a_ff c_b_ff ratio ratio_err_pct ratio_err_signed_pct
.endc
.end
