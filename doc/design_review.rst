Design review findings
======================

This document holds the findings raised on the vinca-tiles plan, and for each one the test or run that covers it.
The tests named here run under ``make test`` unless a row says that they are not built yet.
The op-amp figures quoted here were printed at commit f954f6e, those of the sizing script by ``make sizes`` and those of the benches by ``signoff run signoff/opamp.toml``, unless a row names another run.

Findings of the first review
----------------------------

The rows follow the findings table of *Design review of the vinca-tiles plan*, in its order.
No requirement or limit was eased to close any of them.

.. list-table::
   :header-rows: 1
   :widths: 3 22 7 30 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Dummies short the pairs. With single fingers in A B B A, an end dummy tied to the rail shares a drain strip and puts a first-stage output on VDD.
       A pair of one finger or of an odd count has no common centroid, and a 1:4 mirror drawn B B A B B leaves A without a drain.
     - high
     - Devices are built from two-finger units (source, drain, source), so every row ends on a source strip.
       The gate, source and drain of a dummy are tied to the source net that it shares.
       A pair device must have a multiple of 4 fingers and a mirror must be drawn as 2a:2b fingers.
       The generator refuses any other size with one line that names the parameter and the rule, and writes no cell.
     - tests/place.test refuses pairs of 1, 3 and 6 fingers a device, W and L just under the kit minimum, a non-numeric size, a ring around an empty or negative box, and the kit nokit.
       It accepts W and L exactly at the minimum.
       tests/netlist.test compares the finger count, W and L of written pair netlists with values worked out in the test.
       tests/generate.test checks that the command-line generators refuse a bad size with one line and write neither a netlist nor a Magic layout.
       ``make test`` runs ``signoff run signoff/tiles.toml``, whose lvs check compares the devices of every catalogue pair with its generated netlist.
       These pairs are the smallest nMOS and pMOS pairs of 4 fingers a device and the 16-finger pairs.
       LVS drops the end dummies as shorted devices, so their count and their net are checked by the layout check instead.
       A mirror of a:b units is drawn as 2a:2b fingers, each row a palindrome of two-finger units with the odd-count device in the centre.
       tests/mirror.test refuses a one-finger (half-unit) diode, two odd unit counts in one row, an odd count in two rows, a ratio that is not whole, and W and L just under the kit minimum, and compares the finger counts of the 1:4 and 8:8 mirror netlists with counts worked out in the test.
       The lvs check of ``signoff run signoff/tiles.toml`` covers the 1:4 nMOS mirror (2:8 fingers) and the other catalogue mirrors.
       ``make test`` runs tools/layoutcheck.tcl on every catalogue cell, and it fails a row that does not end in a dummy at both sides ("missing dummy"), a tied-off end device that shares a strip with a drain ("dummy on drain") and a dummy on any net but the source net ("dummy net").
       tests/layoutcheck.test holds a case of each, the dummy on a drain strip included.
       The planted fault deleted_dummy (tests/faults/deleted_dummy.patch) leaves out the right end dummy of every pair and mirror row, and ``signoff run signoff/tiles.toml`` checks that ``make layout-check`` then fails with "missing dummy".
       LVS of the op-amp input pair waits for the op-amp layout (opamp/layout).
   * - 2
     - The layout check gates nothing. It ran only as the command of the three planted faults.
       While those faults are pending, or for a cell that no fault names, a resistor array drawn D A B D (centroids one pitch apart) passes DRC, LVS and extraction, and CI stays green.
     - high
     - ``make test`` runs the layout check on every catalogue cell and on every primitive instance in the op-amp and the multiplexer.
       It fails on any error, whatever the pending list holds.
     - ``make test`` runs ``make layout-check``, which checks the finger counts, sizes, centroids, end dummies and guard ring of every catalogue cell with tools/layoutcheck.tcl, and fails on any error whatever signoff/pending holds.
       tests/catalogue.test checks that the catalogue and signoff/tiles.toml list the same cells, so no catalogue cell is left out of either.
       The planted fault unmirrored_res_array (tests/faults/unmirrored_res_array.patch) draws every resistor array with its half row repeated instead of mirrored, so the 2:2 array becomes D A B A B D with the centroids one pitch apart.
       ``signoff run signoff/tiles.toml`` applies it to a copy and checks that ``make layout-check`` fails with "off-centre".
       The faults off_centre_finger and broken_ring are caught the same way, with "off-centre" and "open ring".
       tools/blockcheck.tcl runs the same checks on every primitive instance inside the op-amp, and ``make layout-check`` runs it after the catalogue cells.
       tests/blockcheck.test runs it on a stand-in top cell of catalogue cells, and ``make layout-check`` runs it on the op-amp layout that blocks/opamp/layout.tcl draws.
       The planted fault off_centre_input_pair (tests/cases/opamp/off_centre_input_pair.patch) draws the input pair one grid step right of the op-amp's axis, and ``signoff run signoff/opamp.toml`` checks that ``make layout-check`` fails on it with "off-centre".
       The check inside the multiplexer is not built yet (mux/layout).
   * - 3
     - Offset budget on the limit. The starting sizes of the plan predicted an offset sigma at or above the 2 mV row.
       A 40-sample sigma spreads by about 11 %, so such a design fails the row about half the time even with fixed seeds.
       A planted cut of one input finger moved the offset too little to be caught except by chance.
     - high
     - The predicted sigma of pair and loads together must be 1.6 mV or less.
       The nMOS loads run at 0.35 V overdrive or more with 100 um2 or more a device, and the sizing script prints the share of each device.
       The cut_input_device fault removes a quarter of the fingers of M1.
     - blocks/opamp/sizing.tcl predicts the offset sigma at tt with the share of each device, from the gate-voltage sigma of the input pair, the loads and the drivers in blocks/opamp/devices.tcl.
       Those sigmas come from 200 fixed-seed Monte Carlo samples of each pair at the drawn size and its own bias, so the voff share of the nMOS loads is in them.
       At the committed sizes the script predicts 0.98 mV (input pair 0.91, loads 0.36 and drivers 0.005 mV), and tests/opamp_sizing.test fails when any budget line of the script, this one included, is missed.
       benches/opamp/offset.sp prints the offset as the source at INP that gives the measured output, and signoff runs it on 40 mismatch samples at tt and 3.0 V.
       On the schematic the 40 samples gave a sigma of 1.08 mV, 10 % above the script and under 1.6 mV (see Offset and noise below).
       tests/opamp_offset.test runs the bench on behavioural op-amps with offsets of 6.0 and 6.01 mV of each sign, and with loop gains of 10.1 and 9.9, the second of which it must refuse.
       The cut_input_device fault is not built yet (opamp/fault-cut-input-device), and it must bring offset_yield to 0.5 or less.
   * - 4
     - The loop breaker opens the CMFB diode. Moving every gate on a control net also moves the gate of the diode-connected device that makes the net.
       The broken netlist then reports a loop gain and margin unrelated to the real loop, with an error whose sign depends on the sizes, so the row can pass or fail whatever the real loop does.
     - high
     - The second-stage loop is broken at the sense node, where the Rs midpoint meets the gate of the CMFB pair.
       tools/loopbreak.tcl moves only the gates of devices whose drain and source are both off the net and its extracted pieces (NET__*), and stops with a named error otherwise.
     - tests/loopbreak.test breaks a control net made by a diode-connected device, where the diode and a follower stay whole while the loads move, and an extracted net in pieces, where a diode whose drain is on a piece stays whole.
       Twenty garbled variants, a missing net and a net with no movable gate must each fail with their named error.
       On the schematic the tool moves the 16 gates of M3 and M4 and keeps the 8 devices of M13 at CMFB1, and moves the 8 gates of M15 at SENSE.
       ``make cmloop-compare`` runs the cmloop bench and Tian probes written directly into a copy of the schematic (benches/opamp/cmloop_direct.sed) at tt, and fails when a gain differs by more than 1 dB or a phase by more than 3 degrees.
       At tt and 27 C both gave 55.019 dB and 72.237 degrees for the first-stage loop, and 23.076 dB and 87.398 degrees for the second.
       signoff holds cm1_phase_margin/schematic and cm2_phase_margin/schematic to 45 degrees at the nine conditions, and their lowest values are 65.7 and 81.2 degrees (both at ff).
       The first cmloop runs found the first-stage loop's return ratio at -180 degrees at 10 Hz, which the sizes were changed to remove (see The first-stage loop and the input common mode below).
   * - 5
     - Phase margin read on the phase wrap. With Rz1 open, the loop crosses 0 dB with its unwrapped phase just past -180 degrees.
       A margin read as 180 degrees plus the wrapped phase is then close to 360 degrees, and the open_zero_resistor fault, or a truly unstable corner, passes.
     - medium
     - Every margin is the lowest over all 0 dB crossings of the phase unwrapped from 10 Hz, and it is printed negative when the loop is unstable.
       The measurement is one ngspice script that every loop bench includes.
     - benches/lib/margin.spice unwraps the phase of the loop from 10 Hz, takes the lowest margin over every 0 dB crossing and prints it negative for an unstable loop.
       tests/margin.test feeds it synthetic loops of +60 and -10 degrees, two crossings in both orders, and a loop that never crosses 0 dB, which must fail.
       The ac bench and the inductor-capacitor loop bench include it, and tests/opamp_ac.test runs both on behavioural op-amps whose margins are known in closed form, one of them at 41 degrees.
       The open_zero_resistor fault waits for the layout (opamp/fault-open-zero-resistor), and its run must show pm_deg under 50.
   * - 6
     - RC extraction of cells with no MOS. The locked limits ask for RC extraction of every cell, and Magic's resistance extraction can fail on cells that hold no MOS (the MIM arrays, the resistor arrays and bare rings).
       A crash fails pex and leaves cap_ratio and res_ratio unmeasured.
     - medium
     - ``signoff extract`` is tried on the smallest and largest MIM array, one resistor array and a bare ring before unit and segment sizes are fixed.
       A cell on which it fails gets "c" extraction in signoff/tiles.toml under a pending row whose reason starts with 'tool:' and says what was seen.
       Its series links are then drawn in wide metal, and its ratio row is measured on that netlist.
     - ``signoff extract`` was run on two bare rings, on the smallest and largest MIM array and on the smallest and largest resistor array before their sizes were fixed, and it finished without error on every one (see Extraction of cells with no MOS below).
       No cell needed "c" extraction, so no 'tool:' row was added for pex.
       ``signoff run signoff/tiles.toml`` passes pex on every catalogue cell.
   * - 7
     - The gain budget leaves out loads. The gain formula of the plan did not count R1 + R2, the CMFB sense resistors Rs (whose midpoint is a differential virtual ground) or the output resistances of M5 to M8.
       With these counted at ss and 100 C, the second stage falls short and the total drops under the 60 dB row, while the formula still showed margin.
     - medium
     - The sizing script counts RL, R1 + R2, Rs and the output resistances of M5 to M8 at ss, 100 C and 3.0 V.
       Each Rs is 50 kOhm or more, and the first stage gives 43 dB or more at that corner (finding 10).
     - blocks/opamp/sizing.tcl counts RL, R1 + R2, Rs (about 93 kOhm a side) and the output resistances of M5 to M8 in the second stage.
       At ss, 100 C and 3.0 V it predicts 43.1 dB from the first stage, 21.0 dB from the second and 64.1 dB in all.
       The ac bench on the schematic gave 62.8 dB there, which is 1.3 dB under the script, so the comparison within 1 dB is not met.
       The difference lies in the loads, whose output conductance on the bench is 1.6 times the script's (see Comparisons with simulation below).
       The lowest gain of the nine conditions is 62.4 dB (ff, 100 C), which meets the 62 dB of the budget and the 60 dB of the row.
   * - 8
     - Noise over 20 nV/rtHz from the first stage. With the first-stage current of the plan and nMOS loads the same size as the pair, the first stage alone exceeds the stretch limit at 10 MHz, and more so at 100 C.
     - medium (stretch row)
     - The gm of M1 and M2 is near 450 uS (tail near 80 uA, IREF near 8 uA), the load gm is at most half of it, and Cc is scaled to hold the bandwidth.
       Noise is referred to the op-amp pins, and the share of R1 and R2 is printed apart.
     - gm1 is 537 uS at tt and 471 uS at ss and 100 C, and gm3/gm1 is 0.35 or less.
       blocks/opamp/sizing.tcl prints the input-referred noise at 10 MHz with the share of each device, and that of R1 and R2 apart.
       At ss and 100 C it predicts 11.7 nV/rtHz from the op-amp (M1 and M2 7.0, M3 and M4 6.4 nV/rtHz) and 16.6 nV/rtHz from R1 and R2.
       benches/opamp/noise.sp and benches/opamp/noise.tcl print the noise referred to the op-amp pins at 10 MHz, with the share of each op-amp instance and that of R1 and R2 apart.
       On the schematic they gave 9.8 nV/rtHz at tt and 100 C, and 10.0 nV/rtHz at ss and 100 C, the highest of the nine conditions (see Offset and noise below).
       The shares of the op-amp's instances add up to vn_nv within 0.1 % at every condition, and the script refuses a run in which they are more than 20 % apart.
       tests/opamp_noise.test runs the script on spectra of known floor and corner, and the bench on behavioural op-amps whose noise is known in closed form.
   * - 9
     - CI over 60 minutes on 2 cores. Running every row at 27 conditions, with the planted faults, needs far more ngspice runs than the budget allows, and a 2-core machine runs past 60 minutes.
     - medium
     - The binding rows pair each process corner with its own supply (tt at 3.3 V, ss at 3.0 V, ff at 3.6 V) at 0, 27 and 100 C.
       The other supply crossings move to the crossings run outside CI, and transient stretch rows run at 27 C for 400 ns.
     - .ci/run prints the time of each step, so you can read the budget from any CI log.
       CI must end within 60 minutes on 8 cores and on 2 cores.
       With the tile library of 27 catalogue cells and its benches, .ci/run under ``taskset -c 0,1`` (two cores) on a clean clone of commit 5c6773e took 12 s for ``make`` and 177 s for ``make test``, of which ``signoff run signoff/tiles.toml`` took 132 s.
       On all 8 cores, .ci/run on a clean clone of the same commit took 4 s for ``make`` and 107 s for ``make test``, of which the sign-off took 51 s.
       With the op-amp's ac bench added, .ci/run under ``taskset -c 0,1`` on a clean clone of commit 579f431 took 11 s for ``make`` and 243 s for ``make test``, of which ``signoff run signoff/tiles.toml`` took 146 s and ``signoff run signoff/opamp.toml`` 23 s.
       On all 8 cores, .ci/run on a clean clone of commit b283fff took 3 s for ``make`` and 117 s for ``make test``, of which the two sign-offs took 41 s and 9 s.
       With the offset bench (40 samples) and the noise bench (12 runs) added at commit 3bf8af7, ``signoff run signoff/opamp.toml`` took 24 s on 8 cores and 80 s under ``taskset -c 0,1``, run in the working tree rather than a clean clone.
       With every op-amp bench and the two faults of the sizes, .ci/run under ``taskset -c 0,1`` on a clean clone of commit f954f6e took 12 s for ``make`` and 506 s for ``make test``, of which the Tcl tests took 90 s, ``signoff run signoff/tiles.toml`` 161 s and ``signoff run signoff/opamp.toml`` 249 s.
       On all 8 cores, .ci/run on a clean clone of commit eb16b6a, which differs from f954f6e only in documents and a comment, took 4 s for ``make`` and 221 s for ``make test``, of which the two sign-offs took 60 s and 69 s.
       The op-amp's sign-off thus takes about 4 minutes of its 30-minute share on 2 cores and about 1 minute of its 12 minutes on 8, before the layout, its extraction and the two faults of the layout exist.
       With the op-amp's layout, its RC extraction, its LEF and all five faults, .ci/run under ``taskset -c 0,1`` on a clean clone of commit 64b6b57 took 40 min 25 s: 21 s for ``make`` and 2404 s for ``make test``, of which the Tcl tests took 223 s, the layout check 113 s, ``signoff run signoff/tiles.toml`` 327 s and ``signoff run signoff/opamp.toml`` 1741 s.
       On 8 cores, .ci/run on a clean clone of commit 0549bf2, which differs from 64b6b57 in the LEF's pin directions and in documents, took 27 min 44 s: 8 s for ``make`` and 1656 s for ``make test`` (Tcl tests 176 s, layout check 82 s, tile sign-off 221 s, op-amp sign-off 1177 s).
       That run shared the machine with other jobs on four of its cores for most of its length, so it reads long; ``signoff run signoff/opamp.toml`` alone took 10 min 53 s on the same tree with the machine to itself.
       The extracted netlist holds about 24,000 wiring resistors, and every op-amp bench takes several times as long on it as on the schematic: the op-amp's sign-off takes 29 minutes of the 2-core run, over the 25 minutes that the plan gave it, and the whole run stays 19 minutes inside the hour.
       The noise bench was then made to solve its operating point and AC sweep with KLU and to switch to the sparse solver only for its noise analyses, which cut its CPU time at tt by 28 % with the same figures (README, section Op-amp).
       Neither run cut a condition, a transient or a fault.
       With the noise bench on KLU and the sense capacitors removed (see The sense capacitors below), .ci/run under ``taskset -c 0,1`` on a clean clone of commit 4946ca3 took 33 min 31 s: 14 s for ``make`` and 1997 s for ``make test``, of which the Tcl tests took 150 s, the layout check 78 s, the tile sign-off 324 s and the op-amp sign-off 1445 s.
       On 8 cores, with the machine to itself, .ci/run on a clean clone of commit 0e38153, whose tests and design are those of 4946ca3, took 17 min 15 s: 8 s for ``make`` and 1026 s for ``make test`` (Tcl tests 192 s, layout check 94 s, tile sign-off 227 s, op-amp sign-off 513 s).
       The op-amp's sign-off thus takes 24 minutes of the 2-core run, inside the 25 minutes that the plan gives it, and the run ends 26 minutes inside the hour, which leaves the multiplexer its 8 minutes.
       ``signoff run signoff/mux.toml``, added later with the T-switch's on-resistance bench alone, takes about 2 s.

