Design review
=============

1. Scope
--------

This file is the project's one review table. It holds every finding of the design
reviews in ``../shared/design-review.md`` and of the project's second review (issue 6),
with its failing case, its severity, the fix or the reason for none, and the test or run
that covers it. The second review's cases follow the tables in section 9.

A finding whose part is not built yet says so in its fix. That part then stands in
``signoff/pending`` by name.

Three severities are used. A finding is high where a wrong model or figure could pass a
gate, or a gate could not fail. It is medium where a check fails on a correct model, or
a figure is wrong without passing a gate. It is low where the fault is in a label, a
message, a test that is missing, or a document.

2. Design review of the plan
----------------------------

The first review was held on the plan before any code. Its findings are these.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1
     - Magic's resistance pass counts capacitance twice on pair_m1's victim, and every
       proof reads that one graph.
     - High
     - extract_rc takes each net's capacitance from the plain extraction less the cells
       alone, never from the resistance pass (+1.51% on line_m1, +87.3% on pair_m1's
       victim). The network's totals then equal that figure by construction, and the
       0.5% comparison is stated as an assertion (R1).
     - tests/extract.test extract-4 to -7 (0.49% passes, 0.51% high and low fail). The
       spread over the nodes is held to a hand model of every drawn net by
       tests/spread.test. Magic's column of check_capacitance is held to Magic's own
       plain netlists by tests/magic_column.test, which the fault
       magic_coupling_doubled fails.
   * - O2
     - On pair_m1 the full deck holds the aggressors through real inv_4 cells, which
       lift during the victim's edge, while the pi grounds them.
     - Medium
     - Every deck compared with a reduced model grounds the couplings' far ends
       (correlate, network_lines).
     - pair_m1's three nets pass pi_playback and elmore_bound that way (``signoff run
       signoff/sky130_nets.toml``).
   * - O3
     - The two-pole model of fanout4's loads had no transfer moments and no bound.
     - High
     - Transfer moments by path tracing, the [1/2] Padé with its [0/2] fallback, and
       its step delay bounded at every load by the locked row twopole_step_rel_err.
     - tests/twopole.test holds the open line's far end to m1 = −RC/2,
       m2 = 5R²C²/24 and m3 = −61R³C³/720. Bench twopole_step gates the step delay
       (R2). The ramp delay in the OpenSTA run is not built yet.
   * - O4
     - A pi written with its capacitors swapped moves pair_m1's delay by only 2 to 3 ps,
       and find_pi_elmore on the full SPEF never reads ``*C2_R1_C1``.
     - High
     - The code names c_near and c_far. write_spef puts c_near first in ``*C2_R1_C1``.
       Point bounds are 5% of max(ngspice, 40 ps).
     - tests/correlate.test correlate-1 and -2 hold the point bound. The fault
       pi_swapped fails spec:pi_delay_err_line_m1 (tests/faults.test faults-2).
       tests/write_spef.test write_spef-7 and -11 fail on a pi swapped inside
       write_spef. A swap in rc::pi moves the reduced SPEF and reduce_net together, so
       the reduced read-back cannot see it. The full read-back does, and the fault
       pi_swapped_full_readback fails its row on line_m1 (R10).
   * - O5
     - The documented session stops at check_capacitance, whose default solver is not
       installed.
     - Medium
     - bin/stray-ledger runs a script command by command, reports every failure and
       exits non-zero, listing them.
     - tests/launcher.test launcher-1 to -5.
   * - L1
     - After read_kit -corner ss, drive_net applies ss tables to a tt pi.
     - High
     - Results carry kit, corner, structure and file hash. read_kit, read_stack and
       load_structure clear their dependents. A generated stack carries its kit and
       corner. drive_net, correlate and reduce_net's receiver capacitance fail on a
       Liberty of other conditions.
     - tests/extract.test extract-4; tests/read_kit.test read_kit-4; tests/stack.test
       with kit_nokit.itf and corner_ss.itf; tests/check_capacitance.test
       check_capacitance-8; tests/drive_net.test drive_net-10 and -11.
   * - L2
     - A cut through cross_m1m2's crossing turns met2 into a plate along all of net a.
     - High
     - check_capacitance -solver fem fails, naming the net and the conductor, when a
       conductor in the compared length is not parallel to the net.
     - tests/fem.test fem-6.1 to -6.5; tests/check_capacitance.test
       check_capacitance-14 (cross_m1m2's net a fails, naming b).
   * - L3
     - A setup trial too short to capture leaves CLK to Q unset, and the bisection
       cannot finish.
     - High
     - A fixed count of 13 steps; both ends simulated first and required to straddle
       the criterion; Q's level read at a fixed time after CLK; a non-finite end fails.
     - tests/characterise_ff.test ff-1.1 to -1.5 and ff-3.2. ``signoff run
       signoff/sky130_cells.toml`` at commit 06eb5f1: every constraint of sdfxtp_1 works
       at its value and is disturbed 30% short of it.
   * - L4
     - fanout4's upper unseen point puts about 1.25 pF on inv_4, whose axis ends at
       0.563 pF.
     - Medium
     - Unseen points are defined on the driver's total load, inside its axes. A lookup
       outside a table's axes fails, naming cell, pin and value.
     - tests/correlate.test correlate-11 to -13 and -19.
   * - L5
     - A misspelt ER or SW_T is skipped with a warning among routine ones.
     - High
     - read_stack reads an explicit list of ignored keywords and fails on any other
       keyword, a repeated layer, or a conformal dielectric with THICKNESS other than 0
       or with BW_T. The SG13G2 stack is not built yet.
     - tests/stack.test, one garbled file per rule in tests/cases/itf/.
   * - B1
     - Every fault re-runs the whole nets bench.
     - Medium
     - One bench per proof, each taking its structures (SL_BENCH_STRUCTURES), so a
       fault re-runs only its row's bench.
     - ``signoff run signoff/sky130_nets.toml`` and ``signoff/sky130_drive.toml``.
   * - B2
     - Characterising the whole library in CI takes 37 to 55 minutes on 2 cores.
     - Medium
     - The library is characterised in development and committed; CI characterises a
       fixed sample again for [[rebuilt]].
     - .ci/run's sample step and [[rebuilt]] in signoff/sky130_cells.toml.
   * - B3
     - Every geometric midpoint as an unseen point gives about 200 pairs of runs per
       driver and net.
     - Medium
     - Nine unseen points per driver and net, a fixed rule in liberty/grid.tcl, none a
       grid value.
     - tests/correlate.test correlate-10 and -19.
   * - B4
     - A boundary test tighter than the mesh tolerance remeshes without bound and
       passes 4 GB.
     - Medium
     - The boundary is settled once per stack and corner (stacks/sky130_tt.fem).
       Refinements are a count of 4 with a node cap of 50000 per solve, and getdp runs
       are pooled by their measured peak memory.
     - tests/fem.test.

3. Review of what landed, at commit dcc70a5
-------------------------------------------

The second round read, ran and measured commit dcc70a5. Its findings are these.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The wire's ground capacitance multiplied by 1.3 still passes the 0.5% check on
       all eight nets.
     - High
     - The equality is stated as holding by construction. The spread is checked
       against a hand model of each drawn net: each load's Elmore delay and the net's
       y2 within 2%.
     - tests/spread.test spread-1.1 to -1.8 (greatest 1.3%, ladder_via's y2),
       spread-2.2 (1.99% passes, 2.01% fails) and spread-3.1, where
       tests/faults/ground_1p3.patch applied to a copy fails line_m1 by about 30%.
   * - R2
     - A two-pole step delay twice ngspice's on fanout4 f.l1 scores 0.68% against
       a 40 ps floor.
     - High
     - The locked row twopole_step_rel_err, in % of ngspice's own step delay with no
       floor. The step deck's time step is checked against 1/100 of the least delay
       after the run.
     - tests/correlate.test correlate-28 to -33. fanout4's f.l1 (6.86%) and f.l2
       (6.11%) miss and stand in signoff/pending.
   * - R3
     - Four inv_4 delay misses drop the whole net and driver from the gate, so a slew
       regression there would pass.
     - High
     - Each figure of each point is gated on its own; only the missed figure is left
       out, by name. A left-out figure that meets its bound, or that the run lacks,
       fails the bench.
     - tests/correlate.test correlate-39 to -41; tests/pending.test pending-8 holds the
       left-out list and signoff/pending equal.
   * - R4
     - clkbuf_8 on line_m1 at 73.1 ps and 1033 fF has not settled before the falling
       edge.
     - Medium
     - Every window follows from the point: ramp + t_intrinsic + 20 (r_drive C_total +
       T_net).
     - tests/correlate.test correlate-23 and -36.
   * - R5
     - Fault patches name rows they do not fail; a test claims a lost via would show
       where its bound passes one worth 1%; the pending check misses a key without the
       configuration's name.
     - Low
     - Each mended.
     - tests/faults.test faults-1 and -2; tests/extract.test extract-18;
       tests/pending.test pending-6 and -7; tests/launcher.test launcher-6.
   * - R6
     - signoff sets OMP_NUM_THREADS=1, nproc honours it, and every bench ran one ngspice
       at a time.
     - Medium
     - pool::jobs_limit counts the cores with OMP_NUM_THREADS and OMP_THREAD_LIMIT left
       out; each ngspice run keeps one thread.
     - tests/spice.test pool-8b. .ci/run went from 23 min 58 s to 7 min 2 s (README,
       Run time).

4. Design review of the next parts, at commit dcc70a5
-----------------------------------------------------

One reader took the parts not built at that commit. Its findings are these.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - OpenSTA 3.1.0 keeps an ``*R_NET`` pi for a rising output only, so every falling
       output fails proof 3 with correct models.
     - High
     - The reduced SPEF carries the receivers' rise_capacitance and is gated on rising
       outputs; falling edges are gated on the full SPEF.
     - tests/readback.test; docs/findings.md with the run at commit 0deb539. The
       finding stands in signoff/pending as stray-ledger:opensta:rnet_fall.
   * - D2
     - OpenSTA's wire delay is its driver waveform through one pole at Elmore, 5.3%
       below ngspice's on a test line.
     - High
     - sta::find_elmore is gated against an ideal ramp at the root; OpenSTA's wire
       delays are signed errors.
     - tests/sta_path.test sta_path-1 against a hand RC case; bench sta_path.
   * - D3
     - report_dcalc under arnoldi prints the table at the total capacitance.
     - Medium
     - Figures are read from the timing graph, which a test holds equal to report_dcalc
       under dmp_ceff_elmore.
     - tests/sta_path.test sta_path-6, -7 and -7b.
   * - D4
     - A ``*D_NET`` written from reduce_net's tree counts the pins twice (about 2% on
       line_m1, a third on cross_m1m2's a).
     - High
     - ``*D_NET`` holds the wire and its couplings only; ``*R_NET`` holds the pins.
     - Bench spef_readback: OpenSTA's own reduction equals reduce_net's within 0.0000%
       (signoff run at commit 0a22e0d).
   * - D5
     - Five minutes a cell on 8 cores and three corners of the benches pass the plan's
       45 minutes before signoff's own work.
     - Medium
     - A core-minute budget per part, printed by .ci/run.
     - README, Run time. The sample, the nets' benches and the library's cost are over
       their budgets and stand in signoff/pending.

5. Second review, issue 6
-------------------------

The project's own second review read the plan and the specification. Its cases are
written out in section 9. This table gives each with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Magic's resistance is never checked against anything independent.
     - High
     - Hand checks of line_m1 and ladder_via against the technology file. A check of
       every net against a conduction solution is not built yet
       (stray-ledger:check_resistance:getdp).
     - tests/extract.test extract-2, -17 and -18; tests/spread.test.
   * - 2
     - One Ceff matched at 50% gives a 20 ps slew where the true one is 323 ps.
     - High
     - drive_net takes the pin's slew from a Thevenin driver on the pi.
     - reports/second_review/shield.sp. Bench drive holds the slew within 10% or 3 ps
       at 276 of 288 point-edges; the linear 600 Ω case gives 80.0 ps and stays a listed
       miss (tests/drive_net.test drive_net-5).
   * - 3
     - Elmore does not bound the load delay behind a real driver (310 ps against
       270 ps).
     - High
     - Proof 3 gates sta::find_elmore against an ideal ramp at the root and reports
       OpenSTA's wire delay as a signed error.
     - Bench sta_path; reports/sta_tt.md. 22 loads fall under 1.0 with the receivers'
       netlists and stand in signoff/pending.
   * - 4
     - The unseen points never play back the pi the SPEF ships.
     - Medium
     - Each net's y1 is one of its three unseen loads.
     - tests/correlate.test correlate-12.
   * - 5
     - The 0.5% capacitance check cannot guard the net left after the cells are
       dropped.
     - High
     - The network's capacitance is the plain extraction less the cells alone, and the
       spread is held to hand models.
     - tests/extract.test extract-4; tests/spread.test.

6. Review of what landed, at commit cce0c7e
-------------------------------------------

The third round read, ran and measured commit cce0c7e. Its findings are these.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R7
     - Bench sta_path judged a load only where OpenSTA's Elmore was above 0. Under
       full_arnoldi every load reads 0.0, and in a dmp case a SPEF that lost one load's
       Elmore would drop it unnamed.
     - High
     - full_arnoldi is left out of the Elmore gate by its case name, as the bench and
       signoff/sky130_sta.toml say. In a judged dmp case a load whose Elmore is
       missing, not a number or not above 0 fails, naming the load (sta_compare).
     - tests/correlate.test correlate-56 (the dmp cases enter, full_arnoldi and the
       reduced falling output do not), correlate-57 (a planted 0.0 in full_dmp and in
       reduced_dmp fails, naming w.l1) and correlate-58 (missing and negative).
   * - R8
     - ``left_out_gate drive_slew {{a/x 3.0} {a/y NaN} {a/z {}}} 10 {} {a}`` returned
       a/x 3.0 with no message, in both senses.
     - High
     - A value that is not a finite number fails in left_out_gate, greatest and least,
       naming its row. A bound that is not a number fails too.
     - tests/correlate.test correlate-48 (NaN, first and not first, both senses), -49
       (empty), -50 (the review's case, and a garbled left-out row), -51 (greatest and
       least) and -52 (the bound).
   * - R9
     - A load with no cpin_fall took cpin, the rise figure, in the ideal-ramp deck.
     - Medium
     - load_cpin fails, naming the load and edge. edge_graph is the one proc that sets
       a load's edge capacitance, for proof 1, proof 3's ramp decks, drive_net and the
       read-back. drive_net's copy of the same default is gone with it.
     - tests/correlate.test correlate-53 (a load without cpin_fall fails), -54
       (edge_graph by hand) and -55 (proof 1 fails before any deck).
   * - R10
     - The reduced read-back compares reduce_net's values written into the ``*R_NET``
       with OpenSTA's reading of the same values, so a fault in the reduction cannot
       show there.
     - High
     - signoff/sky130_drive.toml and docs/commands.md say so. The full read-back, where
       OpenSTA reduces the ``*D_NET`` itself, is the second computation: the row
       spef_full_readback_err_line_m1 gates it on line_m1 with the locked bound of
       spef_full_readback_err, and the fault pi_swapped_full_readback must fail it.
     - ``signoff run signoff/sky130_drive.toml`` on a working tree of commit cdd3ab9
       with the row and the fault: full_err_pct on line_m1 is 0.0000% clean and
       427.1269% under pi_swapped_full_readback, which equals the hand run at commit
       0deb539, while the reduced read-back stays at 0.0000% under the swap. .ci/run on
       a clean clone at commit 7daf4c8 catches the fault at the same 427.1269%.
       tests/faults.test faults-2b to -2e hold each fault's patch to the rows it names.
   * - R11
     - Smaller faults: check_pending let a rebuilt row stand; sta/path.tcl labelled
       every wire_dcalc line rise; char::at_slew had no test; proof_pi's log said
       "9 input falling points" for the unseen points; the review table was not where
       the specification keeps it; Yosys mapping was neither built nor listed.
     - Low
     - check_pending refuses rows keyed on rebuilt. sta/path.tcl prints one wire_dcalc
       count per output edge, stored under its edge. char::at_slew fails outside its
       10 ps to 1.5 ns axis. The log's variable is no longer reused. This file is the
       one review table. signoff/pending lists every part the plan names and the
       project lacks.
     - tests/pending.test pending-9 to -13 (rebuilt rows with and without the
       configuration's name or an item fail, a key that only starts with rebuilt and the
       word in a reason pass). tests/sta_path.test sta_path-7b to -7e and -13 to -18
       (unequal rise and fall counts land under their own edges in both orders, a
       repeated or garbled line fails). tests/at_slew.test (off the grid at 400 ps, in
       the last interval at 1.4 ns, on ends that differ, and just past each end, which
       fails). A session on line_m1 at commit daa47dc (read_kit, extract_rc, reduce_net,
       correlate -net w -proof pi) prints "9 unseen points" in proof 1's log line.
       .ci/run prints signoff/pending with the new rows.

Mending R7 to R11 turned up more faults of the same kinds, found by reading the code.
Each was mended with a test, as the following table gives.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R7.1
     - signed_error took Inf as a number, and point_error, slew_error and rel_error took
       any value.
     - Medium
     - Each fails on a figure that is not a finite number.
     - tests/correlate.test correlate-59; tests/sta_path.test sta_path-3.
   * - R7.2
     - sta_path_parse kept the last of two lines of one figure, took a driver waveform
       slew of Inf, and read dcalc lines under arnoldi.
     - Medium
     - A second line of any figure fails, Inf fails, and dcalc and wire_dcalc lines
       under arnoldi fail.
     - tests/sta_path.test sta_path-16 to -18.
   * - R9.1
     - network_lines gave 0 F to a load that a partial load-capacitance list left out.
     - Medium
     - Load capacitance is given for every load or for none.
     - tests/correlate.test correlate-61.
   * - R8.1
     - A gate whose every row is left out failed as "greatest: no values to pick from",
       naming no figure.
     - Low
     - It fails naming its figure.
     - tests/correlate.test correlate-60.

7. Design review at commit cce0c7e
----------------------------------

One reader took the changed parts of the plan. Its findings are these. Issue 20 built the
fix of E1. The parts of the others are not built yet, and each stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - A sample of inv_4, nand2_1 and dfxtp_1 maps its flip-flops, but ABC stops with
       "Library with only 2 cell classes cannot be used".
     - Medium
     - The sample holds a third combinational cell, clkbuf_8. CI's sample is inv_4 on its
       whole grid and nand2_1, clkbuf_8 and dfxtp_1 on subsets of theirs, and the library
       holds all eight cells.
     - ``bin/stray-ledger liberty/map_counter.tcl liberty/sky130_tt.lib
       build/liberty/sample/sky130_tt.lib`` on a clone of commit f96f7fc maps counter8 with
       the library to 53 cells and with the sample to 72, each proved equal to the RTL and
       timed by OpenSTA with no warning. ``signoff run signoff/sky130_cells.toml`` on the
       same clone gives SIGNOFF PASS on the eight cells, [[rebuilt]] included.
       tests/map_design.test maps the committed library in tests/run.
   * - E2
     - A shared deck cache never hits: the same full deck differs in its include
       paths, a comment and a number's last digits.
     - Medium
     - The key drops comment lines, formats every number one way and replaces each
       include by the hash of its content. The budget is 28 core-minutes a corner,
       tests 8, the library's re-simulation 6, 110 in all. Not built yet.
     - None yet. Pending rows stray-ledger:budget:deck_cache and
       stray-ledger:budget:sky130_nets.
   * - E3
     - reduce_net -receiver ccs and drive_net need each other, and one pi per net cannot
       hold load slews from 114 ps to 1004 ps.
     - Medium
     - reduce_net keeps the linear pi; drive_net iterates C1 per point and edge and
       records it; proof 1 plays back that pi beside the linear one. Not built yet.
     - None yet. Pending row stray-ledger:drive_net:receiver_ccs.
   * - E4
     - At ss, clkbuf_8 on line_m1 puts about 1.5 to 1.9 ns on w.l1, past the 1.5 ns
       axis.
     - Medium
     - Receiver tables take their own slew axis, 10 ps to 3 ns, with a test that every
       corner's greatest load slew lies inside it. Not built yet.
     - None yet. Pending rows stray-ledger:ccs:receiver_tables and
       stray-ledger:corner:ss.
   * - E5
     - A vector that ends at 99% of the swing integrates to exactly 0.99 C·Vdd, against
       a check of C·Vdd within 1%.
     - Medium
     - Each vector runs until the output is within 0.1% of its rail, and the integral
       is compared with C times the output's change over its own window. Not built
       yet.
     - None yet. Pending row stray-ledger:ccs:driver_tables.

8. Measurements beside the reviews
----------------------------------

The third round also measured, for the plan, drive_net's Ceff form (40 of 288
point-edges over 5%, worst 28.4% on line_m1 with clkbuf_8) and the kit's own tt tables
against the extracted cells. Those figures are in ``../shared/design-review.md``. Issue 19
built the corrected Ceff form, in which the Thevenin source behind R_d drives the pi, Ceff
takes the pi's charge at the pin's own 50% crossing and the delay is that crossing. At
commit e2e4dc8 (``signoff run signoff/sky130_drive.toml``, bench drive) it misses once in
288 point-edges, 5.64% at fanout4 with inv_4 at p1, input rise, where the pi misses on the
receivers' load, and the first form, kept beside it, misses at the same 40. The miss
stands in signoff/pending by name.

9. The second review's cases
----------------------------

The cases of issue 6 were found by reading the plan and the specification. Each was run
in its shortest simulation where one serves, and the figures name the run.

9.1 Magic's resistance is never checked against anything independent
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The case held. Every model and every reference deck is built from extresist's one
network, so a wrong sheet or via resistance moves them all together. tests/extract.test
extract-2 now holds line_m1's driver-to-load resistance, 911.25 Ω extracted
(``bin/stray-ledger examples/line_m1.tcl``), to a hand calculation from the technology
file within 0.5%. The hand figure is 1000 µm over 0.14 µm squares at 0.125 Ω, with two
mcon at 9.3 Ω, which gives 911.46 Ω. extract-17 holds ladder_via's resistance within
0.5%, nine via1 cuts of 4.5 Ω and the via pads' widening included, so a lost via (3.0% of
that net), or any via worth 1% of it, shows (extract-18). A check of every net against a
conduction solution (check_resistance) is not built yet and stands in signoff/pending.

