# stray-ledger

stray-ledger is a Tcl command set that proves an open kit's extraction rules and the
timing models built on them. It is for open-PDK maintainers who ship extraction rules.
Every figure it reports comes from its own runs of Magic, ngspice and OpenSTA on the kits
under `$PDK_ROOT`, and no table is copied from a shipped library. The plan is
`../shared/architecture.md`.

## 1 What it does and what is built

### 1.1 What it does

For each net of a small set of drawn wire structures, stray-ledger extracts the net with
Magic and checks Magic's capacitance against a field solution. It reduces the net to the
load that timing sees, as admittance moments, the Elmore delay and the O'Brien–Savarino
pi, and computes the load its driver sees, as an effective capacitance and a Thevenin
driver. It writes the nets as SPEF. It then plays every reduced model back in ngspice
against the full extracted network, with the kit's own cell netlists as driver and
receivers, and in OpenSTA. Every cell is simulated as the kit's layout extracted with its
capacitance, which is the netlist that signoff simulates.

Magic's resistance is held to hand calculations on line_m1 and ladder_via in
`tests/extract.test`. Its check against a conduction solution on every drawn net is not
built.

### 1.2 What is built

The project is built for sky130A at corner tt. The table lists the parts built so far.

| Part | Built |
|---|---|
| Structures | line_m1 (one met1 line), pair_m1 (a met1 victim between two aggressors), cross_m1m2 (a met1/met2 crossing), fanout4 (a met1 trunk with four met2 branches) and ladder_via (met1 and met2 rungs through via1) |
| Drivers | inv_4 and clkbuf_8 of sky130_fd_sc_hd |
| Receivers | nand3_1, a221oi_1, mux2i_2 and sdfxtp_1 of sky130_fd_sc_hd |
| Cells for mapping | nand2_1 and the flip-flop dfxtp_1 of sky130_fd_sc_hd, which a mapped design needs besides the six cells of the nets |
| Stack | the sky130 tt stack, generated from the kit's files |
| Commands | read_kit, read_stack, load_structure, extract_rc, check_capacitance with a 2D finite-element cross-section solver, reduce_net (moments, Elmore, the pi and the two-pole model), drive_net (Ceff through the driver's resistance, and a Thevenin driver), write_spef (full `*D_NET` and reduced `*R_NET`, with the structure's Verilog), spef_readback (OpenSTA reads the SPEF back), correlate, sta_path, characterise, write_liberty, check_constraints (a Liberty's setup and hold tried between grid points) and map_design (Yosys maps a design with a Liberty, proves it equal to the RTL and OpenSTA times it) |
| Proofs | proof 1 (pi playback), proof 2 (the Elmore bound, with the two-pole step delay), proof 3 (OpenSTA against ngspice on the same path) and the exact cases of proof 4 (two round wires, a wire over a plane and two coplanar strips) |
| Liberty | `liberty/sky130_tt.lib`, the NLDM Liberty of inv_4, clkbuf_8, nand3_1, a221oi_1, mux2i_2, nand2_1 and the flip-flops sdfxtp_1 and dfxtp_1 (CLK to Q, setup, hold and pulse width) at tt, from the project's own ngspice runs, with every delay and transition table checked between its grid points in the last two slew intervals, and the setup and hold tables guarded against their interpolation and tried between their grid points |
| Mapping | `tests/cases/counter8.v`, an 8-bit counter with enable, mapped by Yosys with the committed library and with CI's sample, proved equal to its RTL and timed by OpenSTA (section 4.6) |

Findings on the kit, on Magic and on OpenSTA are in `docs/findings.md`. The review table,
with every finding of the design reviews and its fix, is `doc/design_review.rst`.

### 1.3 What is not built

Each part of the plan that the project lacks, and each figure not yet met, stands in
`signoff/pending` as a row of its own. The table lists the parts not built and their rows.
Every key there begins with `stray-ledger:`, which the table leaves out.

| Part of the plan | Rows in signoff/pending |
|---|---|
| The corners ss and ff, with their stacks and the Liberty of every cell | corner:ss, corner:ff, stack:sky130_ss, stack:sky130_ff and liberty:CELL/ss and liberty:CELL/ff for each cell |
| The CCS driver and receiver tables | ccs:driver_tables, ccs:receiver_tables |
| drive_net's options -ccs and -receiver ccs | drive_net:ccs, drive_net:receiver_ccs |
| correlate -points grid and pairs in proof 3 | correlate:points_path_sta |
| OpenSTA's ccs_ceff and prima in proof 3 | proof3:ccs_ceff, proof3:prima |
| The cache of full decks shared by the benches of a corner | budget:deck_cache |
| Magic's resistance against a conduction solution | check_resistance:getdp |
| The next release, with whole routed nets, crosstalk and the stack and cells of ihp-sg13g2 | next_release:add_field_solver_nets, next_release:crosstalk, next_release:sg13g2 |

## 2 Set-up

The main job is the session on line_m1 at sky130A, corner tt.

    bin/stray-ledger examples/line_m1.tcl

The tests run with one command.

    tests/run

`tests/run` runs every tcltest file under `tests/` and ends with the line
`N passed, N failed`.

## 3 What it needs

The project uses the tools in the table. `.ci/run` installs the Debian packages named there,
and the other tools are part of this machine.

| Tool | Used for |
|---|---|
| tclsh 8.6, tcllib | the package and its tests (Debian packages tcl and tcllib) |
| magic | the extraction view, extresist and ext2spice |
| gmsh, getdp | check_capacitance -solver fem (Debian packages gmsh and getdp) |
| /usr/bin/time | the 2D solver's runs and `.ci/run`'s figures per part (Debian package time) |
| nproc | the count of cores for the pool of runs (Debian package coreutils) |
| patch | the planted faults in `tests/faults.test`, `tests/spread.test` and `tests/map_design.test` (Debian package patch) |
| ngspice | every simulation, in batch mode with one thread a run |
| sta (OpenSTA 3.1.0) | the SPEF read-back, proof 3 (`sta/`) and map_design's timing |
| yosys (Yosys 0.69, with its yosys-abc) | map_design's mapping and its two proofs (`liberty/map_counter.tcl`, `tests/map_design.test`) |
| `$PYTHON_EXE` with KLayout's Python module | `structures/draw.py` and `structures/read_gds.py` |
| `$PDK_ROOT` with sky130A | the device models (libs.tech/combined), the cell netlists and the Magic views |
| signoff | the project's sign-off |

## 4 Sign-off

### 4.1 The verdict

The project needs the tool `signoff`. The last line signoff prints is its verdict, and only
`SIGNOFF PASS` is signed off.

### 4.2 Configurations

The project has four configurations. The table gives what signoff judges in each.

| Configuration | What signoff judges |
|---|---|
| `signoff/sky130_nets.toml` | the benches of proofs 1 and 2 on the five structures, the cells' netlist match and three planted faults |
| `signoff/sky130_drive.toml` | drive_net against ngspice on the full nets (Ceff delay, Thevenin slew and two-pole load delays), write_spef's SPEF read back by OpenSTA (reduced and full) and two planted faults |
| `signoff/sky130_sta.toml` | proof 3, which is OpenSTA's driver delay and pin slew against ngspice on the same path (the reduced SPEF under dmp_ceff_elmore, the full SPEF under dmp_ceff_elmore and arnoldi), and sta::find_elmore against an ideal ramp at the root |
| `signoff/sky130_cells.toml` | `liberty/sky130_tt.lib` for logic, liberty (OpenSTA and Yosys read it), arcs at and between grid points, pin capacitance, leakage, energy and the median error against the kit's tt tables, and `[[rebuilt]]`, which compares CI's sample with the committed cells; the bench constraint_points, which tries the flip-flops' setup and hold between grid points |

In the nets configuration, the fault elmore_no_downstream must fail the Elmore bound on
fanout4, and pi_swapped must fail the pi's delay on line_m1. The fault
magic_coupling_doubled must make `tests/magic_column.test` report that Magic's column
differs from Magic's plain netlist.

The drive configuration reads write_spef's SPEF back in OpenSTA in two ways. The reduced
read-back compares reduce_net's values, written into the `*R_NET`, with OpenSTA's reading
of those same values. It therefore catches a fault in write_spef's units or format, such
as the planted kilohm fault, but never one in the reduction. The full read-back, in which
OpenSTA reduces the `*D_NET` itself, is the second computation. Each read-back has a row of
its own on line_m1 alone, spef_reduced_readback_err_line_m1 and
spef_full_readback_err_line_m1. The fault spef_kilohm must fail the first. The fault
pi_swapped_full_readback applies the same pi-swap patch as the nets configuration's
pi_swapped and must fail the second.

### 4.3 Extracted cells

`signoff extract signoff/sky130_cells.toml` writes the extracted cells to
`build/extracted/`. read_kit runs it when they are missing.

### 4.4 CI

`.ci/run` installs the Debian packages of section 3 and checks that each tool, `$PDK_ROOT`
and `$PYTHON_EXE` is present. It runs the tests and then signoff on the nets. It
characterises CI's sample at tt (`liberty/characterise_sample.tcl`), which is inv_4 on its
whole grid and nand2_1, clkbuf_8 and dfxtp_1 on fixed subsets of theirs. It maps the
counter with the committed library and with that sample (section 4.6). It then runs signoff
on the cells, with the flip-flops' setup and hold tried between grid points, on drive_net and
the SPEF, and on proof 3. Last, it prints `signoff/pending` through
`signoff/check_pending` and prints each part's wall clock and core-minutes.

`signoff/check_pending` fails the run when the list holds a row keyed on an accuracy check
(spec, arcs or reference) or on rebuilt, the comparison of CI's sample with the committed
cells. None of these may stand on the list.

### 4.5 The committed Liberty

The committed Liberty is a generated file. `bin/stray-ledger liberty/characterise_tt.tcl`
writes `liberty/sky130_tt.lib` and `liberty/sample/sky130_tt.lib`, and their headers name
that command and the commit it ran at.

### 4.6 Mapping

Yosys maps `tests/cases/counter8.v`, an 8-bit counter with enable, with every library the
project writes, the committed `liberty/sky130_tt.lib` and the sample that `.ci/run` has just
characterised. The command map_design runs Yosys's read_verilog, synth, dfflibmap -liberty,
abc -liberty, opt_clean, stat -liberty and write_verilog. It then proves the mapped netlist
equal to the RTL twice, each time in a Yosys run of equiv_make, equiv_simple, equiv_induct
and equiv_status -assert. The first proof reads the cells' functions from the same Liberty
with read_liberty without -lib, and so sees a fault of the mapping itself. ABC maps with
the Liberty's functions, so a wrong function passes that proof. The second proof reads
the kit's own functional Verilog of the cells
(`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v`, with FUNCTIONAL
defined), and so sees a wrong function in the Liberty as well. Yosys reads no
user-defined primitive, so `liberty/sky130_fd_sc_hd_udp.v` writes the kit's primitives
that the cells use as Verilog modules, and a test checks each module against every row
of its primitive's table that holds no x. OpenSTA then times the netlist with read_liberty,
read_verilog, link_design, create_clock and report_checks. Any Yosys error or warning, any
OpenSTA error or warning, a cell left unmapped, a signal not proved in either proof and a
design with no timed path each fail. The one message allowed is ABC's "The network is
combinational", matched by its text. `.ci/run` maps with `bin/stray-ledger
liberty/map_counter.tcl liberty/sky130_tt.lib build/liberty/sample/sky130_tt.lib`
(`docs/commands.md`, section 16).

## 5 Run time

### 5.1 Runs of .ci/run

Each run of `.ci/run` below was made on a clean clone with an empty HOME, on this machine
(8 cores), with these commands.

    git clone main ci/main && cp -r shared ci/shared && cd ci/main
    HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run

The table gives each run with the change it measured, its wall clock and CPU time, the
time of `tests/run` and of each signoff run, and the verdict.

| Commit | Change | Wall clock | CPU (user + sys) | tests/run | signoff runs | Verdict |
|---|---|---|---|---|---|---|
| dcc70a5 | before the fix of review R6 | 23 min 58 s | 27 min 59 s (1609 s + 70 s) | 189 s | 1222 s (spec 1096 s, faults 124 s) | SIGNOFF FAIL on lock, since the specification had gained twopole_step_rel_err |
| e957222 | after the fix of review R6 | 7 min 2 s | 18 min 58 s (1072 s + 66 s) | 227 s | 190 s (spec 158 s, faults 30 s) | SIGNOFF PASS |
| 68d0070 | issue 9, the extracted cells, characterise and the cells configuration | 8 min 27 s | 30 min 36 s (1736 s + 100 s) | 224 s | nets 223 s (spec 190 s, faults 31 s), cells 6 s | SIGNOFF PASS on both |
| a94a7fd | issues 10 and 11, a221oi_1, mux2i_2 and sdfxtp_1, and the sample with sdfxtp_1 | 11 min 51 s | 42 min 58 s (2446 s + 132 s) | 305 s | nets 246 s, cells 33 s | SIGNOFF PASS on both |
| 78d74c7 | issue 12, drive_net, write_spef, the SPEF read-back and the drive configuration | 15 min 22 s, with the machine shared with a proof-3 bench run | 50 min 11 s (2865 s + 145 s) | 310 s, 519 passed, 0 failed | nets 275 s, cells 32 s, drive 153 s | SIGNOFF PASS on all three |
| 3c66482 | issue 13, proof 3 and the sta configuration | 17 min 24 s | 57 min 38 s (3293 s + 164 s) | 325 s, 532 passed, 0 failed | nets 243 s, cells 28 s, drive 154 s, sta 159 s | SIGNOFF PASS on all four |
| 7daf4c8 | issue 18, the review's repairs, the full read-back row and its fault | 16 min 10 s | 57 min 6 s (3290 s + 136 s) | 266 s, 577 passed, 0 failed | nets 244 s, cells 27 s, drive 149 s, sta 157 s | SIGNOFF PASS on all four |
| c8a31ab | issue 19, drive_net's corrected Ceff and proof 3 at the nine unseen points | 15 min 14 s | 61 min 12 s (3530 s + 142 s) | 222 s, 605 passed, 0 failed | nets 226 s, cells 26 s, drive 135 s, sta 181 s | SIGNOFF PASS on all four |
| 0fa3eb4 | issue 20, nand2_1 and dfxtp_1, the new sample and the mapping of counter8 | 18 min 50 s | 59 min 29 s (3419 s + 151 s) | 329 s, 647 passed, 0 failed | nets 272 s, cells 38 s, drive 172 s, sta 222 s | SIGNOFF PASS on all four |

The run at 7daf4c8 was made on 2026-12-21 with the machine to itself but for one run of
`tests/correlate.test` beside it, and the run at c8a31ab on the same day with the machine
to itself. The run at 0fa3eb4, also on 2026-12-21, had one run of `tests/map_design.test`
beside it. Its parts took longer in wall clock than at c8a31ab with about the same CPU, and
that difference was not looked into.

The runs at dcc70a5 and e957222 were both made on 2026-12-20. The run at dcc70a5 shared
the machine with other work of the project, test runs and ngspice sessions of two
helpers, while the run at e957222 had the machine to itself. Part of the difference in
wall clock is therefore the load, not the change. Neither run was repeated on 2 cores.

Most of the difference comes from the fix of review R6. signoff runs each bench with
OMP_NUM_THREADS=1, and nproc honours that variable, so the pool's default was one ngspice
at a time. pool::jobs_limit now counts the cores with that variable and OMP_THREAD_LIMIT
left out.

The benches also run fewer and shorter transients than before, since review R4 made each
deck's timing follow from its point. The pi_playback bench alone, run outside signoff on a
copy of the bench at the two states of correlate.tcl, took 250.6 s of wall clock and
1284 s of CPU before that change and 132.9 s and 594 s after it.

### 5.2 Core-minutes per part

Design review D5 gave each part of `.ci/run` a budget in core-minutes, and `.ci/run` prints
each part's figure. A part's core-minutes are the CPU time (user and system) of the part
and its children. The design review at commit cce0c7e revised the budgets (finding E2 in
`doc/design_review.rst`, and the plan's section Budgets). They allow `.ci/run` under 60
minutes on 2 cores with three corners, counted as a sum of core-minutes per part.

The table gives each part's wall clock and core-minutes at the runs of section 5.1, and
its budget in the present plan.

| Part | 68d0070 | a94a7fd | 78d74c7 | 3c66482 | 7daf4c8 | c8a31ab | 0fa3eb4 | Budget (core-minutes) |
|---|---|---|---|---|---|---|---|---|
| tests/run | 224 s, 3.94 | 305 s, 5.44 | 310 s, 5.50 | 325 s, 5.95 | 266 s, 4.95 | 222 s, 4.12 | 329 s, 6.07 | 8 |
| signoff run signoff/sky130_nets.toml (the benches at tt, the three faults' re-runs and signoff's own work) | 223 s, 20.17 | 246 s, 21.86 | 275 s, 20.88 | 243 s, 21.89 | 244 s, 21.97 | 226 s, 21.41 | 272 s, 22.66 | 28 a corner for the nets, drive and sta configurations together |
| CI's sample (`liberty/characterise_sample.tcl`) | 48 s, 6.17 | 122 s, 14.15 | 146 s, 14.04 | 130 s, 14.53 | 122 s, 14.71 | 120 s, 14.35 | 88 s, 6.30 | 10 |
| mapping (`liberty/map_counter.tcl`, both libraries) | not built | not built | not built | not built | not built | not built | 3 s, 0.04 | within the sample's row |
| signoff run signoff/sky130_cells.toml (signoff's re-simulation and `[[rebuilt]]`) | 6 s, 0.24 | 33 s, 1.42 | 32 s, 1.32 | 28 s, 1.28 | 27 s, 1.19 | 26 s, 1.12 | 38 s, 1.72 | 6 |
| signoff run signoff/sky130_drive.toml (the benches drive and spef_readback at tt and the faults' re-runs) | not built | not built | 153 s, 8.36 | 154 s, 8.53 | 149 s, 8.83 | 135 s, 8.13 | 172 s, 9.46 | within the nets' row |
| signoff run signoff/sky130_sta.toml (the bench sta_path at tt) | not built | not built | not built | 159 s, 5.36 | 157 s, 5.37 | 181 s, 12.00 | 222 s, 13.14 | within the nets' row |
| all of .ci/run | 502 s, 30.6 | 705 s, 43.0 | 917 s, 50.2 | 1040 s, 57.6 | 965 s, 57.0 | 910 s, 61.2 | 1125 s, 59.4 | 110 for three corners |

CI's sample was inv_4 and nand3_1 at 68d0070, inv_4 and sdfxtp_1 on a subset of its grid
from a94a7fd to c8a31ab, and has been the sample of section 4.4 since issue 20. From issue 18 on, the drive configuration also re-runs the fault
pi_swapped_full_readback. From issue 19 on, the bench drive computes Ceff through the
driver's resistance, which its CPU barely shows, and the bench sta_path runs the nine unseen
points in place of three, with three SPEFs a net and driver. That took sta from 5.37 to
12.00 core-minutes (583 ngspice runs and 144 runs of sta, against 3 points' worth before).

Against the present budgets, CI's sample was over at every run from a94a7fd to c8a31ab,
and at 0fa3eb4 it is within its budget at 6.30 core-minutes, the mapping adding 0.04. The
benches and faults of corner tt are over at every run from 78d74c7 on, where at 0fa3eb4
the nets, drive and sta configurations come to 45.26 core-minutes. signoff does not give
its benches' and faults' CPU apart. The benches still run one structure at a time, and the
full decks of a point are not shared between them, since the plan's deck cache and single
pool (design review E2) are not built. signoff/pending holds the rows budget:sky130_nets
and budget:deck_cache for these.

The whole of `.ci/run` at 0fa3eb4 measured corner tt alone. The plan estimates about 131
core-minutes for three corners on the pattern of the review run at cce0c7e, which is over
its total.

Before the revision, the plan allowed 5 core-minutes for the tests, 12 for one corner's
benches and 5 for its faults, and 45 minutes on 2 cores, about 90 core-minutes, for the
whole of `.ci/run`. tests/run was over that budget at a94a7fd, 78d74c7 and 3c66482, and
its row left signoff/pending with the revision.

Outside `.ci/run`, the plan allows 60 core-minutes for the library of every cell at one
corner. `bin/stray-ledger liberty/characterise_tt.tcl` at commit 5128572 took 614.39
core-minutes for the eight cells at tt, counted as the wall clock of its ngspice runs at one
core a run, and 79 minutes of wall clock on 8 cores (reports/liberty_tt.md). sdfxtp_1 took
452.85 of them and dfxtp_1 62.33, most of it the setup and hold searches on the 8 × 8
constraint grid. signoff/pending holds it as budget:library_tt.

## 6 Layout

The table gives each folder of the checkout and what it holds.

| Folder | Contents |
|---|---|
| `bin/` | the launcher `stray-ledger` |
| `tcl/stray_ledger/` | the package, with one file for each command and the files they share (session.tcl, spice.tcl, pool.tcl, rcgraph.tcl, liberty.tcl, fem.tcl, magic_tech.tcl, openroad_fs.tcl and characterise_ff.tcl) |
| `decks/` | the SPICE deck templates |
| `magic/` | the Magic scripts for the extraction view |
| `fem/` | the gmsh and getdp templates for the cross-section solver |
| `stacks/` | the stack generator, the generated ITF and its settled FEM boundary |
| `structures/` | the drawing script and the GDS reader, whose drawings go to `tests/cases/` |
| `liberty/` | `grid.tcl` (each cell's grid and each driver's unseen points), the scripts that measure its figures, the characterised Liberty and the scripts that write it |
| `signoff/` | the configurations, the copies of the locked limits, the benches, pending and check_pending |
| `tests/` | the tcltest files and their runner, the cases, the fault patches and the list of misses |
| `sta/` | the Tcl that OpenSTA runs for the SPEF read-back and proof 3's path |
| `examples/` | the sessions |
| `docs/` | the command reference (`docs/commands.md`) and the findings (`docs/findings.md`) |
| `doc/` | the review table (`doc/design_review.rst`) |
| `reports/` | short reports, each naming the command and commit that made it |

Sessions write their results under `out/`. The extracted cells, signoff's runs and CI's
sample go under `build/`.

## 7 Commands

`docs/commands.md` describes each command of section 1.2 and the launcher
`bin/stray-ledger`. The sessions `examples/line_m1.tcl` and `examples/pair_m1.tcl` run
them. The second passes `-solver fem` to check_capacitance, because the installed OpenROAD
has no field solver.

## 8 Limitations

### 8.1 Scope

The Liberty exists at corner tt only, since the corners ss and ff are not built (section
1.3). characterise handles combinational cells and rising-edge flip-flops without set or
reset, sdfxtp_1 and dfxtp_1.

The setup and hold tables carry a guard against their interpolation, estimated from their
own grid values, and check_constraints tries them at 9 points a table and at its fixed
cases (docs/commands.md, sections 14.7 and 14.13). The pulse-width tables carry no guard.

### 8.2 Extraction

Magic 8.3.629's extresist keeps a net's whole substrate capacitance on its original node
and adds the couplings again on the new nodes, which on line_m1 gives 1.51% more than the
plain extraction (reports/line_m1_tt.md). extract_rc therefore takes the resistors from
extresist and the capacitance from the plain extraction less the cells alone. It spreads
that capacitance over the nodes by the drawing and Magic's rules of each layer, as
docs/commands.md describes under extract_rc. The network's totals then equal the plain
figures by construction. That equality is asserted, and is no check of the extraction.
The spread is checked against a hand model of every drawn net in `tests/spread.test`,
which holds each load's Elmore delay and the net's y2 within 2%.

Magic extracts a straight run between two nodes as one resistor. The NET.sK labels, at
most 10 µm apart, bound that length.

Couplings are grounded, as quiet aggressors, until the crosstalk release.

### 8.3 Capacitance solvers

check_capacitance's default solver, OpenROAD's field solver, is not installed here. Its
script writer and result reader are tested on their own, never against OpenROAD.

The 2D solver covers cross sections only. A net whose compared length holds a conductor
that does not run parallel to it fails, and the failure names that conductor.

### 8.4 Reduced models

With inv_4, the pi's delay misses its bound at one point (p7, a rising input of 988 ps
slew with no extra load) on four nets, by 5.08% to 8.91%. It also misses at p1 (a rising
input of 15.2 ps slew) on fanout4, by 5.13%. Each of those five figures, and only it, is
left out of the delay gate and named in signoff/pending with its measured error. The
receivers enter the reduced model as linear pin capacitances, which misstate an edge on a
short net (docs/findings.md).

The two-pole model's step delay misses 5% of ngspice's at fanout4's loads f.l1 (6.40%) and
f.l2 (6.02%). Both loads are left out of that gate and named in signoff/pending.

### 8.5 drive_net

drive_net's delay, the pin's 50% crossing by the Ceff that takes the pi's charge through
the driver's resistance, misses 5% at 3 of 288 point-edges, where the pi itself misses on
the receivers' load. The plan's first form, kept beside it, misses at 42. The Thevenin slew
misses 10% at 11, and the two-pole load delay behind it misses 5% at 9 of 396
(docs/findings.md, sections 9 and 12). Each is left out of its gate alone and named in
signoff/pending.

The Thevenin resistance follows a rule made for CMOS drivers. A linear resistor driver's
shielded slew comes out a quarter of its true value, which `tests/drive_net.test`
drive_net-5 holds as a listed miss.

### 8.6 OpenSTA

OpenSTA 3.1.0 keeps a reduced SPEF's pi for rising outputs only. The reduced SPEF is
therefore judged on rising outputs and the full SPEF on both (docs/findings.md).

Proof 3 runs at the nine unseen points, the extra load written into the SPEF at each
load's node. OpenSTA's dmp_ceff_elmore misses the driver delay at 2 point-edges of the reduced
SPEF and 6 of the full, by up to 10.12%, and the pin slew at 1 and 6, by up to 20.63%. All
are on line_m1 with a far load but for one delay on fanout4 and two on cross_m1m2, through
the receivers' load. arnoldi misses the delay at 40 and the slew at
63, by up to 97.93% and 86.96%. sta::find_elmore is under the ideal-ramp delay at 101 loads
and points of each dmp case with the receivers' netlists, and at none with their pin
capacitance. Each is left out of its gate alone and named in signoff/pending
(docs/findings.md, reports/sta_tt.md).