Extraction of cells with no MOS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff extract signoff/tiles.toml vt_ring_p_x10_y6 vt_ring_n_x37p3_y12p55 vt_pair_n_w5_l2_f16_r2`` was run on a scratch copy of the project, whose signoff/tiles.toml also named these three cells with ``parasitics = "rc"``, the setting that the locked limits give every cell.
It wrote all three netlists and exited with status 0.
For the pair, signoff ran a resistance extraction (an ``rc`` folder of its own, 482 resistors in the netlist).
For the two rings, its Magic script held ``extract no resistance``, so only capacitance was extracted, and no message said so.

.. list-table::
   :header-rows: 1

   * - Cell
     - Extracted netlist
   * - vt_ring_p_x10_y6
     - port B and no element, because the p-tap ring is the substrate node
   * - vt_ring_n_x37p3_y12p55
     - port B with one capacitor of 73.6 fF from the n-well to the substrate

A bare ring therefore did not crash the extraction.
It was extracted with capacitance only, and signoff gave no message about it.

The arrays were tried with ``signoff extract signoff/tiles.toml CELL`` under the locked "rc" setting.
For each of them signoff ran Magic's resistance extraction (``extresist all`` in an ``rc`` folder of its own), and each run ended with "SCRIPT FINISHED".

.. list-table::
   :header-rows: 1

   * - Cell
     - R elements
     - C elements
   * - vt_caparray_s2_u2x2
     - 422
     - 20
   * - vt_caparray_s5_u16x16x32
     - 1541
     - 84
   * - vt_resarray_w0p35_l0p51_u2x2
     - 179
     - 64
   * - vt_resarray_w0p69_l6_u4x8x12
     - 725
     - 375