9.2 One Ceff matched at 50% cannot give the driver's slew on a shielded net
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The case held. In reports/second_review/shield.sp (``ngspice -b
reports/second_review/shield.sp``) a 600 Ω driver with a step drives the pi 15 fF,
900 Ω, 300 fF. The pin crosses 20% at 2.2 ps and 80% at 325.3 ps after the step, a slew
of 323 ps. The plan's Ceff iteration with the same driver converges to 24.1 fF, where its
slew is 20.0 ps, 94% low. The 50% delay agrees, 10.0 ps against 9.6 ps. drive_net now
takes the pin's slew from a driver resistance driving the pi and keeps Ceff for the
delay.

9.3 OpenSTA's load delay is gated by an Elmore bound that does not hold behind a real driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The case held. In the same run the far end crosses 50% at 319.8 ps and the pin at
9.6 ps, a wire delay of 310 ps against an Elmore delay of 900 Ω × 300 fF = 270 ps.
Proof 3 therefore gates the Elmore value that OpenSTA reads against an ideal ramp at the
net's root, and reports OpenSTA's signed error at each load of the driven path.

9.4 The unseen points never play back the pi that the SPEF ships
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The case held for the plan. The three unseen loads of a net are now its own y1, with no
extra load, and the midpoints of a middle and of the last interval of the driver's load
axis above y1. A net that leaves fewer than two such intervals fails (liberty/grid.tcl;
tests/correlate.test correlate-12). On line_m1 the points p1, p4 and p7 play back the
net's own pi at 86.86 fF (reports/line_m1_tt.md).

9.5 The 0.5% capacitance check cannot guard the net left after the cells are dropped
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The case held for the plan. extract_rc extracts the placed cells without the wires, and
the kept network's capacitance is the plain extraction less the cells-only extraction.
On line_m1 (reports/line_m1_tt.md) the plain extraction gives 86.236 fF, the cells alone
1.434 fF and the network 84.802 fF. The network takes no capacitance from the resistance
pass, so none can be left on a dropped node. The 0.5% comparison of the network with that
figure holds by construction, since each node takes a share of it (review R1 at commit
dcc70a5), so it is an assertion, not a check. What guards the net is tests/spread.test,
which holds every net of the five structures to a hand model of its drawing, each load's
Elmore delay and the net's y2 within 2%.

10. Review at commit 9fb4d9c
----------------------------

Issue 33 filed this finding and built its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - Flip-flops miss capture at interpolated setup and hold; inv_4 cell_fall 7.8% short
       at 1.198 ns, 8.89 fF.
     - High
     - Seven-point guarded constraint tables; inv_4 grid points; characterise checks
       between grid points.
     - Bench constraint_points; tests/between.test, tests/check_constraints.test.
