* T-switch on-resistance bench
*
* One T-switch is driven on with its gates at the supply rails. The line
* source sweeps A over the input common-mode range, and VY holds Y one
* probe step below A, so the current through VY gives the on-resistance at
* each line voltage. ron_ohm is the largest over the sweep, and ron_at_v is
* the line voltage where it occurs.

.param probe=1m
.csparam probe={probe}

* Supplies and gate drives
VDD vdd 0 {vdd}
VSS vss 0 0
VON on 0 {vdd}
VONB onb 0 0

* Line source and probe step
VLINE a 0 0.7
VY y a {-probe}

XDUT a y on onb vdd vss tswitch

.control
set noaskquit

* Sweep the line in 21 points
*
* A failed sweep leaves no vector behind, so the count of swept points is
* checked before any figure is printed.
dc VLINE 0.7 1.7 0.05
let points = 0
let points = length(v(a))
if points ne 21
  echo Error: mux ron: the sweep holds $&points points, not 21
  quit 1
end

* Measure the largest on-resistance
let ron = probe / abs(i(VY))
let ron_worst = vecmax(ron)
let ron_at = vecmax(v(a) * (ron ge ron_worst))
echo ron_ohm = $&ron_worst
echo ron_at_v = $&ron_at
.endc
.end