The resistor runs log two warnings, "device missing 1 terminal; connecting remainder to node B", one for each dummy segment, whose ends are both on B.
The series links are drawn as 0.6 um metal2 tracks all the same.

LVS of a bare ring
~~~~~~~~~~~~~~~~~~

A guard ring on its own holds no device, and ``signoff run`` stops its lvs check on such a cell with "the schematic holds no device".
The four catalogue rings stay open under the 'tool:' row tiles:lvs:vt_ring_* in signoff/pending.
``make ring-check`` stands in for that check.
It flattens each ring in Magic, extracts it, and runs ``tclsh tools/ringnet.tcl CELL FILE.ext``, which takes the kind and the inner box from the cell name.
A p-tap ring must be the substrate node B with no other node, and an n-tap ring must be exactly one node B, apart from the substrate.
B must have its port record, and the tap must have the area (W + 2t)(H + 2t) - W H and the perimeter 2(W + 2t) + 2(H + 2t) + 2W + 2H of the named ring, with t = 0.41 um.
The check reads them from the tap's resist class, the seventh (n-tap) or eighth (p-tap) of the 24 classes of the ngspice extract style of sky130A.tech.
Any device, unknown record, name that is not a ring's, other kit name, other class count, or file cut short (a last line without newline, a missing header or substrate record, a node record with too few values) fails.
tests/ringnet.test covers each of these failures with a case in tests/cases/ringnet, and builds an n-tap ring with tests/faults/ring_without_label.patch applied to a copy of tile/, which the check must refuse.
Whether the ring is one closed loop, with metal1 and contacts at most 5 um apart, is judged by the layout check (``make layout-check``), which tests/layoutcheck.test covers with a ring cut by one grid step and with contact gaps just over and just under 5 um.

