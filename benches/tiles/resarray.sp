* Resistance ratio of the reference 1:2 res_high_po array
*
* RA and RB are joined in series and carry the same current, so every
* segment drops the same voltage and the voltage coefficient cancels in
* the ratio.

.param itest=20u
.csparam itest={itest}

VDD vdd 0 {vdd}
ITEST vdd ap {itest}
VLINK an bp 0
VEND bn 0 0
XDUT ap an bp bn 0 vt_resarray_w1p41_l4_u2x4

.control
op
let r_a_ohm = (v(ap) - v(an)) / itest
let r_b_ohm = (v(bp) - v(bn)) / itest
let ratio = r_b_ohm / r_a_ohm
let ratio_err_pct = abs(ratio / 2 - 1) * 100
let ratio_err_signed_pct = (ratio / 2 - 1) * 100
echo resarray: vt_resarray_w1p41_l4_u2x4 with RA (2 segments) and RB (4 segments) in series at 20 uA
print r_a_ohm r_b_ohm ratio ratio_err_pct ratio_err_signed_pct
.endc
.end
