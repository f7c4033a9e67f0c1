Second review of the plan
=========================

The cases of issue 6, found by reading the plan and the specification. Each was run in
its shortest simulation where one serves; the figures name the run. The project's review
table is ``docs/review.md``.

Case 1: Magic's resistance is never checked against anything independent
-------------------------------------------------------------------------

Held. Every model and every reference deck is built from extresist's one network, so a
wrong sheet or via resistance moves them all together. Now: tests/extract.test (extract-2)
holds line_m1's driver-to-load resistance, 911.25 ohm extracted (``bin/stray-ledger
examples/line_m1.tcl``), to a hand calculation
from the technology file (1000 um / 0.14 um squares at 0.125 ohm, and two mcon at 9.3 ohm:
911.46 ohm) within 0.5%; extract-17 holds ladder_via's, nine via1 cuts of 4.5 ohm and the
via pads' widening included, within 0.5%, so a lost via (3.0% of that net), or any via
worth 1% of it, shows (extract-18). A check of every net against
a conduction solution (check_resistance) is not built yet and stands in signoff/pending.

Case 2: one Ceff matched at 50% cannot give the driver's slew on a shielded net
-------------------------------------------------------------------------------

Held. reports/second_review/shield.sp (``ngspice -b reports/second_review/shield.sp``): a
600 ohm driver with a step into the pi 15 fF, 900 ohm, 300 fF; the pin crosses 20% at
2.2 ps and 80% at 325.3 ps after the step, a slew of 323 ps. The plan's Ceff iteration
with the same driver converges to 24.1 fF, where its slew is 20.0 ps (94% low); the 50%
delay agrees (10.0 ps against 9.6 ps). drive_net is not built yet; its pending row carries
the rule: keep Ceff for delay, take the pin's slew and the loads' waveform from a driver
resistance driving the pi.

Case 3: OpenSTA's load delay is gated by an Elmore bound that does not hold behind a real driver
------------------------------------------------------------------------------------------------

Held. The same run: the far end crosses 50% at 319.8 ps, the pin at 9.6 ps, a wire delay
of 310 ps against Elmore 900 ohm x 300 fF = 270 ps. The OpenSTA proof is not built yet;
its pending row carries the rule: gate the Elmore value that OpenSTA reads against an
ideal ramp at the net's root, and report OpenSTA's signed error at each load of the driven
path.

Case 4: the unseen points never play back the pi that the SPEF ships
--------------------------------------------------------------------

Held for the plan. Fixed: the three unseen loads of a net are its own y1 (no extra load)
and the midpoints of a middle and of the last interval of the driver's load axis above y1;
a net that leaves fewer than two such intervals fails (liberty/grid.tcl;
tests/correlate.test correlate-12). On line_m1 the points p1, p4 and p7 play back the
net's own pi at 86.86 fF (reports/line_m1_tt.md).

Case 5: the 0.5% capacitance check cannot guard the net left after the cells are dropped
----------------------------------------------------------------------------------------

Held for the plan. extract_rc extracts the placed cells without the wires, and the kept
network's capacitance is the plain extraction less the cells-only extraction. On line_m1
(reports/line_m1_tt.md): plain 86.236 fF, cells only 1.434 fF, network 84.802 fF. The
network takes no capacitance from the resistance pass, so none can be left on a dropped
node. The 0.5% comparison of the network with that figure holds by construction (each
node takes a share of it; review R1 at commit dcc70a5), so it is an assertion, not a
check. What guards the net is tests/spread.test: every net of the five structures against
a hand model of its drawing, each load's Elmore delay and the net's y2 within 2%.