Corrections after the tile library
----------------------------------

*Design review of the vinca-tiles plan*, section Corrections after the tile library, adds findings 10 to 15.
They follow here in its order, and no requirement or limit was eased to close them.

.. list-table::
   :header-rows: 1
   :widths: 3 22 7 30 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The first-stage gain budget was out of reach. At 40 uA a side, ss, 100 C and 3.0 V, a first cut gave 42.0 dB in the first stage with the pair at L = 1 um and 43.7 dB at L = 2 um, against a budget of 44 dB.
     - medium
     - The stage budgets are 43 dB and 19 dB, 62 dB in all, with the pair at L = 1.5 um or more.
     - The input pair is drawn at L = 1.5 um and the loads at L = 5 um.
       The loads were at L = 8 um until the first-stage common-mode loop asked for more load conductance (see The first-stage loop and the input common mode below), and the pair's gm target was raised from 450 to 470 uS to hold the first-stage budget.
       At ss, 100 C and 3.0 V blocks/opamp/sizing.tcl predicts 43.1 dB from the first stage, 21.0 dB from the second and 64.1 dB in all, and the ac bench on the schematic gave 62.8 dB.
       The first-stage line is met in the script by 0.1 dB, while the bench's total there is 1.3 dB under the script's, so on the bench the first stage gives about 41.8 dB.
       tests/opamp_sizing.test fails when the script misses a budget line.
       signoff holds dc_gain/schematic to 60 dB at every corner, and its lowest value is 62.4 dB (ff, 100 C).
   * - 11
     - The nMOS load offset was understated. The kit puts the nfet_g5v0d10v5 mismatch mostly on voff, so a hand estimate from a vth0 coefficient does not hold for the loads.
     - high
     - Loads at 0.35 to 0.5 V overdrive with gm3 at most 0.4 of gm1, and each device's share taken from Monte Carlo characterisation at its bias.
     - blocks/opamp/characterise.tcl samples each matched pair of the design (input pair, loads, drivers) 200 times with fixed seeds at its drawn size and bias, and the sizing script takes each share from those sigmas.
       The loads (3 um by 5 um, 8 fingers a device, 120 um2) run at 0.40 V overdrive at tt, with gm3/gm1 of 0.34.
       Their gate-voltage sigma is 1.05 mV, which is 0.36 mV referred to the input, and the prediction in all is 0.98 mV.
       Over 40 mismatch samples at tt and 3.0 V the offset bench gave 1.08 mV on the schematic (finding 3).
   * - 12
     - A shrunk tail did not fail bandwidth. Once Cc is minimised, a quarter of the tail leaves the closed-loop bandwidth above 5 MHz.
     - high
     - The sizing script predicts the faulted bandwidth and sets the fault's strength so that it misses the row by 20 % or more at every corner.
     - The script lowers the tail output M0 one unit (2 fingers) at a time from its 16 units and keeps the largest size whose predicted bandwidth is 4 MHz or less at tt, ss and ff.
       Since the tail is drawn in four rows, where every device needs an even unit count, the script now steps two units at a time.
       It chose 2 units, for which it predicts 1.8 to 3.4 MHz.
       A first topology fed M3 and M4 from a fixed 10 uA source besides the CMFB mirror, so below a quarter of the tail the first stage lost its operating point and the bench stopped with no loop gain.
       The fixed source was removed, so every first-stage current now scales with the tail.
       tests/faults/shrunk_tail_mirror.patch sets M0 to 2 units in sizes.tcl, and signoff's faults check rebuilds the schematic with ``make schematic`` and runs the bandwidth row on it.
       It gave 1.7 to 3.4 MHz at the nine conditions, so the fault is caught at every one.
   * - 13
     - The planted sizes were illegal. A quarter cut of an 8-finger M1 leaves 6 fingers, and a 4-unit tail shrunk to a quarter is one unit, which the generator refuses.
     - medium
     - M1, M2 and the tail's output device have a multiple of 16 fingers, and Cc a multiple of 4 units.
     - M1 and M2 have 16 fingers each, M0 has 32 (16 units) and Cc has 12 units a side.
       tests/opamp_sizing.test checks these multiples and that the halved Cc, a pair of three quarters of M1's fingers and the shrunk tail of sizes.tcl are legal primitives.
       The builds of halved_miller_cap (6 units a side) and shrunk_tail_mirror complete in signoff's faults check, which catches both.
       The halved capacitor brings the phase margin to 31.1 to 45.9 degrees at the nine conditions, under the row's 50.
       tests/faults/cut_input_device.patch cuts fingers in the layout only: it deletes 4 of M1's 16 fingers from the input pair that the op-amp's layout draws, so the extracted M1 has 12.
       On the extracted netlist its 40 samples at tt and 3.0 V gave offsets of 20.6 to 24.8 mV and offset_yield 0, against the row's 0.95 (``signoff run signoff/opamp.toml`` on the tree of commit 0549bf2), so the fault is caught.
       tests/faults/open_zero_resistor.patch leaves out the wire to Rz1 in the layout, which gave a phase margin of -14.1 to -8.6 degrees at the nine conditions in the same run.
   * - 14
     - The start-up row could not be listed and was not budgeted.
     - medium
     - The start-up row is in the locked limits with a locked pending row, its bench is bounded by a step count, and its six runs are in the CI budget.
     - benches/opamp/startup.sp ramps VDD from 0 in 1 us with IREF flowing and takes the final values from an operating point at full supply.
       Its transient is 12 us long with a largest step of 5 ns, and its output is 2401 points on a 5 ns grid.
       On the schematic settle_us is 1.19 to 1.33 us at the six conditions of the row.
       Copies of the bench that were not committed showed that a late start fails the row: settle_us rose to about 5.1 us when IREF started 5 us late, and when CMFB1 or CMFB2 was held low for 5 us.
       With CMFB2 held for the whole run, the outputs ended away from the operating point and settle_us read 12, the length of the run.
       One start-up run at ss and 0 C took 9.4 s of wall time under ``signoff sim``, model loading included, so the six runs take about a minute of CPU time.
       signoff/pending keeps opamp:spec:startup only for the layout.
   * - 15
     - With ``layout = ""`` the locked pending rows of drc, lvs, pex, lef and the faults had nothing under them that failed, so signoff failed them.
     - low
     - Those rows are dropped from the project's copy until their check runs, and listed again from the locked list when it fails.
     - signoff/pending no longer holds opamp:drc, opamp:lvs, opamp:pex, opamp:lef or the four opamp:faults rows.
       ``signoff run signoff/opamp.toml`` under ``make test`` ended in SIGNOFF OPEN, with those checks not applicable, until the layout existed.
       With the layout, its LEF and the five faults in place, the same run ends in SIGNOFF PASS, and none of those rows is listed.

