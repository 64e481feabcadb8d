* Offset of the reference pMOS common-centroid pair
*
* Both drains are held at vdrain and the tail carries itail. The gate of B
* is swept about the common mode, and the offset is the gate difference
* at which both drain currents are equal. sigma_pred_uv is the offset
* sigma that the threshold mismatch of 12 mV um gives for two devices of
* nf fingers of w by l, and vos_norm is the offset in units of it.

.param vcm=1.2 vdrain=0.8 itail=80u
.param avt=12m w=5 l=2 nf=16
.param sigma_pred={sqrt(2) * avt / sqrt(w * l * nf)}
.csparam sigma_pred={sigma_pred}
.csparam itail={itail}

VDD vdd 0 {vdd}
ITAIL vdd s {itail}
VCM cm 0 {vcm}
VGA ga cm 0
VGB gb cm 0
VDA da 0 {vdrain}
VDB db 0 {vdrain}
XDUT da db ga gb s vdd vt_pair_p_w5_l2_f16_r2

.control
* Sweep wide enough for a mismatch sample, then close in on the crossing
dc VGB -50m 50m 1m
let idiff = i(vda) - i(vdb)
let vdiff = v(gb) - v(cm)
meas dc vos_coarse find vdiff when idiff=0
let low = vos_coarse - 2m
let high = vos_coarse + 2m
dc VGB $&low $&high 10u
let idiff = i(vda) - i(vdb)
let vdiff = v(gb) - v(cm)
meas dc vos find vdiff when idiff=0
meas dc vsource find v(s) when idiff=0
let vos_uv = abs(vos) * 1e6
let vos_signed_uv = vos * 1e6
let sigma_pred_uv = sigma_pred * 1e6
let vos_norm = vos / sigma_pred
let itail_ua = itail * 1e6
echo pair: vt_pair_p_w5_l2_f16_r2 with a tail of 80 uA and inputs at 1.2 V and drains held at 0.8 V
print vos_uv vos_signed_uv vos_norm sigma_pred_uv vsource itail_ua
.endc
.end
