# stray-ledger

stray-ledger is a Tcl command set that proves an open kit's extraction rules. For each net
of a small set of drawn wire structures it extracts the net with Magic, checks Magic's
resistance and capacitance, reduces the net to the load that timing sees (admittance
moments, Elmore delay, the O'Brien–Savarino pi), and plays every reduced model back in
ngspice against the full extracted network, with the kit's own cell netlists as driver and
receivers.

It is for open-PDK maintainers who ship extraction rules. Every figure it reports comes
from its own runs of Magic and ngspice on the kits under `$PDK_ROOT`; no table is copied
from a shipped library. The plan is `../shared/architecture.md`; what is built so far is
sky130A at corner tt; the five structures line_m1 (one met1 line), pair_m1 (a met1 victim
between two aggressors), cross_m1m2 (a met1/met2 crossing), fanout4 (a met1 trunk with
four met2 branches) and ladder_via (met1 and met2 rungs through via1); the drivers inv_4
and clkbuf_8 and the receivers nand3_1, a221oi_1, mux2i_2 and sdfxtp_1; the sky130 tt
stack, generated from the kit's files; the commands read_kit, read_stack,
load_structure, extract_rc, check_capacitance (with a 2D finite-element cross-section
solver), reduce_net (moments, Elmore, the pi, the two-pole model) and correlate; and the
proofs 1 (pi playback), 2 (Elmore bound, with the two-pole step delay) and the exact cases
of 4 (two round wires, a wire over a plane, two coplanar strips).
Everything else of the plan stands in `signoff/pending`. Findings on the kit and on Magic
are in `docs/findings.md`.

## Set-up

The main job, the session on line_m1 at sky130A, corner tt:

    bin/stray-ledger examples/line_m1.tcl

The tests:

    tests/run

`tests/run` runs every tcltest file under `tests/` and ends with the line
`N passed, N failed`.

## What it needs

| Tool | Used for |
|---|---|
| tclsh 8.6, tcllib | the package and its tests (Debian packages tcl, tcllib) |
| magic | the extraction view, extresist, ext2spice |
| gmsh, getdp | check_capacitance -solver fem (Debian packages gmsh, getdp; /usr/bin/time from the package time) |
| ngspice | every simulation, batch mode, one thread a run |
| `$PYTHON_EXE` with KLayout's Python module | structures/draw.py, structures/read_gds.py |
| `$PDK_ROOT` with sky130A | device models (libs.tech/combined), cell netlists and Magic views |
| signoff | the project's sign-off |

The project needs the tool `signoff`. `signoff run signoff/sky130_nets.toml` runs its
checks on the benches of this project; its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `.ci/run` installs the Debian packages, runs the tests, runs
signoff on each configuration, and prints `signoff/pending`.

## Run time

`.ci/run` took 12 min 30 s wall-clock and 14 min 7 s of CPU (user 13 min 42 s, sys 26 s)
on this machine (8 cores), measured on 2026-12-20 at commit 9c1e0d5 with

    git clone main ci/main && cp -r shared ci/shared && cd ci/main
    time (HOME=$(mktemp -d) CI=true bash .ci/run)

Of that, tests/run took 77 s and `signoff run signoff/sky130_nets.toml` 672 s: its six
benches 596 s (pi_playback runs 16 pairs of net and driver at nine points, two decks a
point with both edges in each, 288 ngspice runs) and the three faults' re-runs 75 s. It was
not measured on 2 cores.

## Commands

See `docs/commands.md`: read_kit, read_stack, load_structure, extract_rc,
check_capacitance, reduce_net, correlate, and the launcher `bin/stray-ledger`. The
sessions `examples/line_m1.tcl` and `examples/pair_m1.tcl` run them; the second passes
`-solver fem` to check_capacitance because the installed OpenROAD has no field solver.

## Layout

    bin/              stray-ledger launcher
    tcl/stray_ledger/ the package: one file per command, and session.tcl, spice.tcl, pool.tcl, rcgraph.tcl
    decks/            SPICE deck templates
    magic/            Magic scripts for the extraction view
    fem/              gmsh and getdp templates for the cross-section solver
    stacks/           the stack generator, the generated ITF and its settled FEM boundary
    structures/       the drawing script and the GDS reader; the drawings go to tests/cases/
    liberty/          grid.tcl: each driver's grid and its unseen points
    signoff/          the configuration, the copy of the locked limits, the benches, pending
    tests/            tcltest files, cases, faults
    examples/         sessions
    docs/             the command reference and the review table
    reports/          short reports, each naming the command and commit that made it

## Limitations

- Only sky130A at corner tt is built; signoff/pending lists the rest.
- With inv_4, the pi's delay at one point (p7: 988 ps input slew, rising, no extra load)
  of four nets misses its bound (5.94% to 8.27%). Each of those four figures, and only
  it, is left out of the delay gate and named in signoff/pending with its measured
  error: the receivers enter the reduced model as linear pin capacitances, which misstate
  a slow edge on a short net (docs/findings.md).
- The two-pole model's step delay misses 5% of ngspice's at fanout4's f.l1 (6.86%) and
  f.l2 (6.11%); both loads are left out of that gate and named in signoff/pending.
- check_capacitance's default solver, OpenROAD's field solver, is not installed here;
  its script writer and result reader are tested on their own, never against OpenROAD.
- The 2D solver covers cross sections only: nets whose compared length holds a conductor
  that does not run parallel to them fail, named.
- Magic 8.3.629's extresist keeps a net's whole substrate capacitance on its original node
  and adds the couplings again on the new nodes (line_m1: +1.51% over the plain
  extraction; reports/line_m1_tt.md). extract_rc therefore takes the resistors from extresist and the capacitance
  from the plain extraction less the cells alone, spread over the nodes by the drawing and
  Magic's rules of each layer; see docs/commands.md, extract_rc. The network's totals then
  equal the plain figures by construction: that equality is asserted, and is no check of
  the extraction. The spread is checked against a hand model of every drawn net
  (tests/spread.test: each load's Elmore delay and the net's y2 within 2%).
- Magic extracts a straight run between two nodes as one resistor; the NET.sK labels, at
  most 10 µm apart, bound that length.
- Couplings are grounded (quiet aggressors) until the crosstalk release.