Comparisons with simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each figure below was read at commit f954f6e with signoff 1.6c and ngspice 45.
The script's figures are printed by ``make sizes``, and the simulated ones by ``signoff sim signoff/opamp.toml ac --schematic`` and ``make loop-compare``.
The bench's loop gain at 1, 5 and 20 MHz was read from a copy of the ac bench with measure lines added, and the script's from its loop procedure called at those frequencies, neither of which is committed.
The script works on a differential half circuit solved at each frequency, with gm, gds and Cgg from blocks/opamp/devices.tcl and the gate-drain overlap of the kit models.

.. list-table::
   :header-rows: 1

   * - Figure at tt, 27 C, 3.3 V
     - sizing.tcl
     - ac bench
     - Difference
   * - DC gain
     - 66.98 dB
     - 65.68 dB
     - 1.30 dB
   * - GBW, the open-loop gain times frequency at 1 MHz
     - 46.1 MHz (half circuit), 53.1 MHz (gm1 / 2 pi Cc)
     - 46.4 MHz
     - 0.5 % and 14 %
   * - Loop unity-gain frequency
     - 14.41 MHz
     - 14.54 MHz
     - 0.9 %
   * - Phase margin
     - 68.1 degrees
     - 63.9 degrees
     - 4.2 degrees
   * - Supply current
     - 1.494 mA
     - 1.475 mA
     - 1.3 %
   * - DC gain at ss, 100 C, 3.0 V
     - 64.09 dB
     - 62.77 dB
     - 1.32 dB

