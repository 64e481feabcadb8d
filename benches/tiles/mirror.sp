* Current ratio of the reference 1:4 nMOS mirror
*
* The diode device A takes iin through its drain, which is tied to the
* common gate. The output B is held at the diode voltage by a unity-gain
* source, so both devices see the same drain voltage.

.param iin=10u
.csparam iin={iin}

VDD vdd 0 {vdd}
IIN vdd da {iin}
VTIE da g 0
VS s 0 0
VB b 0 0
EOUT force 0 da 0 1
VOUT force db 0
XDUT da db g s b vt_mirror_n_w5_l2_u1x4_r1

.control
op
let ratio = i(vout) / iin
let ratio_err_pct = abs(ratio / 4 - 1) * 100
let ratio_err_signed_pct = (ratio / 4 - 1) * 100
let vdiode = v(da)
let iin_ua = iin * 1e6
echo mirror: vt_mirror_n_w5_l2_u1x4_r1 with 10 uA into the diode A and the output B held at the diode voltage
print ratio ratio_err_pct ratio_err_signed_pct vdiode iin_ua
.endc
.end