The DC gain is 1.3 dB under the script at both corners, over the 1 dB that finding 7 asks.
The device table was characterised with a 10 um finger, and the loads are drawn with 3 um fingers at L = 5 um, which the kit models in another bin.
At tt the operating point of the bench gives the loads 0.98 uS of output conductance a device (0.123 uS a finger), where the script takes 0.62 uS, while the input pair agrees within 2 % (2.64 against 2.69 uS).
The gain at the loads' L of 8 um, before the change, agreed within 0.2 dB.
The script was not given a correction for the finger width, so its first-stage budget line reads about 1.3 dB high.
Finding 7's covering run, the script within 1 dB of the ac bench at ss and 100 C, is therefore unmet at 1.32 dB.
A trial that was not committed characterised each device at the finger W and L that the op-amp draws and let the script read its own finger's rows.
It brought the script to 65.71 dB against the bench's 65.69 dB at tt and 27 C, and to 62.75 dB against 62.77 dB at ss and 100 C, with the noise shares at tt within 10 % of the noise bench's and the offset sigma 10 % under the offset bench's.
With those rows the script chose Rz of 14 um instead of 12 um, and it found the committed sizes short of two of its own budget lines at ss and 100 C: 42.1 dB from the first stage against 43 dB, and 0.503 V of load overdrive against 0.5 V.
The schematic's operating point agrees (42.3 dB and 508 mV at M3).
Committing that table needs new sizes, and with them the layout, the faults and every extracted row signed off again, so it was left for a later change.

The half circuit's margin reads high, because its loop phase falls behind the bench's from a few MHz up (by 1.4 degrees at 5 MHz and 5.4 degrees at 20 MHz).
It keeps only the overlap part of each gate-drain capacitance and leaves out the other transcapacitances of the devices.
At the first sizes tried it gave 64.7 degrees where the ac bench gave 59.7, so the script chooses the Miller capacitor on its margin less 5 degrees, and it prints its own margin unchanged.

The Tian probe of the ac bench was compared with the inductor-capacitor loop break of benches/opamp/loop_lc.sp at tt and 27 C.
The probe gave 65.685 dB and 63.852 degrees at 14.540 MHz, and the break gave 65.685 dB and 63.823 degrees at 14.546 MHz, which is within the 2 degrees and 1 dB asked.
The break's correction for the load of the op-amp input on the feedback junction was 18.4 degrees at the crossing, so a break that left the load out would have read about 82 degrees.

Findings of the new-user trial
------------------------------

*Design review of the vinca-tiles plan*, section Corrections after the tile library, reports a new-user trial of the tile library.
It found five faults, each a row of the locked open-items list.
They are fixed as follows, and their rows are gone from signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Item
     - Failing case
     - Fix
     - Covered by
   * - tiles/latch-up-spacing
     - Sizes inside the documented range failed the kit's LU.2 and LU.3 rules (``pair n 30 20 4 1``, ``pair n 30 14 4 1``, ``pair n 100 10 4 1``, ``mirror n 30 20 1:2 1`` and ``pair p 30 20 4 1``), and only signoff's DRC saw it.
     - W is bounded at 20 um a finger, and a larger W is refused with a line that names LU.2 or LU.3.
       A tap strip is drawn between two rows where a row would lie beyond 14.8 um of every tap contact.
     - The catalogue holds the largest W and L of each MOS primitive, nMOS and pMOS, in one and two rows, and the widest two-row pair and mirror without a strip, so signoff's drc holds the edges of the rule on every run.
       tests/taps.test checks the gaps, the reach at W = 20 um and the strip on both sides of each threshold, tests/catalogue.test the edge sizes, and tests/place.test the bound of 20 um in both kinds.
   * - tiles/size-parsing
     - A leading zero was read as octal (``pair n 010 1 4 1`` gave w8), hexadecimal was taken by some primitives (``ring p 0x10 2`` gave x16), and no count or dimension had an upper bound.
     - Every size and count is read as a decimal by one parser in tile/place.tcl, and anything else is refused with one line.
       Counts and dimensions have the bounds of the datasheet, section Primitives.
     - tests/generate.test, place.test, mirror.test, cap.test and res.test hold the octal, hexadecimal, exponent and signed cases for every primitive, and each bound exactly and just past it.
   * - tiles/refused-output
     - A netlist whose output path was a folder exited 0 and left a .partial file.
     - The netlist is written whole or not at all, and every refusal prints one line and leaves no file.
       A missing OUTDIR, VT_SPEC or VT_OUT is named as such.
     - tests/netlist.test and tests/generate.test hold the folder, file and failed-write cases and check that nothing is left, and the unset and empty VT_SPEC and VT_OUT cases in Magic.
   * - tiles/check-inputs
     - The layout check passed a .mag of another cell than its .ext, a .mag cut short and a stale .ext.
       The ring check passed a truncated .ext, an .ext without its port record and a ring of another size.
     - The readers moved into tools/readers.tcl.
       The layout check refuses files that name different cells, a truncated .mag or .ext, a stale .ext, and an .ext, netlist or bare ring of another cell.
       The ring check takes the cell name and holds the tap to its size.
     - tests/layoutcheck.test and tests/ringnet.test hold each case, with the pMOS pair and the rings of the catalogue as committed cases in tests/cases.
       A .mag and .ext of two cells with the same kind of ring and devices that agree in position, count and size would still pass, and no test holds that case.
   * - tiles/custom-cell-flow
     - A custom size could not be drawn, checked and signed off without reading the Makefile, and ``make build/flat/NAME.ext`` failed for a name outside the catalogue.
     - ``make cell SPEC="..."`` draws the cell, runs the layout check and, for a ring, the ring check, and runs signoff's drc, lvs and pex through signoff/cell/tiles.toml.
       ``tclsh tile/generate.tcl spec`` reads any canonical cell name.
     - tests/generate.test runs ``make cell`` on a cell outside the catalogue, on a refused spec and without SPEC, and reads every catalogue name and one other name of each primitive back into its spec.

Cases from a second reading of the plan
---------------------------------------

These cases were found by reading the plan and the locked limits files, and nothing was simulated when they were raised.
Each one applies to the plan as it is written.
The part concerned follows the rule in the table, and the case stays open under the item named in the last column until that part is built and tested.
Of the parts concerned, only the tile benches of case 1 are built so far.

.. list-table::
   :header-rows: 1
   :widths: 3 37 40 20

   * - No.
     - Failing case
     - Rule
     - Covered by, or open item
   * - 1
     - A figure that a row bounds only from above (vocm_err_mv, idd_ma, pair.vos_uv and the three ratio_err_pct figures) passes any error of the wrong sign, however large.
     - These figures are printed as magnitudes, and idd_ma is positive for current drawn from VDD.
       offset.vos_mv and pair.vos_norm stay signed, because their rows take a sigma over the samples.
       Each bench is tested with an error of each sign.
     - The tile benches print pair.vos_uv and the three ratio_err_pct figures as magnitudes, and tests/benches.test adds an error of each sign to each reference netlist and checks that the magnitude is the same.
       The op-amp's ac bench prints vocm_err_mv as a magnitude and idd_ma as the current drawn from VDD, and tests/opamp_ac.test runs it on behavioural op-amps with an output common-mode error of +20 and -20 mV and a supply current of +1.5 and -1.5 mA, and checks that each pair gives the same magnitude.
   * - 2
     - The crossings run takes only the shortest bench of each block.
       A row whose figure comes from another bench is then never tried at the crossings, and a block can fail there unseen.
     - The crossings run (outside CI) runs every bench that a binding row uses.
       For the op-amp these are ac, cmloop and offset, and for the multiplexer the select sweep.
     - opamp/crossings
   * - 3
     - The plan does not order the switch edges of a multiplexer code change.
       If the new path closes before the old one opens, two input pairs are joined through the switches, and a shunt that closes under a conducting series gate pulls an input toward VSS.
       The select sweep holds each code at DC and cannot see either.
     - The multiplexer switches break-before-make.
       The series gates of the old path open, then its shunt closes, then the shunt of the new path opens and its series gates close.
       All 12 code changes are checked in a transient at every corner.
     - mux/t-switch, mux/level-shifter
   * - 4
     - The output of a pMOS-input first stage cannot rise above its tail node, which sits one source-gate voltage over the 1.2 V input.
       Such a stage cannot pull the PMOS pass gate of the LDO above about 2.4 V (an estimate from the threshold and overdrive that the plan assumes).
       At 3.6 V the pass device can therefore never turn off, and the output climbs at light load.
     - The LDO drives the pass gate from a stage whose output reaches VDD, or uses an nMOS-input error amplifier with pMOS loads.
       It must regulate at zero load, ff and 3.6 V.
     - ldo/regulator
   * - 5
     - The analog pad has diodes from the pad to each rail but no clamp from VDD to VSS.
       A strike on the pad with the other rail floating has no designed discharge path.
     - The pad gets a rail clamp.
       It is tested with a human-body pulse of both polarities from the pad to each rail, with the other rail floating.
     - pad/esd-clamps

Offset and noise
~~~~~~~~~~~~~~~~

These figures were read at commit f954f6e with signoff 1.6c and ngspice 45, from ``signoff run signoff/opamp.toml``, unless a paragraph names commit 3bf8af7.

The sizing script predicts an offset sigma of 0.982 mV at tt.
Its gate-voltage sigmas were characterised at tt, 27 C and 3.0 V at the drawn sizes of the pair and the loads, and it refers the loads to the input by gm3/gm1 from its tt column at 3.3 V.
The offset bench at tt and 3.0 V gave a sigma of 1.084 mV over the 40 samples, a mean of -0.095 mV and a largest offset of 2.81 mV, so offset_yield was 1.
That sigma is 10 % above the prediction.

Two checks were run at commit 3bf8af7, on the sizes before the loads were shortened, and were not repeated.
Without mismatch the bench read under 1e-9 mV at every corner and temperature, with loop_dc from 527 (ff, 100 C) to 848 (tt, 0 C).
The sign of vos_mv was checked on an uncommitted copy of the bench with a 5 mV source added in series with INP.
Without mismatch it read 5.0000 mV, and on each of the 40 samples it read the sample's own offset plus 5 mV within 2e-5 mV.

.. list-table::
   :header-rows: 1

   * - Noise at 10 MHz, tt, 27 C, 3.3 V (nV/rtHz)
     - sizing.tcl
     - noise bench
   * - Op-amp in all (vn_nv)
     - 9.60
     - 8.33
   * - M1, M2 (share_m1m2_nv)
     - 5.82
     - 5.94
   * - M3, M4 (share_m3m4_nv)
     - 5.55
     - 5.53
   * - M5, M6 (share_m5m6_nv)
     - 4.41
     - 1.13
   * - M7, M8 (share_m7m8_nv)
     - 2.82
     - 0.72
   * - Rz1, Rz2 (share_rz_nv)
     - not counted
     - 1.33
   * - R1 and R2 (r_share_nv)
     - 14.87
     - 14.87

The script puts the second stage four times higher than the bench, and it leaves out the zero resistors.
Every other instance of the op-amp gives under 0.05 nV/rtHz.
At the nine conditions vn_nv lies from 7.6 to 10.0 nV/rtHz, and the 1/f corner from 48 kHz (ss) to 75 kHz (ff).

The input pair's thermal noise was also computed from the operating point of one finger, read with an uncommitted copy of the bench that prints ``@m.xdut.xm1m2.xa1.msky130_fd_pr__pfet_g5v0d10v5[gm]``.
At tt and 27 C one finger carries 2.56 uA with a gm of 33.99 uS, a gm/ID of 13.3 per volt and a vdsat of 0.12 V, which is moderate inversion.
With 16 fingers a side gm1 is 544 uS, and 2 × 4kT × (2/3) / gm1 gives 6.37 nV/rtHz for the pair referred to the differential input.
The share of XM1M2 in the bench is 5.94 nV/rtHz, 7 % under that figure, which puts the effective gamma at 0.58.

The first-stage loop and the input common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first runs of the cmloop bench, at commit 0e374e5, refused the first-stage loop at 8 of the 9 conditions, because its return ratio at CMFB1 sat at -180 degrees at 10 Hz with about 60 dB of magnitude.
Tian probes written directly into the schematic read the same, so the loop breaker was not the cause.

With the gates of M3 and M4 held, a second common-mode loop stays closed through the test circuit.
A rise of the output common mode lifts the inputs through R2 by a third of it, and the tail node follows them.
M0 then passes less current, because its source-drain voltage falls across its output conductance, and that current is missing at the first-stage outputs, whose common mode is held only by the output conductance of the loads.
The first-stage outputs fall, M5 and M6 pass less current, and the output common mode rises further.
This path is positive feedback, and while its gain is over 1 the circuit with CMFB1 broken has a pole in the right half-plane.
The closed circuit was stable, and at tt the margin read at the crossing was 55 degrees, but a margin read from a return ratio that starts at -180 degrees is only valid when that pole is known to be there, so the bench refuses such a loop.

The gain of the path was measured with an uncommitted deck that holds the gates of M3 and M4 at their operating point through a 1 GH inductor and a 1 F capacitor and drives the op-amp pins in common mode through a Tian probe.
At the sizes of commit 0e374e5 it was 2.05 at tt and 27 C, 1.77 at ss and 100 C and 1.88 at ff and 0 C.
It grows with the ratio of M0's output conductance to that of the loads, and with the output common-mode impedance that the second-stage CMFB leaves.

The sizes were changed as follows, and no limit or budget line was eased.

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - After
     - Effect
   * - Tail mirror MB3, M0, M19
     - 3 um by 2 um, 2:16:8 units
     - 12 um by 8 um, 2:16:14 units
     - M0's output conductance falls to about 40 %
   * - MB4
     - 30 units
     - 1 unit
     - the second-stage CMFB pair takes all the current that its balance allows, so its DC loop gain rises from about 20 to 23 dB
   * - Loads M3, M4 and M13
     - 5 um by 8 um, 8 fingers a device
     - 3 um by 5 um, 8 fingers a device
     - the loads' output conductance rises to about three times
   * - Input pair gm target
     - 450 uS
     - 470 uS
     - the first stage keeps its budget in the script

The loads at L = 5 um were needed as well as the long tail.
With the long tail alone the gain of the path was still about 1 at ss and 0 C, and the bench refused that condition.
After the change the gain of the path is 0.11 to 0.35 over the nine conditions (0.35 at ss and 0 C), and the first-stage loop has 49 to 58 dB of DC gain and 65.7 to 78.1 degrees of margin.
The costs are a gain about 1.5 dB lower on the bench (62.4 dB at the worst corner), a phase margin at tt of 63.7 to 64.4 degrees against 66.6 before, and M0's larger area.
The output common-mode error fell from 30.0 to 23.7 mV at its worst (ff, 100 C), and the start-up time rose from under 0.9 us to 1.33 us at its worst.

The sense capacitors
~~~~~~~~~~~~~~~~~~~~

A review of the op-amp's schematic drew random mutations of it (seed 20261226, a score and not a gate) and found two that every row passed: one dropped the sense capacitors Cs across the output sense resistors Rs, and one moved a Cs plate from OUTP to VOCM.
Without Cs the second-stage common-mode margin fell from 81 to 94 degrees to 50.7 to 65.6 degrees on the schematic, so Cs bought about 30 degrees that no row held.
The review asked to decide from the extracted netlist whether Cs is needed for the 45-degree rows at every corner, and to keep it if it is and remove it if it is not.

Each run below is on the RC-extracted op-amp unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - Run
     - cm1_phase_margin
     - cm2_phase_margin
   * - With Cs, ``signoff sim signoff/opamp.toml cmloop -j 2`` on the layout of commit 0549bf2, nine conditions
     - 63.99 to 76.06 degrees
     - 80.97 to 93.88 degrees
   * - The same extracted netlists with the four Cs capacitors deleted, benches/opamp/cmloop.tcl run on each, nine conditions
     - 53.75 to 63.87 degrees
     - 49.58 (ff, 0 C) to 62.94 degrees
   * - The same deletion at ff 3.0 V, fs and sf 3.6 V and ss with low R and C at 3.6 V, all at 0 C, from ``signoff sim signoff/crossings.toml cmloop``
     - 54.74 to 58.48 degrees
     - 51.60 to 53.55 degrees
   * - Cs removed from the sizes, the schematic and the layout, ``signoff run signoff/opamp.toml`` on the tree of commit 3f6b4bc, nine conditions
     - 52.70 to 63.15 degrees
     - 47.14 (ff, 0 C) to 61.72 degrees
   * - The same op-amp at the 36 crossings of runs/crossings.md (``tclsh tools/crossings.tcl run`` on commit 3f6b4bc)
     - 53.98 degrees at the least
     - 49.85 degrees at the least
   * - The same op-amp on its schematic, ``signoff sim ... --schematic`` at commit 3f6b4bc
     - 56.02 to 66.90 degrees
     - 50.72 (ff, 0 C) to 65.56 degrees

Without Cs both common-mode loops keep their 45-degree rows at every binding condition and at every crossing, so Cs is not needed for those rows, and it was removed from blocks/opamp/sizing.tcl, sizes.tcl, schematic.tcl, layout.tcl, the xschem schematic and the Verilog-A model.
With it goes the fault that the review drew, since no capacitor is left to miswire.
The removal takes 441 um2 off the bounding box (76,946 to 76,505 um2), and every other row and all five faults still pass in the run of commit 3f6b4bc.
It costs margin: the second-stage loop keeps 2.1 degrees over its row at ff and 0 C, the first-stage loop, which the second stage loads, falls from 64.0 to 52.7 degrees at its worst, and the common-mode step (a stretch row) settles in 33.5 ns at ff and 27 C instead of 11.5 ns.
The redrawn layout reads 2.4 degrees lower than the deletion from the old extracted netlist, and no run separated how much of that comes from the SENSE wiring that replaced the capacitors' straps.
A later change that costs the second-stage loop more than 2 degrees at ff and 0 C will fail cm2_phase_margin, and Cs across Rs, at the 0.41 pF a side that it had, is the known repair.
The 2.1 degrees hold for VOCM driven from a low impedance and for the 5 kOhm load, as in every bench; the datasheet's Operating conditions give these limits of use.
