# stray-ledger command reference

## 1 Conventions

### 1.1 Units, options and results

The commands print lengths in µm, capacitances in fF, resistances in Ω, times in ps and
voltages in V. The results they return are in SI units (m, F, Ω, s).

Each command checks its options. An unknown option, a missing value or a bad value fails
with a message that names it. A command that needs the result of an earlier step and finds
it missing fails and names the command to run first.

Each result records the kit, the corner, the structure and the hash of the structure's
file. A command that finds a result made from other inputs than the session's fails and
says which (design review L1).

A command writes its files under `out/CELL/CORNER`, where CELL is the loaded structure's
cell and CORNER the session's corner. When the environment variable SL_OUT is set, its
value takes the place of `out`.

A node is settled when it stands within 1% of VDD of the level it should hold. Every
settle check of this reference uses that band.

References such as "design review L1" or "review R4" name a row of the review table in
`doc/design_review.rst`. "Second review, case 2" names a case of that file's section 5,
which its section 9 writes out.
"architecture.md" is the plan.

### 1.2 Errors

Four measures of error serve the proofs, the benches and the reports, and they are defined
here once.

The point error of a delay is |model − ngspice| / max(ngspice, 40 ps), in %. With a bound
of 5 it is the specification's "within 5% or 2 ps", since 2 ps is 5% of 40 ps.

The slew error of a slew at the driver pin is |model − ngspice| / max(ngspice, 30 ps), in
%. With a bound of 10 it is the specification's "within 10% or 3 ps"
(`signoff/sky130_drive.limits.toml`).

The relative error is |model − reference| / |reference|, in %, with no floor. It fails on
a reference of 0.

The signed error is model − ngspice. It is optimistic where it is negative (the model is
early), pessimistic where it is positive, and exact where the two figures are equal.

Each of the four fails on a figure that is not a finite number (NaN, infinite, empty or
text), naming it.

## 2 stray-ledger

`bin/stray-ledger` runs a session script command by command in tclsh, with the package
loaded.

    bin/stray-ledger [SCRIPT [WORD ...]]

The launcher takes the arguments in the following table.

| Argument | Description |
|---|---|
| SCRIPT | A Tcl script of session commands. Without it, the commands are read from standard input. |
| WORD | A word that the script finds in `::argv`, in order. Without SCRIPT there are none. |

A command that fails is reported with its line, and the commands after it still run.
Lines that start with `#` are comments. The exit status is 0 when every command ran. It
is 1 when any command failed, and every failure is then listed at the end (design review
O5). A script that ends inside a command counts as a failed command. A script that cannot
be read gives the exit status 2.

The following command runs the session on line_m1.

    bin/stray-ledger examples/line_m1.tcl

## 3 read_kit

read_kit reads one kit at one corner. It takes the device models from
`libs.tech/combined`, the cells' netlists and Magic's technology.

    read_kit -pdk PDK -corner CORNER

The switches are given in the following table.

| Switch | Description |
|---|---|
| -pdk | The kit's name under `$PDK_ROOT`. Only sky130A is accepted, and any other name fails, naming the kits found under `$PDK_ROOT`. |
| -corner | tt, ss or ff, as the corner table below gives them. |

Each corner sets the devices, the supply, the temperature and Magic's extraction style, as
the following table gives them. The last column holds signoff's names of the corner's
resistance and capacitance.

| Corner | Devices | VDD | Temperature | Magic extraction style | res, cap (signoff's names) |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 25 °C | ngspice() | typ, typ |
| ss | ss | 1.60 V | 100 °C | ngspice(hrhc) | high, high |
| ff | ff | 1.95 V | -40 °C | ngspice(lrlc) | low, low |

Only tt is in the specification and the benches so far.

The cells are the kit's layout extracted with its capacitance. This is the netlist that
signoff simulates for every configuration of the project, each of which sets
`parasitics = "c"` (architecture.md, Cells in every simulation). Outside signoff read_kit
includes `build/extracted/CELL.spice` for the eight cells of the plan, and it writes a models
header that holds the same files as signoff's. For a cell whose file is missing it runs
`signoff extract signoff/sky130_cells.toml CELL ...` from the checkout's root, which takes
about 2 s. A missing signoff command, a failed extraction or a file that the extraction
did not write fails, naming it. The kit's
plain SPICE netlist is not used, because the kit's Liberty differs from it by about 29% on
inv_4's arcs. The bench netlist_match (section 17.5) counts the elements that differ
between signoff's netlist and these files.

Under signoff, that is with SIGNOFF_CORNER set, read_kit uses signoff's models header
(SIGNOFF_HEADER) and cell netlist (SIGNOFF_NETLIST). It fails when SIGNOFF_CORNER,
SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_RES or SIGNOFF_CAP differ from the
corner's row.

The following command reads sky130A at tt.

    read_kit -pdk sky130A -corner tt

## 4 read_stack

read_stack reads a process stack from an ITF file.

    read_stack -itf FILE

The switch is given in the following table.

| Switch | Description |
|---|---|
| -itf | The ITF file. read_kit must have run first. |

The file is read by the conventions of Field Solver (fsv), sections Status, Conformal
dielectrics, Read ITF and Limitations. Layers are listed from top to bottom. The ground
plane, z = 0, is the top of the lowest planar dielectric, which lies below it and is
returned as `substrate`. A planar DIELECTRIC advances z by its THICKNESS. A CONDUCTOR's
bottom is the top of the planar dielectric listed below it, and the conductor is embedded
in the dielectric listed above it. A conformal dielectric, one with THICKNESS=0 and with
SW_T, TW_T or both, wraps the conductor listed below it. A VIA spans from the top of its
FROM conductor to the bottom of its TO conductor.

The keywords WMIN, SMIN, LAYER_TYPE, CRT1, CRT2 and T0 are read and ignored, and those
found are printed. read_stack fails, naming the file and the line, on any other keyword, on
a repeated layer name or keyword, on a conformal dielectric with a THICKNESS other than 0 or
with BW_T, on a number that does not parse or is out of range, on a VIA that names no
conductor or runs downwards, on a brace that is not closed, on a conductor that is thicker
than its dielectric or lies below the ground plane, and on a kit, corner or
GLOBAL_TEMPERATURE other than the session's (design review L1, L5). tests/stack.test holds
one garbled file per rule, under `tests/cases/itf/`.

The result holds the keys `file`, `hash`, `kit`, `corner`, `substrate`, `technology` and
`ignored`, and the layers in the forms of the following table. Lengths are in µm, sheet
resistance in Ω/sq and via resistance in Ω.

| Key | Form |
|---|---|
| dielectrics | A list from bottom to top, each element {name zbot ztop er}. |
| conformal | A list, each element {name conductor er sw_t tw_t}. |
| conductors | A dict from each name to {zbot ztop thickness rpsq etch}. |
| vias | A dict from each name to {from to zbot ztop rpv area}. |

`stacks/make_sky130.tcl -corner tt` writes `stacks/sky130_tt.itf` from the kit's files,
each figure followed by the file and line it came from. The z and thickness figures come
from Magic's `height` lines, and RPSQ and RPV from
`libs.tech/combined/rescap/res_typical__cap_typical.spice`. Each dielectric's permittivity
is derived so that every conductor's parallel-plate capacitance to the ground plane equals
Magic's `defaultareacap` of that conductor in the style ngspice(). The kit ships no
dielectric constants, so the field solution tests Magic's fringe and coupling rules, not
its area ones. Only tt is built.

The following command reads the stack of tt.

    read_stack -itf stacks/sky130_tt.itf

## 5 load_structure

load_structure reads one drawn structure, that is its wires, its labels, and the
annotation on layer 235/0 that names the cell at each terminal.

    load_structure -gds FILE -cell CELL

The switches are given in the following table.

| Switch | Description |
|---|---|
| -gds | The structure's GDS file, drawn by `structures/draw.py`. |
| -cell | The structure's cell. A cell that is not in the file fails, naming the cells found. |

The annotation is a list of terminals separated by `;`. Each terminal reads
`driver LABEL CELL PIN` or `load LABEL CELL PIN`, where LABEL is NET.drv or NET.lK. A
missing terminal label, a label off its wire, a net without a driver or a load, or a
missing annotation fails, naming it. The file is read by `structures/read_gds.py` under
`$PYTHON_EXE`.

`structures/draw.py` draws the structures. It writes no timestamps, so it regenerates the
committed files byte for byte (tests/structure.test checks line_m1). The five structures
are described in the following table.

| Structure | Nets | Drawing | Driver | Receivers |
|---|---|---|---|---|
| line_m1 | w | One met1 wire 0.14 µm wide and 1000 µm long, with labels w.sK every 10 µm. | inv_4 Y at w.drv | nand3_1 A at w.l1 |
| pair_m1 | victim, agg1, agg2 | Three met1 wires 0.14 µm wide and 0.14 µm apart, 200 µm long, the victim in the middle. At each end the victim runs on 5 µm, and each aggressor turns 4 µm away and runs on 5 µm, so that the cells of one end clear each other. | inv_4 Y at each NET.drv | nand3_1 A at each NET.l1 |
| cross_m1m2 | a, b | Net a runs 50 µm on met1 along x. Net b runs 50 µm on met2 along y and crosses a at 90° in its middle, with the labels a.x1 and b.x1 at the crossing. The ends of b turn by 5 µm met2 stubs. | inv_4 Y at a.drv and b.drv | nand3_1 A at a.l1 and b.l1 |
| fanout4 | f | A met1 trunk of 95 µm along x, with four met2 branches through via1 at x = 20, 45, 70 and 95 µm. The branches are 10, 20, 30 and 40 µm long, alternately up and down, each ending in a 5 µm met2 stub. | inv_4 Y at f.drv | nand3_1 A (f.l1), a221oi_1 A1 (f.l2), mux2i_2 A0 (f.l3), sdfxtp_1 D (f.l4) |
| ladder_via | v | Ten rungs of 10 µm, 0.14 µm wide, alternately met1 (the first) and met2, joined by one via1 cut at each of the nine junctions. | inv_4 Y at v.drv (met1) | nand3_1 A at v.l1 (met2) |

The following command loads line_m1.

    load_structure -gds tests/cases/line_m1.gds -cell line_m1

## 6 extract_rc

extract_rc runs Magic's resistance extraction on every net of the loaded structure.

    extract_rc -cell CELL [-with magic]

The switches are given in the following table.

| Switch | Description |
|---|---|
| -cell | The loaded structure's cell. |
| -with | The extractor. Only magic is accepted. |

### 6.1 Magic runs

extract_rc makes the Magic runs of the following table, each in its own folder under
`out/CELL/CORNER/extract/`.

| Run | What Magic does |
|---|---|
| view | It draws the structure with each terminal's kit cell placed from the kit's Magic view. The cell's pin, which is the pin's locali label nearest the cell's centre, sits on the terminal, and the cell's body is turned away from the wire. An mcon and a metal1 pad join the pin to a met1 terminal, and via1 with a metal2 pad joins it to a met2 terminal. The whole is flattened (`magic/view.tcl`). |
| cells | It draws the same cells at the same places, without the wires and pads. |
| rc | It runs `extract all`, `ext2sim labels on`, `ext2sim`, `extresist all` and `ext2spice`, with cthresh 0, rthresh 0 and extresist on, at the corner's extraction style (`magic/extract.tcl`, resist 1). |
| plain, cells_plain | It runs `extract all` and `ext2spice` with cthresh 0, on the view and on the cells alone (`magic/extract.tcl`, resist 0). |

### 6.2 Resistors

A net's resistors are extresist's network (`VIEW.res.ext`) between the pin nodes. A pin
node is the node where the terminal's via stack lands on the cell's pin. It is found among
the nodes reached from the terminal's label within the stack's footprint, which is the
pads' square. A node is on the cell's pin when it is the node of the pin's label INST.PIN
or is joined to that node by a resistor. The pin node is the node on the pin that lies
nearest the terminal point, or, where no node is on the pin, the node nearest the terminal
point. Where extresist has merged the landing into a node further along the pin's locali,
that node is taken and extract_rc reports it. A name that extresist gives to two nodes, as
it does for a pin labelled twice such as a221oi_1's A1, is never a pin node.

The pin's label decides the choice because the pin's locali may lie over the gate it
drives, with a node of the poly below at the same point. On fanout4's a221oi_1 A1 that node
sits 152 Ω of licon below the landing. The rule without the pin's label took it, and the
Elmore delay at f.l2 came to 1.601 ps against the hand model's 1.251 ps (tests/spread.test).

Nodes inside a placed cell's bounding box, other than labels and the path to the pin node,
belong to the cell and are dropped with the cell's devices. The cells enter every playback
as their own netlists.

The resistors are read from `VIEW.res.ext` and not from extresist's SPICE netlist, because
ext2spice folds every label of a net into one node name through the `.ext` file's
equivalences, which drops the resistors between labels. In the run
`bin/stray-ledger examples/line_m1.tcl`, `extract/rc/line_m1_view_rc.spice` holds 84
resistors, none of them between two w.sK labels, against 185 `resist` lines of net w in
`extract/rc/line_m1_view.res.ext`.

### 6.3 Capacitance

A net's capacitance is each component of the plain extraction, ground and each coupling to
another net, less the same component of the cells-only extraction. The capacitance that
extresist itself writes is not used, because Magic 8.3.629 keeps the net's whole substrate
capacitance on its original node and adds the couplings again on the nodes it makes.
extract_rc reports that figure beside the plain one. On line_m1 it is 87.537 fF against
86.236 fF, +1.51% (reports/line_m1_tt.md).

The capacitance is spread over the kept nodes by the drawing and by Magic's rules of each
layer (`spread_weights`). Each drawn box of the net, and each pad of its terminals' via
stacks, is cut along its long axis at the midpoints between the nodes that lie on it, and
each node takes the stretch nearest it. The pin nodes take none, because they lie under the
label, behind the stack's cuts.

Ground capacitance is weighted by the layer's rule in the corner's extraction style,
areacap × width + 2 × perimeter per µm, with `defaultareacap` and `defaultperimeter` from
Magic's technology file. At 0.14 µm a met1 µm weighs 84.75 aF and a met2 µm 77.97 aF
(sky130A, ngspice()), so a met2 node of a met1/met2 net does not take its area share of the
met1 figure.

A coupling to another net of the structure is weighted on the same layer where that net's
box faces the stretch across a gap s within the style's sidehalo of 8 µm, with no box of
the layer between, by sidewall / (s + offset) (`defaultsidewall`). On the other layer it is
weighted where the stretch lies within that net's box widened by the layers' vertical gap,
which is 0.27 µm between met1 and met2. cross_m1m2's coupling between a and b therefore
sits on the nodes a.x1 and b.x1 at the crossing, and on no node along the rest of either
wire. A coupling to a placed cell's own net sits at that cell's terminal, or at the kept
node nearest the cell when the terminal is another net's.

Each share is then scaled to the plain figure of its component, so that the network's
total and each coupling equal the plain extraction less the cells alone by construction.
extract_rc asserts that equality within 0.5%. The assertion is bookkeeping and no check of
the extraction, since a 1.3× error in the wire's ground capacitance passes it on all eight
nets (review R1). tests/spread.test checks the spread instead, against a hand model of
every net of the five structures written from the drawing. Each load's Elmore delay and the
net's y2 must agree within 2%, and the planted 1.3× error
(`tests/faults/ground_1p3.patch`) fails the test.

### 6.4 Failures

extract_rc fails, with a message that names the net, on the assertion of section 6.3, on a
coupling to another net of the structure where no part of the drawing faces that net within
the sidehalo, and on a coupling to a net of Magic's view that is neither the structure's
nor a placed cell's. It also fails on a net with no resistor, on a terminal without a node
in Magic's network, where no pin node is found at a terminal's mcon, on a floating node, on
a ground capacitance less the cells' that is not positive, and on a line of Magic's output
that it cannot parse. A Magic run that exits with a status other than 0 or writes no
netlist fails, naming the run's folder and its log.

### 6.5 Result

The result holds a graph per net with the keys `net`, `root`, `caps`, `res`,
`couplings`, `loads`, `pins` and `figures`. The `figures` hold ground_by_layer and, for
each other net of the structure, coupling_nodes, which are the nodes that take the
coupling and their shares. The result is written to `out/CELL/CORNER/rc.tcl`.

The following example extracts line_m1, and the lines after the command are what it
prints.

    extract_rc -cell line_m1 -with magic
    extract_rc: net w: plain 86.236 fF, cells only 1.434 fF, wire 84.802 fF, network 84.802 fF (104 nodes, 103 resistors); extresist's own netlist 87.537 fF (+1.51% of plain)
    extract_rc: net w: ground by layer met1 84.714 fF

## 7 check_capacitance

check_capacitance checks Magic's capacitance of one net against a field solution.

    check_capacitance -net NET [-tol_total T] [-tol_coupling T] [-seed S] [-solver openroad|fem]

The switches are given in the following table.

| Switch | Description |
|---|---|
| -net | A net of the loaded structure. read_kit, read_stack and load_structure must have run. |
| -tol_total | The relative tolerance of the total. It is the standard error for openroad and the change between two refinements for fem. The default is 0.005. |
| -tol_coupling | The relative tolerance of each coupling, for openroad only. The default is 0.005. |
| -seed | The random seed, for openroad only, since fem is deterministic. The default is 1. |
| -solver | openroad, the default, or fem. |

### 7.1 Solvers

With `-solver openroad`, check_capacitance first asks the installed openroad whether
read_itf, add_field_solver_box and solve_capacitance exist. Where they do not, it fails,
naming the missing commands and the version. Otherwise it writes a script of read_itf,
add_field_solver_box -net -layer -rect for every box, and solve_capacitance -nets
-tol_total -tol_coupling -seed, runs it, and reads the returned dict (Field Solver (fsv),
section Solve Capacitance). The installed OpenROAD 26Q2 has none of the three commands, so
this path has not run on this machine.

With `-solver fem`, check_capacitance solves the net's cross section in 2D with gmsh and
getdp, cut across the middle half of the net's longest run. Every conductor there must run
parallel to the net over that length. Where one does not, the net fails, named as not
checked by a field solution (design review L2). The outer boundary is the one settled for
the stack, `stacks/sky130_tt.fem`, written by `stacks/settle_fem.tcl`. A boundary file
settled for another stack fails.

### 7.2 Magic's column and the report

Magic's column is per unit length. It is the plain extraction of the structure's wires
alone at their drawn length, less the same at half of it (drawn by
`structures/draw.py -length`), divided by the difference of the lengths, so that the line
ends cancel.

The report gives, for each net, the total, the ground and each coupling from the field
solver, with its standard error where the solver gives one and the window leakage, which is
0 for boxes and cross sections. Beside each it gives Magic's value and the difference
(Magic − field) in %. A text histogram per layer of those differences follows, over every
net and component solved in the session. The report is written to
`out/CELL/CORNER/capacitance.txt`.

The following command checks pair_m1's victim with the 2D solver.

    check_capacitance -net victim -tol_total 0.005 -seed 1 -solver fem

### 7.3 Proof 4, the fem solver against exact forms

`fem::proof4` compares the fem solver with closed forms. tests/fem.test runs it with
`-node_cap 20000`, and the figures below are from that run at commit b52b289. With a
uniform permittivity each two-wire cross section is compared with a closed form that is
exact, so the tolerance is the solver's own, 0.5%. The cases are given in the following
table.

| Case | Exact form | Field solution |
|---|---|---|
| two round wires, a = 0.5 µm, d = 2 µm | π ε / acosh(d / 2a) | within 0.5% (fem-1.2) |
| a round wire over the plane, a = 0.5 µm, h = 2 µm | 2π ε / acosh(h / a) | within 0.5% (fem-1.3) |
| two coplanar strips of zero thickness, W = S = 1 µm, far from ground | ε K(k′)/K(k) = 1.5634 ε, k = S/(S + 2W) | 1.5645 ε as the limit over T = 0.05, 0.025 and 0.0125 µm, +0.072% (fem-1.7) |

K is the complete elliptic integral of the first kind, computed by the arithmetic–geometric
mean. The coplanar strips' form is the conformal-mapping result. The 2D solver cannot mesh
a strip of zero thickness, so the strips are drawn at three thicknesses, each half the
last. The value at T = 0 is taken from C(T) = C0 + a T + b T ln T through the three,
because the steps shrink by 1/1.81 each and not by 1/2 as a term in T alone would give. The
two-line formula of Sakurai and Tamaru (1983) is computed again and printed beside the
field solution, and it is not compared, since its stated accuracy and range of validity
are not at hand.

## 8 reduce_net

reduce_net reduces one extracted net to the load that timing sees.

    reduce_net -net NET [-models {moments elmore pi twopole}] [-ramp TR]

The switches are given in the following table.

| Switch | Description |
|---|---|
| -net | A net of the extraction. A net that is not in it fails, naming the extraction's nets. |
| -models | Any of moments, elmore, pi and twopole. The default is all four, and another name fails. |
| -ramp | The 0–100% time of the saturated ramp for which the two-pole figures are given, a time above 0. The default is 100 ps. |

### 8.1 Loads

Couplings are grounded, as quiet aggressors with a Miller factor of 1. Each load carries
its receiver's input pin capacitance by edge (architecture.md, Cells in every simulation).
The source of the figure depends on the receiver, as the following table gives.

| Receiver | Rising edge at the pin | Falling edge at the pin |
|---|---|---|
| a cell that `liberty/grid.tcl` lists, which includes the four receivers nand3_1, a221oi_1, mux2i_2 and sdfxtp_1 | rise_capacitance of `liberty/sky130_CORNER.lib` | fall_capacitance of the same Liberty |
| any other cell | charge over swing in ngspice (`decks/pin_capacitance.sp`), the mean of the rise and fall figures, with the side levels of section 13.3 | the same figure |

Each load of the result holds the keys cpin_rise and cpin_fall, the pin capacitance of a
rising and of a falling edge at the pin, and cpin_source, which is liberty or ngspice. The
load's cpin, which every model of reduce_net takes, equals its cpin_rise. The models that
reduce_net returns are therefore those of a rising edge at the receivers, as the reduced
SPEF ships them (section 10).

Where another step needs the other edge, edge_graph sets every load's cpin to the figure
of that edge plus any extra load, and what cpin held before is dropped. edge_graph serves
proof 1's pi of each input edge, proof 3's ramp decks with pin capacitance, drive_net and
the full read-back's falling output. It takes each figure through load_cpin. A load that
lacks the edge's figure fails, naming the net, the load and the edge, and the other edge's
figure is never taken in its place (review R9). A figure that is not a finite capacitance
of 0 F or more fails as well.

Where a load's receiver is a characterised cell, reduce_net checks the Liberty's
nom_voltage and nom_temperature against the session's corner, as drive_net does, and a
Liberty of other conditions fails (design review L1). A Liberty file, cell or pin that is
missing fails, naming it. The parsed Liberty is kept by its path and modification time, so
a Liberty written during the session is read again.

### 8.2 Models

The models are computed as follows.

The moments y1, y2 and y3, in F, F s and F s², are those of the admittance at the driver's
pin node. They are built bottom-up. A resistor R in front of a subtree with the moments
(a1, a2, a3) gives (a1, a2 − R a1², a3 − 2R a1 a2 + R² a1³).

The Elmore delay at each load, in s, is the sum over the resistors on its path of R times
the whole capacitance downstream of the resistor.

The pi is the O'Brien-Savarino pi, with c_far = y2²/y3, R = −y3²/y2³ and
c_near = y1 − c_far. c_near sits at the driver, and SPEF and OpenSTA call it C2 and c_far
C1. Moments that are not physical (y2 ≥ 0, y3 ≤ 0 or c_near < 0) fail, and nothing is
clamped.

The two-pole model of each load starts from the transfer moments m1, m2 and m3 by path
tracing, with m_q(i) = −Σ over the resistors e on the path to i of R_e Σ over the nodes j
downstream of e of C_j m_(q−1)(j). It is the [1/2] Padé approximation from them, or the
[0/2] form from m1 and m2 where the [1/2] poles are not both real and negative. The result
and the printed line say which form was taken and why. The model's 50% delay and 20–80%
slew are given for a step and for the saturated ramp, found by bisection with a fixed count
of steps.

A net whose resistor graph has a loop is a mesh. Its moments come from nodal analysis, with
one solve per moment (math::linearalgebra), its Elmore delay is −m1, and the result says
kind mesh. None of the five structures is a mesh, and tests/twopole.test takes a loop net
through the nodal path.

### 8.3 Result

reduce_net returns a dict with the keys net, graph, stamp, kind and moments, and elmore,
pi and twopole where those models were asked for. It prints the moments and each model,
writes the result to `out/CELL/CORNER/reduce.tcl` and keeps it in the session.

The following command reduces line_m1's net without the two-pole model.

    reduce_net -net w -models {moments elmore pi}

## 9 drive_net

drive_net gives the load that the driver's tables see, and the waveform behind it
(architecture.md, Drive, and second review, case 2).

    drive_net -net NET -driver CELL -pin PIN [-ceff] [-slew PS [-load FF]]

The switches are given in the following table.

| Switch | Description |
|---|---|
| -net | A net that reduce_net has reduced. |
| -driver | The driving cell, a cell of the project's Liberty `liberty/sky130_CORNER.lib`. |
| -pin | Its output pin. The cell must have one timing arc to it, from one input, with no `when`. |
| -ceff | Runs the Ceff iteration and the Thevenin driver. Without it only the lumped figures are given. |
| -slew | The input's 20–80% slew in ps, a number above 0. With it drive_net runs one point, whose id is given. |
| -load | The extra load in fF at the net's loads, shared equally among them as the decks put it, a number of 0 or more. It needs -slew, and its default is 0. |

Without -slew and -load drive_net runs the driver's nine unseen points of `liberty/grid.tcl`,
p1 to p9 (section 13.2). A point whose input slew or total load lies outside the axes of
the driver's delay or slew table of either edge fails, naming the net, the driver and the
point, since nothing is extrapolated.

### 9.1 Figures

For each edge of the output pin drive_net takes the pi and the two-pole models of that edge,
made by edge_graph (section 8.1) with the point's extra load at each load. It gives the
figures of the following table.

| Figure | How it is found |
|---|---|
| lumped delay and slew | The tables are read at the input slew and c_near + c_far. |
| Ceff | The iteration of section 9.2. |
| delay | The pin's 50% crossing on the pi, driven by the Thevenin driver fitted at Ceff, from the input's 50% point. |
| Thevenin driver | A ramp behind a resistance R_d, fitted as section 9.3 gives. On a lumped Ceff it reproduces the table's 20–80% slew and 50% delay. |
| pin slew | The 20–80% slew of the Thevenin driver's response on the pi. The response has two poles and a zero in closed form, and its crossings are found as section 9.4 gives. |
| load delay and slew | The pin's response through each load's two-pole model from the pin, reduce_net's [1/2] Padé or its [0/2] form, as poles and residues of the product. The 50% delay is taken from the input's 50% point. |
| table delay at Ceff | The delay table read at Ceff, given beside the delay and gating nothing. |
| first form | The plan's first Ceff and the table's delay at it (section 9.6), given beside and gating nothing. |

The Liberty's nom_voltage and nom_temperature must equal the session's corner (design
review L1). The arc must hold one table of each kind, indexed by input_net_transition and
total_output_net_capacitance. A missing table, a table that does not parse and a pin that
is not an output fail. A lookup outside a table's axes fails, naming the cell, the pin and
the value.

### 9.2 Ceff

Ceff is the capacitance that takes the pi's charge at the pin's own 50% crossing, with the
driver's resistance between the source and the pin (architecture.md, Drive). The iteration
starts at Ceff = c_near + c_far. Each pass fits the Thevenin driver of section 9.3 to the
tables at Ceff, drives the pi with it in closed form, finds the pin's 50% crossing, and sets
the next Ceff to the pi's charge at that time over half the swing,

    Ceff' = c_near + 2 c_far v_far(t50)

v_far being the far capacitor's voltage, as a fraction of the swing, when the pin crosses
50%. The iteration stops when a pass moves Ceff by less than 0.1%, and the delay and the
pin slew are those of that pass.

A pass overshoots when its step reverses the direction of the step before it. From then on
each step is halved once more at every reversal, and the row counts the damped passes. When
Ceff has not settled after 30 passes drive_net fails, naming the net, the driver, the input
slew, the total load and the output edge, with the last four values of Ceff. A pass that
gives a Ceff that is not a finite number above 0 fails as well. On the 288 point-edges of
the bench drive at commit e2e4dc8 no pass was damped, and the most passes taken were 12.

On a lumped load (R = 0 or c_far = 0) the pin is a single pole through R_d Ceff, the first
pass returns c_near + c_far, and the delay is the table's at c_near + c_far
(tests/drive_net.test, drive_net-20 and drive_net-21).

### 9.3 Thevenin driver

The source is a ramp of 0–100% time dt that starts t0 after the input's 50% point, behind
the resistance R_d. R_d is ln 2 times the delay table's slope in load at c_near + c_far.
This is the rule of Dartu, Menezes and Pileggi as OpenSTA's dmp_ceff_elmore applies it
(dcalc/DmpCeff.cc, gateModelRd).

A CMOS driver's delay grows with its load as through a resistance R_eq, the delay table's
slope over ln 2. On a shielded net the pin's tail is set by the driver's linear-region
resistance, which is about half of R_eq. For a long-channel square-law device it is
(V_DD − V_t) / (2 I_sat), against about 3 V_DD / (4 I_sat) for R_eq. R_d, at ln 2 × slope,
is (ln 2)² R_eq = 0.48 R_eq. R_d thus comes from a rule and not from a fit of the pin's
tail, which no table holds.

The slope is a central difference over ±5% of c_near + c_far. Where one side leaves the
table's load axis, the difference is taken on the other side alone, from c_near + c_far
itself. A load whose 5% neighbours both lie outside the axis fails, and so does a slope, or
a table slew at Ceff, that is not above 0.

dt is the ramp time whose response through τ = R_d Ceff has the table's 20–80% slew at
Ceff. Where ln 4 τ, the slew of a step through τ, is already that slew or more, the source
is a step (dt = 0) and its slew exceeds the table's. The row's slew_fit then says step, and
otherwise ramp. t0 is the table's delay at Ceff less the response's 50% time, so that the
source's 50% delay on a lumped Ceff is the table's.

### 9.4 Responses and crossings

The pin's transfer function from the source is (1 + s R c_far) / (1 + b1 s + b2 s²), with
b1 = R c_far + R_d (c_near + c_far) and b2 = R_d R c_near c_far, and the far capacitor's is
1 / (1 + b1 s + b2 s²). A load's response is the
product of this function with the load's two-pole model, expanded in partial fractions.
Where a pole of the one equals a pole of the other within 1e-6 of the larger, drive_net
fails.

The crossings of the single-pole response that fits dt and t0 have a closed form after the
ramp. During the ramp they are found by Newton's method, in at most 50 steps, to 1e-12 of
the root. The 20%, 50% and 80% crossings of the pin's and the loads' responses are found by
sampling the response at 1000 points over the ramp time and 20 of the slowest time
constants, then by 60 steps of bisection in the first interval that reaches each level. A
level that the response does not reach in that span fails. A ramp shorter than 1e-6 of the
slowest time constant is taken as a step.

### 9.5 Result

drive_net returns a dict with the keys net, driver, pin, input, sense, ceff, rows and
stamp. ceff is 1 with -ceff and 0 without it. Each row holds id, extra (the extra load at
each load), slew, edge, pi, c_total, delay_lumped and slew_lumped. With -ceff a row also
holds the keys of the following table.

| Key | Value |
|---|---|
| ceff, passes, damped | Ceff, the number of passes it took and the number of them that were damped. |
| delay_ceff | The delay, the pin's 50% crossing on the pi from the input's 50% point. |
| slew_model | The pin's slew. |
| v_far | The far capacitor's voltage at the pin's 50% crossing, as a fraction of the swing. |
| rd, dt, t0 | The Thevenin driver of section 9.3, fitted at Ceff. |
| delay_table, slew_ceff | The tables' delay and slew at Ceff. |
| slope | The delay table's slope in load. |
| slew_fit | step or ramp, as section 9.3 gives. |
| ceff_ramp, passes_ramp, delay_ramp | The first form's Ceff, its passes and the delay table at it (section 9.6). |
| loads | A dict from each load's label to {node delay slew form}, form being the two-pole model's form. |

drive_net keeps the result in the session under its net and writes it to
`out/CELL/CORNER/drive.tcl`, a file named by the structure's cell and not by the driver's.

The following commands run the Ceff iteration on pair_m1's victim, at the unseen points
and then at one point of 100 ps with 20 fF at the net's load.

    drive_net -net victim -driver sky130_fd_sc_hd__inv_4 -pin Y -ceff
    drive_net -net victim -driver sky130_fd_sc_hd__inv_4 -pin Y -ceff -slew 100 -load 20

`correlate -proof drive` compares these figures with ngspice (section 13.7).

### 9.6 The first form, beside

The plan's first form matched the pi's charge with an ideal ramp at the pin and no driver
resistance, and read the delay from the table at that Ceff. Each pass looks up the output
slew at the input slew and Ceff, takes Tr = slew / 0.6, and sets

    Ceff = c_near + c_far (1 − (2 R c_far / Tr)(1 − exp(−Tr / (2 R c_far))))

Tr is the 0–100% time of a saturated ramp whose 20–80% slew is the table's. It stops at a
change under 0.1% and fails after 30 passes. Where wire resistance shields c_far, too little
charge reaches it, and the table's delay at that small Ceff is short. drive_net keeps this
form beside the corrected one so that the change shows. docs/findings.md gives the two
forms' errors.

## 10 write_spef

write_spef writes the session's extracted nets as IEEE 1481 SPEF, and the structure's
Verilog beside it.

    write_spef [-reduced 0|1] [-driver CELL] [-load {NET FF ...}] FILE

The switches are given in the following table.

| Switch | Description |
|---|---|
| -reduced | 1, or `-reduced` alone, writes every net as *R_NET. 0, the default, writes every net as *D_NET. |
| -driver | Every net is driven by CELL, a driver of `liberty/grid.tcl`, in place of the structure's annotated driver. Proof 3 times each structure with both drivers. |
| -load | A list of NET FF pairs. Each NET carries an extra load of FF fF, shared equally among its loads. The default is no extra load. |
| FILE | The SPEF. The Verilog goes to FILE's root followed by `.v`. |

The header holds `*T_UNIT 1 PS`, `*C_UNIT 1 FF`, `*R_UNIT 1 OHM` and `*L_UNIT 1 HENRY`, and
a `*NAME_MAP` of the nets and the instances. An instance is named by its terminal's label
with `.` replaced by `_`, as in victim_drv and victim_l1.

The two forms hold what the following table gives.

| Form | Contents |
|---|---|
| *D_NET | *CONN with the driver pin as `O` and the receiver pins as `I`, each with `*D` and its cell, *CAP with the grounded and coupling capacitances, and *RES. It holds the wire and its couplings only, because OpenSTA adds each load's Liberty pin capacitance when it reduces a *D_NET (design review D4). |
| *R_NET | *DRIVER, *CELL, *C2_R1_C1 with c_near, R and c_far (C2 being the near capacitor, at the driver), and *LOADS with one *RC per load holding its Elmore delay. |

The pi and the Elmore delays of an *R_NET hold the receivers' rise_capacitance, because
OpenSTA 3.1.0 keeps an *R_NET pi for a rising output only (design review D1,
docs/findings.md). The read-back and proof 3 therefore judge the reduced SPEF on rising
outputs alone.

A coupling between two nets of the structure is written in both nets' *CAP sections, each
net's node first, so that each node carries what reduce_net grounds on it. A coupling to a
placed cell's own node is written as grounded capacitance. Nets that reduce_net has not
reduced are reduced for the SPEF with the same code (reduce_graph), without changing the
session.

The header holds `*SPEF "IEEE 1481-1998"`, *DESIGN with the structure's cell, *DATE,
*VENDOR and *PROGRAM "stray-ledger", *VERSION, *DESIGN_FLOW, `*DIVIDER /`, `*DELIMITER :`
and `*BUS_DELIMITER [ ]` before the units. Values are written with nine significant
digits. The conversion from SI to the header's units is made in one proc for each unit
(spef_r, spef_c and spef_t).

In a *D_NET the driver's node is the driver's pin, such as victim_drv:Y, and each load node
is its receiver's pin, such as victim_l1:A. Every other node is NET:k, k counting from 1 in
the order of the extraction's node names (lsort -dictionary), and a comment line before
*CONN gives each k its node name.

extract_rc gives each net its own side of a coupling, the capacitance to another net spread
over the net's own nodes. Where net A holds a_i on its node i and net B holds b_j on its node
j, with totals TA and TB, the capacitor between i and j is a_i b_j / T, where T is
(TA + TB) / 2. The two sides must agree within 0.1%, since Magic extracts one figure per
pair of nets, and a coupling that one net holds and the other does not fails. A reader that
grounds couplings, as OpenSTA does without -keep_capacitive_coupling, then sees on each node
what reduce_net grounds. A *D_NET's total is the sum of its *CAP section's own side.

The Verilog module is named as the structure's cell. For each net it has an input port
NET_in driving the driver cell's first input, the net as a wire, and each receiver on the
net with its other inputs tied to 1'b0 or 1'b1 as section 13.3 gives and its outputs left
unconnected. write_spef returns {spef PATH verilog PATH nets {NET {...}}}, the figures
written per net in SI units, and the session records the paths and the stamp under spef
full or spef reduced.

### 10.1 Extra load

-load puts an extra load of FF fF on each NET named, shared equally among the net's loads,
so that each load's node carries FF divided by the number of loads, as proof 1's and proof
3's ngspice decks put it. In the full form the extra load is a grounded capacitor of its own
on each load's node, a line of the *CAP section that ends with the comment `// extra load`,
and the *D_NET total holds it. A capacitor of 0 fF is not written. In the reduced form the
net is reduced again by reduce_graph with the extra load on each load's node beside the
receiver's rise_capacitance, so that the pi and each load's Elmore delay are those of the
net with the extra load, and c_near + c_far grows by FF. The session's reduce_net result is
not used for such a net and is not changed.

Two comment lines after the units name each loaded net, its FF and its share. The other
nets are written as without -load, and with no -load the text is the same as before, line
for line. A NET that is not in the design, a NET named twice, a NET without loads, an FF
that is not a finite number of 0 or more, and a list that is not of pairs fail, naming the
value (tests/write_spef.test write_spef-17 to -20). The result's per-net figures gain the key
extra_load, in F, for each NET given.

### 10.2 Limitations

The couplings to other nets of the structure are spread over the other net by its own
shares, not placed pair by pair where the wires face each other. A crosstalk analysis that
keeps coupling capacitors therefore sees the right total on each node of each net, but not
the right pairing. Each net has one driver, and a driver with more than one input has its
first input on the port. There is no *PORTS section, because the nets' inputs are driven
through the driver cells, which the Verilog holds.

The following commands write pair_m1's reduced SPEF, and line_m1's full SPEF with 77.39 fF
extra on net w.

    write_spef -reduced out/pair_m1.spef
    write_spef -driver sky130_fd_sc_hd__clkbuf_8 -load {w 77.39} out/line_m1_load2_full.spef

## 11 spef_readback

OpenSTA reads a SPEF that write_spef wrote, and its figures are held against reduce_net's.

    spef_readback -spef FILE -verilog FILE -mode reduced|full [-driver CELL]

The switches are given in the following table.

| Switch | Description |
|---|---|
| -spef | A SPEF of the session's structure. |
| -verilog | The Verilog written beside it. |
| -mode | reduced or full, as section 11.1 describes them. |
| -driver | The driver that every net has in the SPEF (write_spef -driver). The default is the structure's annotated drivers. |

### 11.1 Comparison

OpenSTA reads the project's Liberty of the session's corner (`liberty/sky130_CORNER.lib`),
the Verilog and the SPEF given, with the structure's cell as the top module. Each net's
driver pin and load pins come from the session's extraction and structure.

In reduced mode OpenSTA takes the *R_NET's pi and Elmore delays as the SPEF gives them.
sta::find_pi_elmore's c2, rpi and c1 are compared with reduce_net's c_near, R and c_far,
and sta::find_elmore at each load with reduce_net's Elmore delay, for a rising driver
output. The falling output is not compared (section 10), and the result records what
OpenSTA returned for it.

In full mode `sta/readback.tcl` sets the delay calculator dmp_ceff_elmore and an input
transition of 50 ps on every input port, and runs sta::find_delays, the timing update of
OpenSTA 3.1.0, which has no sta::update_timing. Before that update sta::find_pi_elmore on a
*D_NET returns nothing (design review D4). The 50 ps moves no figure read here, since the
reduction of a *D_NET does not depend on it. Both driver outputs are compared. The rising
output is compared with reduce_net's result as it stands, whose loads carry cpin_rise. For
the falling output the loads carry cpin_fall, and the moments, the pi and the Elmore delays
are computed again (rc::admittance_moments, rc::pi and rc::elmore, or their nodal forms on
a mesh).

The error of each figure is its relative error (section 1.2) against reduce_net's value.

### 11.2 What the two read-backs catch

The two read-backs check different things. In the reduced read-back, reduce_net's pi and
Elmore delays are written into the *R_NET, and OpenSTA's reading of them is compared with
those same values. It therefore catches a fault in write_spef's units or format, such as
the kilohm fault of `tests/faults/spef_kilohm.patch`, and never a fault in the reduction,
because a wrong pi reaches both sides of the comparison unchanged. In the full read-back
OpenSTA reduces the *D_NET itself, so its pi and Elmore delays are a second computation
from the extracted network, and a fault in reduce_net's reduction shows as a difference.
The bench spef_readback gates both (section 17.6), and section 18 gives the faults that
must fail it.

### 11.3 Running OpenSTA

spef_readback runs `sta -no_init -no_splash -exit sta/readback.tcl`, and sta_path runs
`sta/path.tcl` in the same way. The inputs are set as environment variables of the
session's own process while OpenSTA runs, and restored afterwards. The log holds the
command, the variables and OpenSTA's output. spef_readback writes it to
`out/CELL/CORNER/readback_MODE.log`.

Any line of OpenSTA's output that starts with `Error` or `Warning` fails, with OpenSTA's own
message. So do an exit status other than 0 and an OpenSTA that is killed, the failure
naming the status or the signal. The scripts' own errors, such as a missing variable or a
pin that is not in the linked design, reach the session as OpenSTA's `Error` lines.

`sta/readback.tcl` takes the variables SL_LIBERTY, SL_VERILOG, SL_TOP, SL_SPEF, SL_MODE and
SL_PINS. SL_PINS is a Tcl list with one element per net, {NET DRIVER_PIN {LOAD_PIN ...}},
the pins named as OpenSTA names them (victim_drv/Y). For each net and each driver output,
rise and fall, it prints sta::find_pi_elmore at the driver pin and sta::find_elmore at
each load, in SI as OpenSTA returns them. The lines are `sl_readback pi NET EDGE C2 RPI C1`,
or `sl_readback pi NET EDGE none` where OpenSTA returns no pi, and
`sl_readback elmore NET EDGE LOAD_PIN T`, between `sl_readback begin MODE` and
`sl_readback end`. OpenSTA gives an Elmore delay of 0.0 where it has none.

### 11.4 Result and printed lines

spef_readback returns a dict with the keys of the following table.

| Key | Value |
|---|---|
| mode, spef, verilog | As given, the paths normalised. |
| rows | A list of {net edge figure sta ours err_pct}. figure is c_near, R, c_far or elmore:LOAD_PIN, and sta and ours are in SI (F, Ω, s). |
| greatest | {NET/EDGE/FIGURE err_pct}, the greatest error over the rows. |
| not_compared | In reduced mode, one dict per net, {net NET edge fall pi {...} elmore {LOAD_PIN T ...}}, with what OpenSTA returned for the falling output. In OpenSTA 3.1.0 that is an empty pi and an Elmore delay of 0.0. In full mode the list is empty. |
| log | The file that holds OpenSTA's output. |

spef_readback prints one line with the greatest error. In reduced mode it also prints one
line per net with what OpenSTA returned for the falling output.

### 11.5 Failures

Besides the failures of section 11.3, spef_readback fails when sta is not on PATH, when a
file given or the project's Liberty is missing, naming it, and when -mode is neither
reduced nor full, naming the value. It fails on a line of OpenSTA's output that
`sta/readback.tcl` does not print, naming the line, on an output that does not begin with
`sl_readback begin MODE` or ends before `sl_readback end`, and on a line after
`sl_readback end`. It also fails when the
output lacks a figure of a net, and when OpenSTA returns no pi where one is compared.

### 11.6 Precision

OpenSTA keeps single precision. Over the five bench structures its figures differ from
reduce_net's by at most 0.000032%, at pair_m1's victim in the full SPEF, on c_near
(`signoff/benches/spef_readback.tcl` at commit 0deb539). The nets compared are the
session's, so a SPEF of another structure fails in OpenSTA's link or read and not in
spef_readback's comparison.

The following command reads back pair_m1's reduced SPEF.

    spef_readback -spef out/pair_m1.spef -verilog out/pair_m1.v -mode reduced

## 12 sta_path

OpenSTA times the session's structure on a SPEF that write_spef wrote. sta_path is
OpenSTA's side of proof 3 (section 13.9).

    sta_path -spef FILE -verilog FILE -calc dmp_ceff_elmore|arnoldi [-driver CELL] [-points {{ID SLEW_S} ...}]

The switches are given in the following table.

| Switch | Description |
|---|---|
| -spef | A SPEF of the session's structure, reduced or full. |
| -verilog | The Verilog written beside it. |
| -calc | OpenSTA's delay calculator, dmp_ceff_elmore or arnoldi. |
| -driver | The driver that every net has in the SPEF (write_spef -driver). The default is the structure's annotated drivers. |
| -points | A list of {ID SLEW_S} pairs, the points that OpenSTA times. The default is p1, p4 and p7, the driver's three unseen slews. |

### 12.1 The run of OpenSTA

sta_path runs `sta -no_init -no_splash -exit sta/path.tcl` as section 11.3 describes, with
the project's Liberty of the session's corner (`liberty/sky130_CORNER.lib`), the Verilog
and the SPEF given, the structure's cell as the top module and the delay calculator given.
The log goes to `out/CELL/CORNER/sta_path_NAME_CALC.log`, NAME being the SPEF's file name
without its extension.

`sta/path.tcl` reads the Liberty, the Verilog and the SPEF, links the design and sets the
delay calculator. It then times each point of -points, setting its input slew with
set_input_transition on every input port, the same slew for the rise and the fall, and
returns the figures keyed by the point's ID. An ID is a word of letters, digits and
underscores, and each slew must be a finite number of seconds above 0. An element that is
not a pair, an ID that is not such a word or is given twice, and a slew that is 0, negative
or not finite fail before OpenSTA runs, naming the value (tests/sta_path.test sta_path-8b
and -8c). A point's extra load is not a switch of sta_path, since it stands in the SPEF that
write_spef -load wrote.

Without -points sta_path times p1, p4 and p7 of `liberty/grid.tcl` (section 13.2), the
driver's three unseen slews, and the nets' drivers must then have the same unseen slews,
else sta_path fails and asks for -driver or -points. The input port's arrival is 0 at the
input's 50% point, so a load's arrival is the driver arc's delay plus the wire arc's delay.

`sta/path.tcl` takes its inputs from the environment variables of the following table,
which sta_path sets.

| Variable | Description |
|---|---|
| SL_LIBERTY | The project's Liberty of the session's corner. |
| SL_VERILOG | The structure's Verilog, written beside the SPEF by write_spef. |
| SL_TOP | The top module, which is the structure's cell. |
| SL_SPEF | The SPEF, reduced or full. |
| SL_CALC | The delay calculator, dmp_ceff_elmore or arnoldi. |
| SL_SLEWS | The input slews, a Tcl list of {ID SECONDS}. |
| SL_PATHS | A Tcl list with one element per net, {NET PORT DRIVER_IN DRIVER_OUT {LOAD_PIN ...}}. The pins are named as OpenSTA names them (w_drv/A, w_drv/Y, w_l1/A), and PORT is the input port that drives DRIVER_IN. |

### 12.2 Figures read

For each slew, net and output edge `sta/path.tcl` reads from the timing graph
(get_timing_edges, get_property) the driver arc's delay and the slew at the driver pin. At
each load it reads the wire arc's delay, the load's slew, its arrival and sta::find_elmore
from the driver pin. Times are converted from OpenSTA's user units with sta::time_ui_sta.

Under dmp_ceff_elmore it also reads report_dcalc's Delay, Slew and Driver waveform slew for
the driver arc. report_dcalc's Slew is the table's slew at Ceff, and its Driver waveform
slew is the slew that the timing graph keeps at the driver pin. The graph's delay equals
report_dcalc's Delay, and the graph's pin slew equals its Driver waveform slew
(tests/sta_path.test sta_path-6 and -7). Under arnoldi report_dcalc prints the table at
the total capacitance and not the delay used (design review D3), so it is not read.

`sta/path.tcl` prints one line per figure, in the forms of the following table. Times are
in seconds, and EDGE is the edge of the driver's output, rise or fall. The output begins
with `sl_path begin CALC` and ends with `sl_path end`.

| Line | Figures |
|---|---|
| sl_path driver SLEW_ID NET EDGE DELAY SLEW | The driver arc's delay from the timing graph and the slew at the driver pin. |
| sl_path pi SLEW_ID NET EDGE C2 RPI C1 | The pi that sta::find_pi_elmore returns for the edge, or the word none in place of the three figures when it returns none. |
| sl_path load SLEW_ID NET EDGE LOAD_PIN WIRE_DELAY SLEW ARRIVAL ELMORE | The wire arc's delay, the load's slew, its arrival on the timed path from the net's input port, and sta::find_elmore from the driver pin. |
| sl_path dcalc SLEW_ID NET EDGE DELAY SLEW WSLEW | report_dcalc's Delay, Slew and Driver waveform slew for the driver arc, or the word none in place of WSLEW when report_dcalc prints no Driver waveform slew. It is printed under dmp_ceff_elmore only. |
| sl_path wire_dcalc SLEW_ID NET EDGE LOAD_PIN N | The number of characters that report_dcalc printed for that edge of the wire arc from the driver pin to the load. It is printed under dmp_ceff_elmore only, once for the rise and once for the fall. |

### 12.3 report_dcalc of the wire arcs

For each load, `sta/path.tcl` runs report_dcalc from the driver pin to the load pin and
splits its text at the arcs' header lines, such as `Y ^ -> A ^`. The driver's edge of a
wire arc is the header's first edge. The lines that report_dcalc prints before its first
arc (Library, Cell, Arc sense and Arc type) are common to both edges. Each edge's count is
the number of characters of that common part and of the edge's own arc, from its header
line to the next header line, with the white space at the start and the end left out. An
empty report gives 0 for both edges. A report that is not empty fails when it has a line
before its first arc that is not one of the common lines, two arcs of one edge, or no arc
of an edge.

The common part is real. In the run of review R11 the report of a driver arc (line_m1, full
SPEF, inv_4) began with the four lines `Library: ...`, `Cell: sky130_fd_sc_hd__inv_4`,
`Arc sense: negative_unate` and `Arc type: combinational`, followed by the arcs `A ^ -> Y v`
and `A v -> Y ^`, each ending with a dotted line and a blank line.

In OpenSTA 3.1.0 report_dcalc prints nothing for a wire arc, because its report_edge_dcalc
skips every timing edge of the role wire. Every count of a run is therefore 0, the counts
show that finding in each run (docs/findings.md), and the wire delays come from the graph.

### 12.4 Result

sta_path returns a dict with the keys calc, spef, verilog, log and figures. The figures
are a dict keyed by slew, net and edge, and under each edge they hold the keys of the
following table. Times are in seconds.

| Key | Value |
|---|---|
| delay | The driver arc's delay. |
| slew | The slew at the driver pin. |
| pi | {C2 RPI C1} from sta::find_pi_elmore, or an empty list where OpenSTA finds none. |
| dcalc | {delay S slew S wslew S} from report_dcalc, with wslew empty where report_dcalc prints no Driver waveform slew. It is present under dmp_ceff_elmore only. |
| loads | For each load pin, {wire S slew S arrival S elmore S}. |
| wire_dcalc | For each load pin, the count of characters that report_dcalc printed for that edge of the wire arc. It is present under dmp_ceff_elmore only. |

A count is therefore found at SLEW_ID, NET, EDGE, wire_dcalc, LOAD_PIN. On a reduced SPEF
a falling output has no pi in OpenSTA 3.1.0 (section 10). Its figures are returned as
OpenSTA gives them, and proof 3 does not judge them.

### 12.5 Failures

Besides the failures of section 11.3, sta_path fails when sta is not on PATH, when a file
given is missing, and when -calc is neither dmp_ceff_elmore nor arnoldi, naming the file or
the value. It fails, naming the line, on a figure that is not a finite number, including a
Driver waveform slew of Inf, and on a wire_dcalc count that is not a whole number of zero
or more. It fails on a second line of the same figure, that is a second driver, pi or dcalc
line of the same slew, net and edge, or a second load or wire_dcalc line of the same slew,
net, edge and load pin. A dcalc or wire_dcalc line under arnoldi fails, since
`sta/path.tcl` prints none there. So do a line between the first and last lines that
`sta/path.tcl` does not print, a line of an unknown kind or with the wrong number of
fields, an edge other than rise or fall, a line before `sl_path begin`, and a begin line
that names another calculator. sta_path also fails when OpenSTA's output ends before its
last line, or lacks a figure of a net, slew, edge or load, including under dmp_ceff_elmore
the dcalc line and the wire_dcalc count of either edge. A missing or unreadable Liberty is
left to OpenSTA, and the failure then carries OpenSTA's message.

`sta/path.tcl` itself stops with an error when an environment variable is missing or
empty, when SL_CALC is not one of the two calculators, when an element of SL_PATHS does not
have five parts, when a pin is not in the linked design, when there is not exactly one
timing edge where one must be, and when it cannot read report_dcalc's text.

### 12.6 Tests

tests/sta_path.test holds the tests of proof 3. They compare the ideal-ramp deck with a hand
RC case, check the signed error's sense and the gates' picks, and compare report_dcalc with
the timing graph. They also split a wire arc's report by edge through a test stand-in for
report_dcalc, and check OpenSTA's failures and the parsing of `sta/path.tcl`'s output.

The following commands write line_m1's full SPEF with inv_4 and time it under arnoldi.

    write_spef -driver sky130_fd_sc_hd__inv_4 out/line_m1_full.spef
    sta_path -spef out/line_m1_full.spef -verilog out/line_m1_full.v -calc arnoldi -driver sky130_fd_sc_hd__inv_4

## 13 correlate

correlate runs the proofs in ngspice, and proof 3 against OpenSTA as well.

    correlate -net NET [-points unseen|grid|PAIRS] [-proof all|pi|elmore|drive|path|sta] [-driver CELL]

The switches are given in the following table.

| Switch | Description |
|---|---|
| -net | A net that reduce_net has reduced. |
| -points | unseen, the default, runs the unseen points of `liberty/grid.tcl` (section 13.2). grid and a list of pairs run other points (section 13.2.1) in the proofs pi and drive. |
| -proof | pi runs proof 1 and elmore proof 2, with the two-pole step comparison where reduce_net made a two-pole model. all, the default, runs both. drive runs drive_net against the full decks of proof 1, path runs proof 3's ngspice side and sta runs proof 3. drive, path and sta are not part of all. |
| -driver | The driver of the pi, drive, path and sta proofs, a driver of `liberty/grid.tcl` (sky130_fd_sc_hd__inv_4 with pin Y, or sky130_fd_sc_hd__clkbuf_8 with pin X). Its output pin takes the net's driver terminal. The default is the structure's annotated driver. Proof 2 has no driver. |

A net that the structure's annotation gives no driver fails when -driver is not given, and
the failure asks for -driver. correlate writes its report to `out/CELL/CORNER/correlate.txt`,
prints it, and keeps its result in the session.

### 13.1 Decks

Every deck grounds the far ends of the couplings, so that the aggressors are quiet. A
deck's network holds either the receivers' netlists or a capacitance at every load. Where
it holds the netlists, each receiver's side inputs stand at the levels of section 13.3.
Load capacitance given for some loads and not for others fails, naming the net and the
loads it leaves out, since those loads would otherwise take 0 F.

### 13.2 Unseen points

The unseen points of a driver are nine, p1 to p9, with the slews outer and the loads inner.
The three input slews are the geometric midpoints of the first, the middle and the last
interval of a fixed slew axis of 7 points from 10 ps to 1.5 ns. The three total loads are
the net's y1, which adds no extra load and is the pi that the reduced SPEF will ship, and
the geometric midpoints of a middle and of the last interval above y1 of a fixed load axis
of 7 points from 0.5 fF to unseen_load_end. p1, p4 and p7 are therefore the three slews
with no extra load.

unseen_load_end is the driver's max_capacitance as it was measured at issue 7 on the kit's
SPICE netlist, 564.725 fF for inv_4 and 1137.298 fF for clkbuf_8. It is kept so that the
list does not move when the characterisation grid or a cell figure changes. No unseen point
is a value of the characterisation grid, and every one lies inside it (tests/correlate.test
correlate-10 and correlate-19). A net that leaves fewer than two intervals above its y1
fails (second review, case 4).

### 13.2.1 Other points

-points grid runs every point of the driver's characterisation grid, the input_net_transition
and total_output_net_capacitance axes of its delay table, whose load is at or above the
net's y1. Its points are named gI_J, I counting the slews and J the loads from 1. A grid with
no load at or above y1 fails.

-points PAIRS runs a list of {SLEW LOAD} pairs, SLEW the input slew in ps and LOAD the extra
load in fF at the net's loads in all, shared equally as in drive_net -load. Its points are
named x1, x2 and so on in the order of the list. An empty list, an element that is not a
pair, and a slew or load that is not a number above 0, or of 0 or more, fail, naming the
point. The following command plays back two points of line_m1 with inv_4.

    correlate -net w -driver sky130_fd_sc_hd__inv_4 -proof drive -points {{100 0} {50 20}}

Each point of every kind must lie inside the axes of the driver's delay and slew tables of
both edges, and a point outside fails, naming the net, the driver and the point. The proofs
path and sta run the unseen points alone, and -points other than unseen fails with them.
That part is not built and stands in signoff/pending as correlate:points_path_sta.

### 13.3 Receivers' side inputs

In playback and for their pin capacitance, the receivers' side inputs take the first
combination, in port order, at which the pin switches the output. For nand3_1 A that is B
and C high, for a221oi_1 A1 it is A2 high with B1, B2 and C1 low, and for mux2i_2 A0 it is
A1 and S low. sdfxtp_1 D switches no output combinationally, and it takes CLK, SCE and SCD
low.

### 13.4 Proof 1, pi playback

The driver's netlist drives the pi. The same netlist drives the full extracted network,
with the receivers' netlists at the loads. Each input edge's pi holds the receivers'
capacitance of the edge they see (section 8.1). For an inverting driver the receivers fall
while the input rises. Where the pis of the receivers' two edges are equal, one pi deck
holds both input edges. Where they differ, the deck of the input's rising edge takes the pi
of the receivers' edge at that time, and a second deck takes the other.

At every unseen point, for the input rising and falling, the 50% delay from the input's 50%
point and the 20–80% slew at the driver's pin are compared by their point errors (section
1.2). The input is a straight ramp of the point's 20–80% slew. The extra load of a point,
its total less the net's y1, is shared equally over the loads, in the full network and in
the pi, whose moments are taken again with it. The full deck also measures each load's
20%, 50% and 80% crossings after each input edge, so that the drive and path proofs read
the loads' delays and slews from it. A run whose driver pin has not settled before an edge
or at the end fails.

### 13.5 Deck timing

Each deck's timing follows from its point (review R4), as the following table gives.

| Deck | Window or stop time | Greatest time step |
|---|---|---|
| proof 1 (`pi_playback.sp`) | ramp + t_intrinsic + 20 (r_drive C_total + T_net) after each input edge | ln 4 r_fast C_total / 50, refined where a half-edge needs it |
| proof 2 (`elmore_step.sp`) | The step stands at 100 tmax and rises in tmax, and the run stops 20 times the greatest Elmore delay after it. | The least Elmore delay / 200, then at most 1/100 of the least measured 50% delay. |

In the table ramp is the input's 0–100% time, slew / 0.6, and C_total is the point's total
load. T_net is the net's greatest Elmore delay over every node, or the pi's R c_far where
that is greater. r_drive, r_fast and t_intrinsic are the driver's figures in
`liberty/grid.tcl`. r_drive is measured from the slower output edge's 20–80% slews at two
loads, with slew = ln 4 × R × C, and r_fast is the same figure of the faster output edge.
t_intrinsic covers the cell's own delay and its output edge at small loads.
`liberty/drive_resistance.tcl` measured the three on the extracted cells (run 2026-12-20),
as the following table gives.

| Driver | r_drive | r_fast | t_intrinsic |
|---|---|---|---|
| inv_4 | 1891.55 Ω | 599.905 Ω | 986.368 ps |
| clkbuf_8 | 945.822 Ω | 600.901 Ω | 416.895 ps |

In proof 1 the first input edge starts at 100 ps. The second starts one window later, and
the run stops one window after that. The final level check is read 2 tmax before the stop.
The window holds 20 time constants because the time constants of an RC network are the
eigenvalues of the positive matrix R·C, whose greatest row sum is the greatest Elmore delay
of the net behind r_drive, r_drive C_total + T_net, so that no time constant exceeds it.
Twenty of them bring each mode of a linear response down by exp(−20), about 2 × 10⁻⁹, so
the pin settles with room for the driver's nonlinearity. clkbuf_8 on line_m1 at 73.1 ps
and 1033 fF did not settle under the old fixed window of 5 ns + 4 ramps, and it now settles
and measures both edges (tests/correlate.test correlate-36). tmax, the table's greatest
time step, is 1/50 of the fastest 20–80% output edge expected into the lumped load. The
input ramp is written as 50 collinear PWL segments. ngspice puts a time point on every
corner, so the ramp itself is resolved.

After a run of proof 1, each half of each edge at the driver pin, 20–50% and 50–80%, must
be resolved by a time step of at most 1/20 of its duration, in the pi deck and in the full
deck. The step counted is the rerun's fine step where the half-edge ends inside the span of
fine corners, and tmax after it. A point that misses runs again with extra input corners,
which leave the input's level unchanged. The corners stand every 1/50 of the fastest missed
half-edge, from the start of each input edge through 1.25 times the latest end of a missed
half-edge, and that span is held to 0.9 of the window. The fine step is thus paid where the
edge is and not over the whole window. A point that still misses after 2 runs fails,
naming the deck, the input edge, the half, its duration and its time step. More than 100000
fine corners on one edge fail as well, naming the step and the span. The rule was set on
line_m1 driven by inv_4 at p3, where the pin falls from 80% to 50% in 50 ps and from 50% to
20% in 230 ps. With the time step at 5.24 ps the pi's delay was 0.47 ps short of its value
at a step of 0.05 ps, and at 1.5 ps it was 0.04 ps short (runs at commit f5d2193).

A point whose input slew or total load is not a number greater than 0, or a net whose
greatest Elmore delay is below 0, fails, naming the value. The edge times are rounded as
the deck writes them.

In proof 2 the first tmax of the table meets the table's later rule, 1/100 of the least
50% delay, wherever the Elmore delay is at most twice the 50% delay. A
single RC gives a ratio of 1/ln 2, about 1.44. Near the root of a branched tree nothing
bounds the ratio, and fanout4's f.l1 is near 3, so each run is checked, and a run that
misses runs again at 1/200 of the least measured 50% delay. A step deck that still misses
after 2 runs fails, naming each run's time step and the least 50% delay with its load. The
Elmore delays that time the deck are the network's own, −m1 by nodal analysis, and not the
Elmore delays that the proof judges. A wrong Elmore model, such as the fault
elmore_no_downstream, must then fail the bound on a value and cannot cut the reference run
short.

### 13.6 Proof 2, Elmore bound and two-pole step

An ideal step drives the root of the full network, each load being its receiver's pin
capacitance (cpin). The ratio of the Elmore delay to the simulated 50% delay is taken at
every load. The bound gates only trees, and on a mesh the ratio is reported and gates
nothing. A net whose least Elmore delay at a load is not
greater than 0 fails before the deck runs. Each simulated 50% delay is taken from the middle
of the step's rise, and one that is not greater than 0 fails, naming its load. The step
run's farthest load must settle by the end of the run.

The same run judges the two-pole model's step delay at every load by its relative error
(section 1.2) against ngspice's own step delay, with no floor (the locked row
twopole_step_rel_err), because a wire's step delay is often under 1 ps. The point error of
the same delay is printed beside it.

### 13.7 drive_net against ngspice (`-proof drive`)

`correlate -proof drive` compares drive_net's figures with the full decks of proof 1, that
is the driver's netlist, the full network and the receivers' netlists, at the points of
-points and both input edges. The pi decks are not run. drive_net's delay, the pin's 50%
crossing by the Ceff of section 9.2, and each load's two-pole delay are judged by their
point errors, and the Thevenin slew at the pin by its slew error (section 1.2). Beside them,
gating nothing, stand the errors of the first form's table delay (section 9.6), of the
table's delay at the corrected Ceff and of the lumped figures.

### 13.8 Proof 3 in ngspice (`-proof path`)

The path runs at the driver's nine unseen points, p1 to p9 (section 13.2). The real driver
runs in proof 1's full deck at those points, with the point's extra load, the total load
less the net's y1 shared equally among the loads, as a grounded capacitor at each load's
node. `decks/ramp_root.sp` then forces an ideal ramp at the root, with the receivers'
netlists at the loads and, in a deck beside it, with each receiver as its Liberty pin
capacitance of the edge, the linear load that OpenSTA's Elmore holds. Both decks hold the
same extra load at each load's node, in the pin-capacitance deck added to the pin
capacitance. The result holds the net's y1 and the nine points beside the rows, and each
row holds the point's total load and its extra load per load.

The ramp deck drives node root from a piecewise-linear source, 0 V until the first edge, a
straight ramp to vdd, vdd until the second edge and a straight ramp back to 0 V. It runs at
reltol=1e-6, abstol=1e-14 A, vntol=1e-9 V and chgtol=1e-18 C with Gear integration. The
delays are sub-picosecond on a short net behind a ramp of hundreds of picoseconds, and at
reltol=1e-4 an error of 0.18 mV on a ramp of 13.5 mV/ps would be 4% of fanout4's 0.3 ps. An
abstol of 1e-15 A stopped a deck with the receivers' netlists at the ramp's start with
"timestep too small".

The ideal ramp's 20–80% slew is the pin's slew in the real driver's run for the same output
edge. Its first edge starts at 100 ps. Each window is the ramp's 0–100% time plus 20 times
the net's greatest nodal Elmore delay, with the receivers' rise_capacitance and the extra
load, plus 1 ns, and the greatest time step is the shorter
ramp's 0–100% time divided by 200. Each load's delay behind the ideal ramp is measured by
ngspice from the root's 50% to the load's 50%, and not read as the difference of two
crossing times, since a sub-picosecond delay taken as the difference of two times of
nanoseconds would keep only three digits. Each load must settle by the end of each window,
in the deck with the receivers' netlists and in the pin-capacitance deck of the same output
edge, or the run fails, naming the load.

### 13.9 Proof 3 against OpenSTA (`-proof sta`)

`correlate -proof sta` writes, for each of the three total loads of the points, the
structure's SPEFs with the driver, reduced and full, as `CELL_NET_DRIVER_loadK_reduced.spef`
and `CELL_NET_DRIVER_loadK_full.spef` under `out/CELL/CORNER/spef/`. NET is the net under
test, and K is 1 for the net's own y1 and 2 and 3 for the two greater totals. Each pair
carries the total less y1 as the extra load of the net under test alone (write_spef
-load), and the structure's other nets carry none. sta_path times the three points of that
total on them, with -points, in the three cases of the following table. The figures of the
three totals are merged by point id, so that the comparison with the runs of section 13.8
sees p1 to p9. A point of ngspice's rows for which OpenSTA gave no figures fails, naming the
point, the case and the output edge (tests/correlate.test correlate-62). The result also
holds these figures under the key figures, as CASE -> POINT -> NET -> EDGE.

| Case | SPEF | Delay calculator | Output edges judged |
|---|---|---|---|
| reduced_dmp | reduced | dmp_ceff_elmore | rising only (section 10) |
| full_dmp | full | dmp_ceff_elmore | both |
| full_arnoldi | full | arnoldi | both |

The driver delay is judged by its point error and the pin slew by its slew error (section
1.2). The Elmore figure is sta::find_elmore over the ideal ramp's 50% delay with the
receivers' netlists (design review D2). The Elmore figure takes the dmp_ceff_elmore cases
alone, and full_arnoldi is left out by its case name, because sta::find_elmore returns 0.0
at every load under arnoldi in OpenSTA 3.1.0 (review R7). In a judged dmp case a load whose
OpenSTA Elmore delay is missing, not a number or not above 0 fails, naming the load, so that
a SPEF that lost one load's Elmore cannot pass by dropping it. An ideal-ramp delay that is
not above 0 fails in the same way. The comparison is the proc sta_compare in
`correlate.tcl`.

Beside the judged ratio the Elmore delay is also divided by the ideal ramp's delay with each
receiver as its Liberty pin capacitance of the edge. This second ratio gates nothing. A
receiver is not linear, and where the judged ratio misses, the second says whether the
receiver's model causes the miss. OpenSTA's wire delay and timed path to each load are given
as signed errors (section 1.2) in `reports/sta_tt.md`.

The report also counts the characters that report_dcalc printed for each wire arc under
dmp_ceff_elmore (section 12.3) and says how many reports were empty. A wire arc with no
count fails, naming the pin.

The following command runs proofs 1 and 2 on line_m1's net.

    correlate -net w -points unseen

## 14 characterise

characterise writes an NLDM Liberty of kit cells from the project's own ngspice runs, one
library per corner (architecture.md, Characterisation).

    characterise -cells CELLS -corner CORNER -out FILE [-label TEXT] [-sample 0|1]

The switches are given in the following table.

| Switch | Description |
|---|---|
| -cells | Cells of the session's netlists, each with a grid in `liberty/grid.tcl`. These are combinational cells and the clocked cells sdfxtp_1 and dfxtp_1. Every cell is looked up before the first run, so a cell that no netlist or grid holds fails at once, naming it. A list that names no cell fails. |
| -corner | The session's corner (read_kit). Another corner fails, naming both. |
| -out | The Liberty file to write. Its folder is made. |
| -label | A line of the header comment, giving the command and commit that made the file. |
| -sample | 1 runs each cell only on the subset of its grid that CI's sample names in `liberty/grid.tcl` (section 14.11). A cell with no subset runs its whole grid. The default is 0, and another value fails. |

### 14.1 Contents of the library

The cells are simulated as read_kit includes them, that is the kit's layout extracted with
its capacitance. The library holds the groups and attributes of the following table, in
Liberty's own names.

| Group or attribute | How it is measured |
|---|---|
| header | time_unit 1ns, capacitive_load_unit 1 pf, voltage_unit 1V and leakage_power_unit 1nW. The input and output thresholds are 50%, the slew thresholds 20% and 80%, and slew_derate_from_library is 1. nom_process, nom_voltage, nom_temperature and operating_conditions are those of the corner. |
| area | SIZE w BY h in the kit's LEF, in µm². |
| function | Switch-level evaluation of the netlist over every input state gives a sum of products (Quine–McCluskey) of the 1s or the complement of that of the 0s, whichever has fewer literals. On a tie the sum of products of the 1s is taken. A constant output fails. |
| timing | Each arc has related_pin, timing_sense from the function, timing_type combinational and when, with cell_rise, cell_fall, rise_transition and fall_transition on the cell's grid (input_net_transition × total_output_net_capacitance). Delay is taken from the input's 50% to the output's 50%, and transition from 20% to 80%. The input is a straight ramp. |
| internal_power | Each arc has rise_power and fall_power, in pJ, on the same grid. Each is the energy that vvpwr delivers from the start of the input edge to the end of its window, less the static current's over the same window, less the load's C·VDD² where the supply charges it, that is where the output rises. |
| pin capacitance | capacitance, rise_capacitance and fall_capacitance are charge over swing (`decks/pin_capacitance.sp`, a 100 ps ramp), with the first sensitising side state. |
| leakage_power | Each input state has its when and the power at the DC operating point with gmin 1e-15 S (`decks/characterise_leakage.sp`). Leakage is the power that vvpwr and the inputs held at VDD deliver. cell_leakage_power is the mean, in nW. |
| max_capacitance | The figure of `liberty/grid.tcl`, which is the grid's last load. |

### 14.2 Delay decks

Both edges of an arc run in one deck (`decks/characterise_delay.sp`). The deck holds two
copies of the cell, one for each edge of the related pin. Each copy starts from the DC
operating point with the pin at its first level, so that the inner nodes of a transistor
stack have settled before the edge.

The window after each edge is ramp + t_intrinsic + 20 r_drive C, with the cell's figures of
`liberty/grid.tcl` (section 14.10). This is correlate's rule of section 13.5, and
t_intrinsic is taken at the point's own slew, linear between its values at 10 ps and
1.5 ns. Both copies' edges start at 100 ps, and the run stops one window later. The first
time step is at most 1/50 of the greater of ln 4 r_fast C and the cell's fastest output edge
at 0.5 fF at that slew. A point whose fastest output edge gets fewer than 20 steps runs
again at 1/50 of it. A point that still misses after the second run fails, naming its deck.
The output must have settled at its rail before each edge and at the end, or the run fails,
naming its deck.

t_intrinsic and the fastest output edge are read at a slew inside the axis of 10 ps to
1.5 ns. A slew outside it fails, naming the cell, the figure and the slew. Only
floating-point rounding at the ends, a relative 1e-9, is allowed, so an axis end computed as
1.5000000000000002e-9 s counts as 1.5 ns. A cell whose `liberty/grid.tcl` entry lacks a
figure's 10 ps or 1.5 ns value, or holds one that is not a finite number, fails as well,
naming it. The same rule serves the CLK to Q decks of the clocked cells, which take
t_intrinsic and the fastest output edge at their CLK slew. No caller left the axis in 2019
calls traced at commit daa47dc, which covered every grid slew of the six cells of that
commit and every CLK slew of sdfxtp_1, in the whole grid and in CI's sample of that commit.
nand2_1 and dfxtp_1 take their slews from the same axis, and their calls were not traced.

### 14.3 Side states

Where more than one state of the other inputs sensitises an arc, each state runs at the
grid's four corners and centre, the probes. The states are then grouped into arcs, each
with its own when, so that no two states of one arc lie more than 5% apart on either edge
at any probe. Each state, slowest first, joins the first group whose every member lies
within that band of it. A state's slowness is the sum, over the probes and both edges, of
its delay divided by the greatest delay of any state at that probe and edge. The state
whose tables an edge takes is the member slowest by the same sum over that edge alone. The
probes' runs are kept as points of the grid. Each arc's when must allow exactly the states
simulated for it, or the run fails.

inv_4, clkbuf_8, nand2_1 and nand3_1 have one sensitising state an arc. a221oi_1 has 3 for
each of A1, A2, B1 and B2, and 9 for C1. mux2i_2 has 2 for A0 and 2 for A1.

mux2i_2's S is not unate. It raises Y where A0 is high and A1 low, and lowers it where A0 is
low and A1 high. It is written as two timing groups, positive_unate with when "A0&!A1" and
negative_unate with when "!A0&A1", so that each edge of S has both edges of Y, each under the
when that selects it.

### 14.4 Leakage, max_capacitance and runs

The leakage deck takes the operating point at reltol 1e-6 and abstol 1e-18 A. A run whose
log shows ngspice's transient operating point runs again with the next of a fixed list of
tolerances, three sets at most. That operating point is ngspice's last resort, and it gave
-0.63 µW for one state of mux2i_2. A leakage that is not above 0 fails, naming its deck.

At the grid's last point, 1.5 ns and max_capacitance, the slowest arc's slower output slew,
over every side state simulated at that point, must be 1.5 ns within 1%. Otherwise the run
fails, since the grid no longer fits the netlist, and `liberty/max_capacitance.tcl` must
run again. A clocked cell is checked in the same way on Q's slower slew at the last point
of its CLK to Q grid, and its failure names `liberty/ff_figures.tcl`.

Each cell has one pool, which holds every point and edge of every arc, the pin capacitances
and the leakage states, with one ngspice thread a run. Progress goes to standard error as
the runs done of the total and the slowest run. Each cell's run count, core-minutes and
wall clock are printed, with the count and the greatest error of its values between grid
points (section 14.12) and, for a clocked cell, its greatest guard (section 14.7).
characterise returns a dict from each cell to its cost, {runs N core_seconds S
wall_seconds S between {count N worst PCT at TEXT} guard S}, where between is empty for a
cell on a subset of its grid and guard is given for a clocked cell only. Core-seconds are
the sum of the cell's runs' wall clock, one core a run.

### 14.5 Clocked cells

A clocked cell is one whose entry in `liberty/grid.tcl` names its clock and its output, by
the keys clock and q. characterise takes a rising-edge flip-flop with one clock pin, one
output and data pins, one of which is D, and with no reset or set. D carries the value in
the CLK to Q decks, and every other data pin is held low there. sdfxtp_1 and dfxtp_1 are
the clocked cells of the plan. Section 20 gives what is not characterised.

The clocked cells are characterised by `tcl/stray_ledger/characterise_ff.tcl` with the
decks `decks/characterise_constraint.sp`. Every deck first clocks a known value into the
cell with an initial CLK pulse, sets the inputs, and then gives the measured CLK edge. Q's
level is always read at a fixed time after that edge, and Q's 50% crossing is measured on a
node that crosses whether or not Q moves, so no measurement is unset by design. A delay
counts only where Q started at its rail and captured.

The clocked cell's groups and attributes are measured as the following table gives.

| Group or attribute | How it is measured |
|---|---|
| ff | clocked_on is CLK. next_state comes from clocking each data state in and reading Q. It is "(D&!SCE) \| (SCD&SCE)" for sdfxtp_1 and "D" for dfxtp_1 (tests/characterise_ff.test ff-3.1 and ff-3.4). |
| Q timing | timing_type rising_edge and timing_sense non_unate, with cell_rise, cell_fall, rise_transition and fall_transition on the grid of CLK slew × Q load. |
| setup_rising, hold_rising | For every data pin, rise_constraint (data rising) and fall_constraint on an 8 × 8 grid of data slew (index_1, constrained_pin_transition) × CLK slew (index_2), the constraint axis of section 14.9. Each is the greatest over the states of the other data pins that let the pin change the next state, raised by the guard of section 14.7. |
| min_pulse_width | On CLK, rise_constraint is the high pulse and fall_constraint the low pulse, at each CLK slew of the same axis. Each is the greatest over every data state, 8 for sdfxtp_1 with the scan path's included and 2 for dfxtp_1. |
| leakage_power | Every state of the inputs and Q, 32 for sdfxtp_1 and 8 for dfxtp_1 (section 14.8). |
| internal_power | On Q, related to CLK, from the CLK to Q decks. On each input, its own edges with Q not switching, 1-D on its slew (section 14.8). |
| pin capacitance | As for a combinational cell, with every other input low. |
| pin attributes | CLK has clock true, and D, SCD and SCE have the nextstate_type data, scan_in and scan_enable. Every pin has max_transition 1.5. |

### 14.6 Clocked decks

Every clocked deck follows one timeline. CLK starts low, and the initial pulse crosses 50%
rising at 0.2 ns and falling at 0.8 ns. The inputs that change for the measured edge change
at 1.2 ns. The measured CLK edge then comes as late as the deck needs, and a constrained
input moves relative to that edge's 50% crossing. The edges of the initial pulse and those
at 1.2 ns have a slew of 50 ps. Each input edge is a straight ramp whose 0–100% time is its
20–80% slew over 0.6, written as 10 collinear PWL segments. An edge that overlaps the one
before it or time 0 fails, and so does a deck that gives an input of the cell no level,
naming the input.

The timing decks run at reltol 1e-4, abstol 1e-14 A, vntol 1e-7 V and chgtol 1e-18 C with
Gear integration. Q counts as being at a rail when it stands within 10% of VDD of it. A run
gives its delay from the measured CLK edge's 50% crossing to Q's. Where Q does not move, its
crossing is taken at the time at which Q is read. The run's energy is the supply's from the
start of the measured edge to the time at which Q is read, less the static current's over
the same time, and less the load's C·VDD² where Q rises.

The next state comes from one deck a data state, with 0.5 fF on Q and the state held from
the start. The measured edge crosses 50% at 3 ns with a slew of 50 ps, and Q is read 3 ns
later. A Q at neither rail fails, naming the deck.

In a CLK to Q deck, the initial pulse clocks in the value that Q leaves, and D takes the
value that Q reaches at 1.2 ns. The measured edge starts 1 ns later, or later still where Q
needs longer to settle after the initial pulse, that is 0.2 ns + t_intrinsic_10ps +
20 r_drive C, with C the load on Q. Q is read, and the energy window ends, one window of
section 14.2 after the measured edge starts, with t_intrinsic at the CLK slew. The first
time step follows section 14.2 with the CLK slew in place of the input slew. The check of
20 steps an output edge, and the second run it calls for, are not made on clocked decks.

### 14.7 Setup, hold and pulse width

A setup or hold trial gives one data pin one edge at an offset from the measured CLK edge,
50% to 50%, with the other data pins at one of their states and 0.5 fF on Q. In a setup
trial the data edge comes before CLK. The initial pulse clocks in the value before the data
edge, and CLK must capture the value after it. In a hold trial the data edge comes after
CLK. The initial pulse clocks in the value after the edge, the pin takes the value before
it at 1.2 ns, and CLK must capture that value, so that Q moves only when the hold is met.
The measured CLK edge crosses 50% at 1.2 ns + 1.1 ns, plus the half ramps of both edges,
plus the data edge's whole ramp, so that the data edge starts after 1.2 ns at its earliest.
Q is read 1 ns after the end of the clock's ramp.

A pulse-width trial gives CLK one pulse of a width measured from 50% to 50%, both its edges
at the CLK slew, after the data pins take one data state at 1.2 ns. The initial pulse
clocks in, by D with the other data pins low, the opposite of that state's next value.
Initial levels that do not clock in that value fail, naming them. A high pulse starts from CLK low
after the initial pulse. A low pulse starts from CLK high, where it stays after the initial
pulse's rising edge, and ends with the rising edge that captures. The capturing edge
crosses 50% at 1.2 ns + 1 ns + two CLK ramps + the width. A pulse narrower than its edges'
ramp is a triangle that crosses 50% at the same two times and does not reach the other rail.

The criterion of setup, hold and pulse width is that Q captures the value and CLK to Q is
at most 1.1 times its value with a long setup, hold or pulse, a push-out of 10%. The search
is a bisection of 13 steps between two ends that are simulated first. For setup and hold
the ends are 1 ns clear of the clock on the side that holds and 0.5 ns past it on the
other, besides half of each edge's ramp. For pulse width they are 2 ns and 1 ps. The ends
must fall on opposite sides of the criterion, or the search fails, naming the pin, the edge
and the point. Each search's first run at the passing end gives the reference CLK to Q. The
points of one step of every search run in one pool (design review L3). The value is the last
passing point, and a final bracket wider than 1 ps and 1% of the value fails. Where two
states give the same greatest value, the first in state order is kept.

The setup and hold tables hold each value raised by a guard against their interpolation.
Setup grows concavely with the data slew and hold with the CLK slew, and a concave value
lies above the straight line between two grid points, so a bilinear reading between them is
optimistic, and even a short chord misses the criterion. On dfxtp_1, 1 ps less than the
criterion's setup with D falling at 300 ps and CLK at 40 ps took CLK to Q from 1.0996 to
1.1088 times its long-margin value, and 1 ps less than its hold with D rising at 40 ps and
CLK at 300 ps from 1.0952 to 1.1432 (a run of 2026-12-21 with this section's decks, made
outside the project's scripts). Along each row and column of a table, the guard estimates
the chord's shortfall in each interval as 1.5 |f''| h² / 8, where h is the interval's
length and |f''| the greater magnitude of the second divided differences at its two ends,
whatever their sign. A curve that the grid reads convex at an interval's end can turn
concave inside it, as sdfxtp_1's SCE setup and hold do in their last intervals. Each value
is raised by the greatest shortfall along index_1 in its own and the neighbouring columns,
plus the greatest along index_2 in its own and the neighbouring rows, so that each corner
of a cell carries the shortfall of every edge of that cell. The factor 1.5 covers the
estimate's error where the curvature changes within an interval. The same run searched
dfxtp_1's setup at 11 data slews and its hold at 11 CLK slews. On local cubics through
those values, the estimate alone left the reading up to 0.43 ps below the criterion on one
of the axes tried, and 1.5 times it on none. An axis of fewer than 3 points, as in CI's
sample, has no guard. The pulse widths are written as the search gives them. The greatest
guard of each clocked cell is in `reports/liberty_tt.md`.

### 14.8 Leakage and input energy of a clocked cell

Each leakage state of the inputs and Q is a transient. The initial pulse clocks Q in by D,
with the other data pins low, and the inputs take the state at 1.2 ns. Where CLK is to be
high, a second rising CLK edge comes at 1.2 ns and the inputs change 0.5 ns later, so that Q
holds. The inputs are held for 20 µs, and the leakage is VDD times vvpwr's mean current over
the last 5 µs. The deck runs at gmin 1e-15 S, reltol 1e-5, abstol 1e-16 A and vntol 1e-9 V,
with a time step of at most 2 ns. The inputs' own current is not counted, since the models
give the gates none. A Q that did not hold its value, or a leakage not above 0, fails,
naming the deck.

The state is held that long because the supply current falls for microseconds after the
inputs settle, as an inner node drifts. With every input and Q low it was 131 pA at 100 ns,
18.9 pA at 1 µs and 10.0 pA at 10 µs, and its mean over 15 µs to 20 µs was 9.66 pA (a run of
2026-12-20). An operating point cannot stand in, since the inputs do not set the latches'
state and a .nodeset on Q did not choose it.

Each input's internal energy is taken on its own edges with Q not switching, at each slew
of the constraint axis, as the mean over the states in which the edge can be given. For a
data pin these are every state of CLK, the other data pins and Q. For CLK's rising edge
they are the data states whose next state is Q, and for its falling edge every data state
and Q. That makes 16, 8 and 16 states for sdfxtp_1, and 4, 2 and 4 for dfxtp_1. Each deck
clocks Q in by D and sets the state at 1.2 ns. Where CLK is to be high, a second rising CLK
edge comes at 1.2 ns and the state is set 0.5 ns later. The edge crosses 50% one ramp and
1 ns after the state is set. Its energy is the supply's from the start of the edge to 2 ns
after its end, less the static current's. A deck whose Q moved fails, naming it.

### 14.9 Grids

Each cell's grid in `liberty/grid.tcl` has 10 geometric points on each axis, with the
points of its slew_extra and load_extra added. The input_net_transition axis, or the CLK
slew of a clocked cell, runs from 10 ps to 1.5 ns. The total_output_net_capacitance axis
runs from 0.5 fF to the cell's max_capacitance, as the following table gives. inv_4 adds
0.651 and 1.136 ns to its slew axis and 3.52 and 7.69 fF to its load axis, since its
cell_fall bends hard at light loads between 0.86 and 1.5 ns, where the output starts to
fall before the input's 50% point (section 14.12). An added point must lie inside its
axis and apart from its points, or the grid fails, naming it.

The clocked cells' constraint axis holds 8 points, 10, 35, 110, 270, 550, 950, 1200 and
1500 ps, and serves both axes of the setup and hold tables and the one axis of the
pulse-width and input-energy tables. It is denser towards 1.5 ns than a geometric axis,
since the setup's and hold's curves keep bending up to the last interval, and it holds
none of the slews at which check_constraints tries its fixed cases (section 14.13). `liberty/grid.tcl` also
holds correlate's unseen points (section 13.2).

| Cell | Load axis | max_capacitance measured by |
|---|---|---|
| inv_4 | 0.5 fF to 562.919 fF, with 3.52 and 7.69 fF added | `liberty/max_capacitance.tcl`, 2026-12-20 |
| clkbuf_8 | 0.5 fF to 1133.042 fF | the same run |
| nand3_1 | 0.5 fF to 137.570 fF (pin C, the least of A, B and C) | the same run |
| a221oi_1 | 0.5 fF to 42.112 fF (C1 with A1 and B1 high, the least of 21 inputs and side states) | the same run |
| mux2i_2 | 0.5 fF to 134.328 fF (A1 with S high and A0 low, the least of 6) | the same run |
| sdfxtp_1 (Q load) | 0.5 fF to 141.555 fF | `liberty/ff_figures.tcl`, 2026-12-20 |
| nand2_1 | 0.5 fF to 139.209 fF (pin B, the least of A and B) | `liberty/max_capacitance.tcl sky130_fd_sc_hd__nand2_1`, 2026-12-21 |
| dfxtp_1 (Q load) | 0.5 fF to 141.539 fF | `liberty/ff_figures.tcl sky130_fd_sc_hd__dfxtp_1`, 2026-12-21 |

### 14.10 Cell figures and their scripts

Besides max_capacitance, each cell's entry in `liberty/grid.tcl` holds the figures of the
following table. characterise times its decks with them (section 14.2), and correlate its
playback decks (section 13.5). A resistance R that drives a capacitance C from a step gives
a 20–80% slew of ln 4 R C. R is therefore taken from the output's 20–80% slews at two loads,
C_a = max_capacitance / 4 and C_b = max_capacitance, as
R = (slew(C_b) − slew(C_a)) / (ln 4 (C_b − C_a)). The two loads lie in the upper quarter of
the load axis, where the slew grows linearly with the load, and R is taken at input slews of
10 ps and 1.5 ns, the slew axis's ends.

| Figure | How it is measured |
|---|---|
| r_drive | The greatest R over both output edges, both input slews, and every input in every side state that sensitises it, in Ω. |
| r_fast | The least R over the same, in Ω. |
| t_intrinsic | At 0.5 fF, the time from the end of the input ramp to the output's 50% crossing, plus 20 of the output's own time constants, its 20–80% slew over ln 4. It is the greatest over the same edges, slews, inputs and side states, and it is not below 0. |
| t_intrinsic_10ps, t_intrinsic_1500ps | The same at one end of the slew axis alone. |
| edge_10ps, edge_1500ps | The fastest output 20–80% edge at 0.5 fF over both edges, every input and side state, at one end of the slew axis. |

Three scripts measure the figures, each run with `bin/stray-ledger` at sky130A corner tt, on
the cells as read_kit includes them. Each takes the cells to measure as words after the
script, and without them it measures the cells it lists, as the following table gives. Each
prints its figures, and they are copied by hand into `liberty/grid.tcl` beside the cell,
with the date of the run. max_capacitance is rounded to 0.001 fF there, and the other
figures stand as printed.

| Script | Cells without words | Figures |
|---|---|---|
| `liberty/max_capacitance.tcl` | inv_4, clkbuf_8, nand3_1, a221oi_1, mux2i_2 and nand2_1 | max_capacitance of a combinational cell |
| `liberty/drive_resistance.tcl` | the same six | r_drive, r_fast and the figures at 0.5 fF of a combinational cell |
| `liberty/ff_figures.tcl` | sdfxtp_1 | every figure of a clocked cell |

`liberty/max_capacitance.tcl` finds the load at which the slower of the output's rise and
fall slews reaches 1.5 ns with an input slew of 1.5 ns. It measures each input in each side
state that sensitises it, and a non-unate input in the states of both its arcs. Each is a
bisection in log(load) of 20 steps between 0.5 fF and the cell's bracket top in the script,
10 pF for clkbuf_8 and 2 pF for the others. A cell's bisections run in step, with one pool a
step. The cell's figure is the least, that is the load at which its slowest arc reaches
1.5 ns. A cell without a bracket top fails, naming the cells that have one. The script
prints a line for each input and side state and a line for the cell.

`liberty/drive_resistance.tcl` reads max_capacitance from `liberty/grid.tcl`, so for a new
cell `liberty/max_capacitance.tcl` runs first. Each measurement, at 0.5 fF, C_a or C_b and
at each input slew, is one point of `decks/driver_slew.sp`, and a cell's points run in one
pool. The script prints a line for each measurement, with its slews and delays, and a line
for the cell with its seven figures.

`liberty/ff_figures.tcl` runs CLK to Q decks of section 14.6, with the measured CLK edge's
50% crossing at 50 ns and Q read 40 ns after it, at a greatest time step of 5 ps. At 50 ns
Q has settled after the initial pulse even at 300 fF, which is 20 time constants of about
7.6 kΩ. Each run must find Q at its rail before the edge and at the other rail when Q is
read, or the script fails. max_capacitance is the load on Q at which Q's slower 20–80% edge
reaches 1.5 ns with a CLK slew of 1.5 ns. It is a bisection in log(load) of 20 steps
between 0.5 fF and 300 fF, both ends simulated first. The other figures are those of the
table above, with CLK in place of the input and Q in place of the output.
t_intrinsic_1500ps is 0 for both flip-flops, since Q's 50% crossing and 20 of its time
constants come no later than the end of a 1.5 ns clock ramp. The script takes one cell a
run, and more than one word after the script fails. It prints a line for each Q edge and
CLK slew and a line with every figure.

### 14.11 Scripts and the sample

`bin/stray-ledger liberty/characterise_tt.tcl` characterises the eight cells at tt into the
committed `liberty/sky130_tt.lib`. Its label names the commit of the checkout, with
"+changes" where tracked files differ from it. From the same run it writes
`liberty/sample/sky130_tt.lib`, the committed side of CI's sample, with write_liberty
-sample 1 (section 15). `bin/stray-ledger liberty/characterise_sample.tcl` characterises the
sample's cells again with -sample 1 into `build/liberty/sample/sky130_tt.lib`, and
signoff's [[rebuilt]] entry compares the two (section 17.8).

CI's sample holds the cells of the following table, each on the subset of its grid that the
sample key of its entry in `liberty/grid.tcl` names. A cell with no sample key runs its
whole grid.

| Cell | Subset of the grid |
|---|---|
| inv_4 | The whole grid. |
| nand2_1 | The slew and load indices 0, 5 and 9. |
| clkbuf_8 | The slew and load indices 0, 5 and 9. |
| dfxtp_1 | CLK to Q at the slew and load indices 0, 5 and 9. D's setup and hold, the pulse widths and the input energies at the constraint axis's first point, 10 ps. The leakage of the four states with CLK low. |

sdfxtp_1, nand3_1, a221oi_1 and mux2i_2 are not in the sample. A subset keeps each axis's
first, centre and last points (indices 0, 5 and 9 of ten), so that the side states' probes
of section 14.3 and the max_capacitance check of section 14.4 fall on the same points as in
the library. A subset without one of them fails, and so does an index outside the grid of
any cell, naming it. tests/characterise_checks.test holds the capacitance, leakage, energy
and max_capacitance tighter than signoff's factor of 1.35, each at one point against a
second simulation.

dfxtp_1's constraint tables in the sample hold one point, which has no neighbours and so no
guard (section 14.7), while the committed cut holds the library's guarded value there. The
two therefore differ by the library's guard at 10 ps and 10 ps, which is within
[[rebuilt]]'s 0.5 ps and is given in `reports/liberty_tt.md`. The sample runs no check
between grid points (section 14.12) on nand2_1, clkbuf_8 and dfxtp_1, and runs it on inv_4's
whole grid.

The following commands characterise inv_4 and nand3_1 at tt.

    read_kit -pdk sky130A -corner tt
    characterise -cells {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__nand3_1} -corner tt \
        -out build/liberty/sample/sky130_tt.lib

### 14.12 Tables between grid points

characterise checks each delay and transition table between its grid points where it bends
hardest, once the cell's grid has run. It runs the middle of every load interval in each
of the last two slew intervals. Each arc and edge runs in the side state that its tables
were taken from, and a clocked cell runs its CLK to Q decks. Each point runs as a grid point
does (sections 14.2 and 14.6). The table's bilinear value there must lie within 5% or 2 ps
of ngspice's, that is |table − ngspice| / max(|ngspice|, 40 ps) at most 5%. The floor takes
|ngspice| because a delay can be negative. A miss fails characterise, naming the table, the
point, the interval that holds it, both values and the error, so that the grid gains points
there. characterise prints for each cell the number of values checked and the greatest
error, and `reports/liberty_tt.md` gives them for the run that wrote the library.

A cell on a subset of its grid, as in CI's sample, is not checked, since the subset's
intervals are not the library's. `tests/between.test` holds the check's parts at and just
past the bound, and inv_4 at 1.198 ns and 8.89 fF, the point of the review of commit
9fb4d9c, where the library of that commit fails and the committed library holds.

### 14.13 check_constraints

check_constraints tries a Liberty's setup and hold tables between their grid points, with
the decks and the criterion of section 14.7.

    check_constraints -lib FILE -cells CELLS [-cases 0|1] [-grid 0|1]

The switches are given in the following table.

| Switch | Description |
|---|---|
| -lib | The Liberty file. A file that cannot be read fails. |
| -cells | Clocked cells of `liberty/grid.tcl`. Another cell fails, naming it, and so does a cell of the file without a setup_rising or hold_rising table. |
| -cases | 1 tries the fixed cases of the following table. The default is 1, and another value fails. |
| -grid | 1 tries the points of each table. The default is 1, and another value fails. |

The points of a table are the centres of the cells on its diagonal, and of the two corner
cells that pair the last interval of one axis with the first of the other, on the table's
own index values. Every point lies off the grid in both axes, every interval of both axes
is crossed, and the last interval of each axis is tried at both ends of the other. Each
point runs in every side state that lets the pin change the next state.

The fixed cases are the points at which the library of commit 9fb4d9c failed to capture or
pushed CLK to Q out past 10%, as the review of that commit found them, and the point at
which the library of commit c868f5f, on a constraint axis without 1200 ps, pushed CLK to Q
to 1.1001 times its long-margin value. Each runs in every
side state of its row that lets the pin change the next state. The cases are given in the
following table.

| Cell | Check | Data slew / CLK slew |
|---|---|---|
| dfxtp_1 | setup, D falling | 300 / 40 ps, 600 / 40 ps, 1000 / 40 ps |
| dfxtp_1 | hold, D rising | 40 / 300 ps, 40 / 600 ps, 40 / 1000 ps |
| dfxtp_1 | hold, D falling | 40 / 600 ps |
| sdfxtp_1 | setup, D falling | 600 / 40 ps, 1000 / 40 ps |
| sdfxtp_1 | setup, D rising | 600 / 40 ps |
| sdfxtp_1 | hold, D rising | 40 / 300 ps, 40 / 600 ps, 40 / 1000 ps |
| sdfxtp_1 | hold, SCD rising with SCE high | 40 / 600 ps |
| sdfxtp_1 | hold, SCE rising with D high and SCD low | 22.5 / 1225 ps |

A trial puts the data edge at the Liberty's bilinear value at its point (liberty::lookup).
It holds where Q starts at its rail, captures, and CLK to Q is at most 1.1 times its value
at the search's passing end, which runs first. A long-margin run that does not capture
fails. Where a trial misses, the search of section 14.7 gives the criterion's value. The
trials run in one pool, and the searches in one pool a step.

check_constraints returns a list with one dict a trial. The dict holds key, value, ok,
captured, ratio (CLK to Q over its long-margin value), cell, pin, kind, edge, when,
data_slew and clk_slew, and the criterion where the trial missed. A key reads
CELL/PIN[@WHEN]/KIND_EDGE/dDATA_cCLK, with the cell's short name and the slews in ps, such
as dfxtp_1/D/hold_rise/d40_c600.

The bench constraint_points of `signoff/sky130_cells.toml` runs check_constraints on the
committed library for dfxtp_1 and sdfxtp_1 (section 17.8). It prints a line for each trial,
and then misses, the trials that miss outside its left-out list. The project's own row
constraint_points_missed holds misses at 0. A left-out point that holds, or that names no
trial, fails the bench. Its left-out list is empty. `tests/check_constraints.test` holds
the parts, and dfxtp_1's hold with D rising at 40 / 600 ps, where the library of commit
9fb4d9c gives -3.5 ps and Q does not capture, and the committed library holds.

## 15 write_liberty

write_liberty writes the Liberty of cells that characterise ran in this session, as
characterise wrote them.

    write_liberty -cells CELLS -out FILE [-label TEXT] [-sample 0|1]

The switches are given in the following table.

| Switch | Description |
|---|---|
| -cells | Cells characterised in this session at the session's kit and corner. Any other cell fails, naming it, and a list that names no cell fails. |
| -out | The Liberty file to write. |
| -label | A line of the header comment. |
| -sample | 1 cuts each cell that has a subset in CI's sample to that subset (section 14.11). A cell with no subset is written whole. The default is 0, and another value fails. |

The text is the same that characterise writes for those cells, with the cells in the order
given. The project uses write_liberty with -sample 1 to write `liberty/sample/sky130_tt.lib`
from the run that writes `liberty/sky130_tt.lib` (section 14.11). The cut is made on the
whole grid's results, so the cells given to -sample 1 are those that characterise ran
without it. A cell that characterise ran on its sample fails, naming it, since cutting it
again would pick indices of the subset.

The following command writes nand3_1's Liberty.

    write_liberty -cells {sky130_fd_sc_hd__nand3_1} -out b.lib

## 16 map_design

map_design maps a design with a Liberty in Yosys, proves the mapped netlist equal to the
RTL twice, and times it in OpenSTA (architecture.md, Characterisation, Mapping). The first
proof reads the cells as the Liberty's functions, and the second as the kit's own Verilog
of the cells.

    map_design -liberty FILE -verilog FILE -top NAME -clock PORT -period NS

read_kit must have run first, since the second proof reads the kit of the session. The
switches are given in the following table.

| Switch | Description |
|---|---|
| -liberty | The Liberty that maps the design and times it. |
| -verilog | The design's RTL in plain Verilog-2005. |
| -top | The top module, a name of letters, digits and underscores. |
| -clock | The input port that carries the clock, a name of the same form. |
| -period | The clock's period in ns, a finite number above 0. |

A path may hold white space, `#` and `;`, which map_design quotes in its Yosys scripts. A
path that holds a double quote, a backslash or a line break fails before any tool runs,
since map_design cannot quote it. The same holds for the kit's Verilog, the primitives
file and the results folder.

### 16.1 Runs

map_design first checks that the kit's Verilog and the project's primitives file can be
read (section 16.2), and that yosys and sta are on PATH. It reads PATH at each call, so a
change of PATH within a session counts. It then makes four runs in order, the mapping, the
proof under the Liberty's functions, the proof under the kit's Verilog and the timing, and
each must pass before the next starts. Its files go to `out/CELL/CORNER/map/TOP_HASH` as
section 1.1 gives, where HASH is the first 12 hexadecimal digits of the SHA-256 of the
-liberty file.

The mapping runs `yosys -q -l map.log -s map.ys` with the commands of the following table,
in this order.

| Command | What it does |
|---|---|
| read_verilog VERILOG | Reads the RTL. |
| synth -flatten -top TOP | Synthesises the design into Yosys's own gates and flip-flops, in one module. |
| dfflibmap -liberty LIB | Maps the flip-flops to the Liberty's flip-flop cells. |
| abc -liberty LIB | Maps the logic between the flip-flops to the Liberty's combinational cells. |
| opt_clean | Removes the wires left unused. |
| stat -liberty LIB | Counts the cells and sums their Liberty area. |
| write_verilog -noattr -noexpr TOP.mapped.v | Writes the netlist with every cell as an instance. |

LIB is a copy of the -liberty file in the results folder, named `liberty_HASH.lib` with the
first 32 hexadecimal digits of the same hash. Yosys 0.69 keeps ABC's form of a Liberty in
a cache under /tmp that is keyed by the Liberty's path, and uses a cached form as long as
it is no older than the Liberty, to the second. A Liberty rewritten at the same path within
that second, or copied there with its older time kept, is therefore mapped with its old
cells. In a trial of 2026-12-21, a copy of CI's sample whose nand2_1 function was rewritten
in place with its time kept was mapped to 32 inv_4, as before the change, where the same
text under a new path gave 23. The copy's name changes with its content, so the cache
never serves the form of another content.

Each proof runs Yosys again, the first on `liberty_proof.ys` and the second on
`kit_proof.ys`, with the commands of the following table. The two scripts differ only in
the commands that read the cells, which section 16.2 gives.

| Command | What it does |
|---|---|
| read_verilog VERILOG, prep -flatten -top TOP | Reads the RTL and elaborates it, flattened. |
| rename TOP gold, design -stash gold | Keeps it as the gold design. |
| The commands that read the cells | Define a module for each cell. |
| read_verilog TOP.mapped.v, hierarchy -check -top TOP | Reads the mapped netlist, and fails on a module that no file read defines. |
| proc, flatten | Turns the processes of the flip-flop modules into flip-flops, and replaces each cell by its logic. |
| rename TOP gate, design -stash gate | Keeps it as the gate design. |
| equiv_make gold gate equiv | Pairs the signals of the same name in the two designs, the ports and the registers' outputs among them. |
| equiv_simple, equiv_induct | Proves each pair from its input cone, then proves the pairs left by induction over the clock cycles. |
| equiv_status -assert | Fails on any pair left unproven. |

On counter8 the 8 bits of count are paired, and equiv_simple proves all of them in each
proof.

The timing runs `sta -no_init -no_splash -exit timing.tcl` as section 11.3 describes, with
the commands of the following table.

| Command | What it does |
|---|---|
| read_liberty LIB | Reads the same copy of the Liberty that mapped the design. |
| read_verilog TOP.mapped.v, link_design TOP | Reads the mapped netlist and links it. |
| set_cmd_units -time ns | Gives the period and the report in ns, whatever the Liberty's time unit. |
| create_clock -name PORT -period NS [get_ports PORT] | Sets an ideal clock on the port. |
| report_checks -path_delay max -digits 4 | Reports the path with the least setup slack of each path group. |

The ports carry no input or output delay, so only paths from a flip-flop to a flip-flop
are timed. The worst path is the reported path with the least slack.

### 16.2 The two proofs

The first proof reads the cells with `read_liberty LIB`, without -lib, so that each cell
is a module built from its function, and a flip-flop from its ff group. LIB is the copy
that mapped the design.

The second proof reads the cells with the commands of the following table, in this order.
CELLS is the session's cell library, sky130_fd_sc_hd for the kit sky130A.

| Command | What it does |
|---|---|
| read_verilog liberty/CELLS_udp.v | Reads the project's modules of the kit's primitives (section 16.3). |
| read_verilog -DFUNCTIONAL -DUNIT_DELAY= $PDK_ROOT/sky130A/libs.ref/CELLS/verilog/CELLS.v | Reads the kit's Verilog of every cell of the library. |

map_design takes the kit's folder and the cell library from the session's kit (section 3),
and the primitives file from the checkout. The kit's file holds each cell in four forms,
which the macros USE_POWER_PINS and FUNCTIONAL choose between. With FUNCTIONAL defined and
USE_POWER_PINS not, each cell is its gate-level model, built from Verilog's gates (buf,
not, nand, and, nor and others) and the kit's primitives, with no power pins and no timing
checks, so that its ports are those of the mapped netlist. The flip-flops' models put the
macro UNIT_DELAY before their primitive, and it is defined empty. Yosys reads the whole
file in about half a second.

ABC maps with the functions that the Liberty writes, so a netlist mapped with a wrong
function equals the RTL under that same wrong function. The first proof therefore sees a
fault of the mapping itself, in dfflibmap, abc or the netlist written, and does not see a
wrong function in the Liberty. The second proof reads the cells from the kit, which does
not depend on the Liberty, and so sees a wrong function as well. tests/map_design.test
shows both on a copy of `liberty/sky130_tt.lib` in which
`tests/faults/nand2_as_and2.patch` writes nand2_1's function as A & B. On that copy the
first proof passes on the 8 bits of count, and the second leaves all 8 unproven
(map_design-3). When the second proof fails after the first has passed, a cell's function
in the Liberty differs from the kit's model, or a module of the primitives file differs
from its primitive (section 16.3).

### 16.3 The kit's primitives

Yosys reads no user-defined primitive, and the kit writes its primitives as
`primitive ... table` blocks in `primitives.v`, beside the cells' Verilog.
`liberty/sky130_fd_sc_hd_udp.v` therefore defines each primitive that the functional
models of the library's eight cells instantiate as a Verilog module of the same name. The
cells connect the primitives by position, so each module keeps its primitive's ports in
order, output first. The modules are given in the following table.

| Module | Cells that instantiate it | Logic |
|---|---|---|
| sky130_fd_sc_hd__udp_mux_2to1 | sdfxtp_1 | X is A1 where S is 1, and A0 where S is 0. |
| sky130_fd_sc_hd__udp_mux_2to1_N | mux2i_2 | Y is the inverse of the same choice. |
| sky130_fd_sc_hd__udp_dff$P | dfxtp_1, sdfxtp_1 | Q takes D at the rising edge of CLK. |

The other five cells are built from Verilog's gates alone. The power-aware and timing forms
of the cells use other primitives, such as udp_dff$P_pp$PG$N with its notifier and power
inputs, and map_design reads neither form.

The modules are two-valued, where the primitives' tables also give x. tests/map_design.test
checks each module against its primitive's table in the kit's `primitives.v`
(map_design-26). It takes each row in two-valued logic, with ? and b taken both ways, and
leaves out and counts each row that holds an x. It instantiates the module by position,
as the cells do. Each case of a row is two sat commands in one Yosys run, one that must
find the row's output reachable and one that must find its opposite unreachable, so that a
case whose inputs cannot be set does not pass unseen. The flip-flop goes through
clk2fflogic first, so that the two time steps of a case carry its row's clock, an edge or
a steady level.
The rows of each table are counted in the following table.

| Primitive | Rows | Rows checked | Rows with an x |
|---|---|---|---|
| sky130_fd_sc_hd__udp_mux_2to1 | 6 | 6 | 0 |
| sky130_fd_sc_hd__udp_mux_2to1_N | 6 | 6 | 0 |
| sky130_fd_sc_hd__udp_dff$P | 9 | 4 | 5 |

The four rows of udp_dff$P that are checked are its two rising-edge rows, its falling-edge
row and its row of a change of D under a steady clock. The five rows left out give the
output at a clock edge from or to x. A copy whose multiplexer gives 0 where A0 is 1, A1 is
0 and S is 0 fails that one row. A copy whose flip-flop takes the falling edge fails both
rising-edge rows and the falling-edge row (map_design-27).

map_design-25 elaborates every cell of the committed library from the kit's Verilog with
the primitives file, so a primitive missing from the file fails there even for a cell that
counter8 does not use.

### 16.4 Failures

map_design fails on each case of the following table, naming what it saw and the log.

| Failure | Why |
|---|---|
| read_kit has not run. | The second proof needs the session's kit. map_design fails before any tool runs. |
| The kit's Verilog or the primitives file is missing or cannot be read. | It is named, before any tool runs. |
| yosys or sta is not on PATH. | The runs cannot be made. map_design fails before either tool runs. |
| A -liberty or -verilog file is missing or cannot be read. | It is named. |
| A line of any Yosys log starts with ERROR. | Yosys stops on it. A garbled Liberty fails so in dfflibmap, which names the line that its parser could not read, and so does a library with no flip-flop that dfflibmap can use. |
| A line of any Yosys log starts with Warning. | No Yosys warning is known to be harmless in these runs, and none is allowed. The runs of 2026-12-21 on CI's sample and on an eight-cell library printed none. |
| A line that Yosys's log gives from ABC is not one of ABC's normal lines. | ABC's messages reach the log with the prefix `ABC:`. The normal lines are ABC's banner, its prompt, the echo of each command of its script, a blank line, YOSYS_ABC_DONE and Yosys's own line "using cached merged SCL". Any other ABC line fails, such as the "genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate" that the six cells of the nets give. |
| Yosys exits with a status other than 0, or writes no log or no netlist. | The run did not finish. |
| The netlist holds a cell whose type starts with `$`. | It is a cell of Yosys's own that no Liberty cell replaced. Each such type is named with its count. |
| A netlist line is not one that write_verilog -noexpr writes. | The reader counts cells by their instance lines, and it cannot count a cell that it does not read. |
| stat prints no "Chip area" line for the top module, or one that is not a number. | The area is part of the result. |
| A proof leaves a signal unproven. | The mapped netlist differs from the RTL under that proof's cells. Up to five signals are named, with the count of the others. A failure of the second proof says that the first passed. |
| A proof finds a module that no file read defines. | hierarchy -check stops on it. map_design names the module, and the cell that instantiates it where that is not the top. A cell of the netlist that the kit's Verilog lacks fails so, and so does a primitive that the primitives file lacks. |
| A proof pairs no signal. | equiv_status -assert would pass on nothing. |
| OpenSTA prints a line that starts with Error or Warning, or exits with a status other than 0. | These are the rules of section 11.3. A clock port that the design lacks fails so, with OpenSTA's warning that the port is not found. |
| OpenSTA's report says "No paths found.", or holds no slack. | The design has no timed path. |
| A slack is not a finite number, or a slack line comes without its Startpoint and Endpoint. | The report cannot be read. |

One message is allowed, ABC's line `ABC: Warning: The network is combinational (run "fraig"
or "fraig_sweep").`, matched by its whole text. Yosys hands ABC only the logic between the
flip-flops, so ABC's scorr finds no latch and prints that line on every run, once for the
abc inside synth and once for abc -liberty. A slack below 0 is a result and not a failure.

### 16.5 Result

map_design returns a dict with the keys of the following table.

| Key | Value |
|---|---|
| top, liberty | As given, the path normalised. |
| kit_verilog, primitives | The kit's Verilog and the primitives file that the second proof read. |
| netlist | The mapped netlist, TOP.mapped.v in the results folder. |
| cells | {TYPE COUNT ...} of the netlist's cells, sorted by type. |
| cell_count | The count of all cells. |
| area | stat's Chip area in m². The Liberty's area unit is taken as µm², the unit of the project's libraries (section 14.1). |
| proved | 1. A proof that does not pass fails the command. |
| equiv_cells | {liberty N kit N}, the count of signals paired and proved by each proof. |
| period | The clock's period in s. |
| slack, met | The worst path's slack in s, and 1 where OpenSTA reports it MET or 0 where it reports it VIOLATED. |
| startpoint, endpoint | The worst path's Startpoint and Endpoint, as OpenSTA names them. |
| logs | {map FILE liberty_proof FILE kit_proof FILE sta FILE}, the four runs' logs. |

map_design prints one line, as in the following example from `liberty/map_counter.tcl` on
the committed library in a clone of commit f96f7fc, the clone's folder shortened to CLONE.

    map_design: counter8 with CLONE/liberty/sky130_tt.lib: 53 cells, area 396.630 um2, proved equal to the RTL under the Liberty's functions and the kit's Verilog; worst path _90_ to _97_, slack 8403.9 ps (met) at 10 ns

### 16.6 Script and tests

`liberty/map_counter.tcl` runs `read_kit -pdk sky130A -corner tt`, then maps
`tests/cases/counter8.v`, an 8-bit counter with enable and a synchronous reset, with each
Liberty named after the script. The clock is the port clock at 10 ns. It prints
map_design's line for each library that passes, and the line
`map_counter.tcl: LIB FAILED: MESSAGE` on standard error for each library that fails. After
the last library it fails when any library failed, so the exit status is 1. A run that
names no library fails. `.ci/run` runs it on the committed library and on CI's sample with
the following command.

    bin/stray-ledger liberty/map_counter.tcl liberty/sky130_tt.lib build/liberty/sample/sky130_tt.lib

tests/map_design.test maps counter8 with the committed library and checks that the netlist
holds Liberty cells alone, nand2_1 and 8 dfxtp_1 among them, with its 8 outputs proved by
both proofs and a path timed. It runs `liberty/map_counter.tcl` on the committed library
and a garbled copy. It shows the planted function of section 16.2 and checks the
primitives file as section 16.3 describes. It checks the failures of section 16.4 with a
session without a kit, a kit folder without the cells' Verilog, a cell library without a
primitives file, a netlist cell that the kit lacks, a copy of the primitives file without
the flip-flop, a copy of the library without dfxtp_1, a copy cut short, a missing file, a
PATH without yosys and one without sta, a clock port that counter8 lacks, an inverter
between two ports as a design with no timed path, and stand-in tools for an Error line of
OpenSTA's, the exit statuses of both tools and a netlist that holds a cell of Yosys's own.
It reads hand-written text for the log, the netlist and the report, in which ABC's "The
network is combinational" alone passes, and the same line with one more ABC error, a Yosys
ERROR line and a Yosys Warning line each fail. The file takes about 12 core-seconds with
the eight-cell library in the committed library's place.

## 17 Benches and their gates

### 17.1 Configurations

signoff judges the project through four configurations under `signoff/`. Each
configuration includes its locked part, `signoff/NAME.limits.toml`, an unchanged copy of
the specification's file that holds the kind, the kit, the corners and the limits. The
configuration itself holds what follows the implementation, which is the cells, the
benches, the project's own rows and the faults. The cells of every configuration are the
kit's layout extracted with its capacitance (`parasitics = "c"`, architecture.md, Cells in
every simulation). The four configurations are given in the following table.

| Configuration | What it judges | Benches |
|---|---|---|
| `signoff/sky130_nets.toml` | The reduced net models (pi, Elmore and two-pole) against ngspice, and the cells' netlists. | pi_playback, elmore_bound, twopole_step, netlist_match, pi_playback_line_m1, elmore_bound_fanout4 |
| `signoff/sky130_drive.toml` | drive_net and the SPEF that write_spef writes, on the nets of the sky130 wire structures, with the two drivers and the four receivers as its cells. | drive, spef_readback, spef_readback_line_m1 |
| `signoff/sky130_sta.toml` | Proof 3, OpenSTA's timing of the structures on the project's Liberty and write_spef's SPEF, against ngspice. | sta_path |
| `signoff/sky130_cells.toml` | The Liberty of the eight cells, `liberty/sky130_tt.lib`, and the flip-flops' setup and hold between grid points. | constraint_points, netlist_match (section 17.8) |

### 17.2 Rows

Each bench prints figures as `NAME = VALUE`, and signoff's rows bound them, as the
following table gives. A locked row is the specification's. A project's row is the
project's own, most of them re-running a bench on the one structure that catches a fault
(design review B1).

| Row | Figure | Bound | Kind |
|---|---|---|---|
| pi_delay_err | pi_playback.delay_err_pct | at most 5, point error | locked |
| pi_slew_err | pi_playback.slew_err_pct | at most 5, point error | locked |
| elmore_bound | elmore_bound.ratio_min | at least 1.0 | locked |
| twopole_step_rel_err | twopole_step.delay_rel_err_pct | at most 5, relative error | locked |
| netlist_elements_differ | netlist_match.elements_differ | at most 0 elements | project's |
| pi_delay_err_line_m1 | pi_playback_line_m1.delay_err_pct | at most 5, point error | project's |
| elmore_bound_fanout4 | elmore_bound_fanout4.ratio_min | at least 1.0 | project's |
| ceff_delay_err | drive.ceff_delay_err_pct | at most 5, point error | locked |
| drive_slew_err | drive.slew_err_pct | at most 10, slew error | locked |
| drive_load_delay_err | drive.load_delay_err_pct | at most 5, point error | locked |
| spef_reduced_readback_err | spef_readback.reduced_err_pct | at most 1, relative error | locked |
| spef_full_readback_err | spef_readback.full_err_pct | at most 1, relative error | locked |
| spef_reduced_readback_err_line_m1 | spef_readback_line_m1.reduced_err_pct | at most 1, relative error | project's |
| spef_full_readback_err_line_m1 | spef_readback_line_m1.full_err_pct | at most 1, relative error | project's |
| sta_driver_delay_err | sta_path.driver_delay_err_pct | at most 5, point error | locked |
| sta_driver_slew_err | sta_path.driver_slew_err_pct | at most 10, slew error | locked |
| sta_elmore_bound | sta_path.elmore_ratio_min | at least 1.0 | locked |
| constraint_points_missed | constraint_points.misses | at most 0 points | project's |

A project's row that re-runs a bench has the bound of the locked row of the same figure.
netlist_elements_differ stands in both `signoff/sky130_nets.toml` and
`signoff/sky130_cells.toml`, each on its own configuration's cells.

### 17.3 Structures and runs

Each bench is a script under `signoff/benches/`, run as
`bin/stray-ledger signoff/benches/NAME.tcl`. The benches source
`signoff/benches/structures.tcl`, which names the structures, nets and drivers they run
and the session they share. The structures are line_m1 (w), pair_m1 (victim, agg1, agg2),
cross_m1m2 (a, b), fanout4 (f) and ladder_via (v), and the drivers inv_4 and clkbuf_8. Each
structure is loaded, extracted and reduced net by net at signoff's corner, or at tt outside
signoff, and then runs one proof.

When SL_BENCH_STRUCTURES is set, it names the structures that a bench runs, and a name that
is not a bench structure fails. A row that a fault re-runs thereby takes only the structure
that catches the fault. By default every structure runs. Under signoff the models header
and the cell netlists are signoff's (read_kit, section 3), and the results go under
`$SIGNOFF_DIR/out`.

### 17.4 Gates and left-out figures

A figure of a reduced model that misses its bound is left out of that one figure's gate,
and it stands in signoff/pending by name with its measured error until it passes
(architecture.md, Proof, review R3). A figure is one point of one net, so a delay left out
keeps its slew in the gate, and every other point stays in. `structures.tcl` lists the
left-out figures by the keys of the following table, and the pending key of each is
`stray-ledger:FIGURE:KEY`. tests/pending.test holds the two lists equal.

| Figure | Key | What it is |
|---|---|---|
| pi_delay, pi_slew | STRUCTURE/NET/DRIVER/POINT/EDGE | Proof 1's 50% delay or 20–80% slew at the driver pin, EDGE being the input's. |
| twopole_step | STRUCTURE/NET/LOAD | The two-pole step delay. |
| ceff_delay | STRUCTURE/NET/DRIVER/POINT/EDGE | drive_net's Ceff delay at the driver pin. |
| drive_slew | STRUCTURE/NET/DRIVER/POINT/EDGE | drive_net's Thevenin slew at the driver pin. |
| load_delay | STRUCTURE/NET/DRIVER/POINT/EDGE/LOAD | The two-pole load delay behind drive_net's pin waveform. |
| sta_delay, sta_slew | STRUCTURE/NET/DRIVER/CASE/POINT/EDGE | OpenSTA's driver arc delay and pin slew, EDGE being the driver's output. |
| sta_elmore | STRUCTURE/NET/DRIVER/CASE/POINT/EDGE/LOAD | OpenSTA's Elmore over the ideal-ramp delay, left out when it is under its bound. |

A gate takes the items of one figure, its bound and its left-out list. A figure that must be
high, such as an Elmore ratio, misses under its bound, and any other figure misses over it.
The gate prints every left-out item with its value and every other item that misses, so
that a failing run names every miss, and it returns the greatest or least of the rest.

A left-out item that meets its bound fails the bench, since it must leave signoff/pending.
A left-out item of a structure that the run covered, which the run does not produce, also
fails. A left-out item of a structure that the run skipped is not judged. A gate whose every
row is left out fails, naming its figure, since it would gate nothing.

A gate, and the pick of a greatest or least figure, fails on a value that is not a finite
number (NaN, infinite, empty or text), naming its row, in both senses (review R8). A bound
that is not a finite number fails too, and a pick from no values fails.

### 17.5 Benches of signoff/sky130_nets.toml

The bench pi_playback runs proof 1 on every net of the bench structures with each driver.
It prints delay_err_pct and slew_err_pct, each the greatest point error over every net,
driver, unseen point and input edge, leaving out the figures of pi_delay and pi_slew
(section 17.4).

The bench elmore_bound runs proof 2 on every net. It prints ratio_min, the least ratio of
section 13.6 over every load of every tree, and it names each mesh. The bench simulates no
cell and lists none, since every receiver's pin capacitance comes from
`liberty/sky130_tt.lib` through reduce_net.

The bench twopole_step runs proof 2's step run on every net. It prints delay_rel_err_pct,
the greatest relative error of the two-pole step delay over every load, leaving out the
loads of twopole_step.

The bench netlist_match compares the cells that signoff simulates for the configuration
($SIGNOFF_NETLIST) with the files that read_kit includes outside signoff,
`build/extracted/CELL.spice`. Every .subckt of $SIGNOFF_NETLIST is compared element by
element. It prints cells_compared and elements_differ, the number of elements that differ
or that one of the two lacks. A missing SIGNOFF_NETLIST, a cell that `build/extracted`
lacks and cannot extract, or a netlist that does not parse fails the bench. 0 of the six
cells' elements differ at the run of reports/liberty_tt.md.

The benches pi_playback_line_m1 and elmore_bound_fanout4 re-run pi_playback on line_m1 alone
and elmore_bound on fanout4 alone, for the faults of section 18.

### 17.6 Benches of signoff/sky130_drive.toml

The bench drive runs `correlate -proof drive` (section 13.7) on every net of the bench
structures with each driver at the unseen points. It prints three gated figures, each the
greatest over every net, driver, point and edge. ceff_delay_err_pct is the point error of
drive_net's delay at the driver pin, slew_err_pct the slew error of the Thevenin slew at the
pin on the pi, and load_delay_err_pct the point error of each load's two-pole 50% delay
behind the pin's waveform, from the driver's input. The gates leave out the figures of
ceff_delay, drive_slew and load_delay (section 17.4).

Beside them, gating nothing, it prints ramp_delay_err_pct for the first form's table delay,
table_delay_err_pct for the table's delay at the corrected Ceff, and lumped_delay_err_pct
and lumped_slew_err_pct for the lumped c_near + c_far figures, each with the number of
point-edges over the bound of its kind.

The bench spef_readback runs every bench structure through extraction and reduce_net. For
each structure it writes the full and the reduced SPEF with write_spef into the run's out
folder and reads each back with spef_readback, the reduced SPEF for a rising output and the
full SPEF for both output edges (section 11.1). It prints reduced_err_pct and full_err_pct,
each the greatest relative error over every net, figure and edge compared, and it names the
net, edge and figure where each greatest lies. The bench reads no limit, because signoff's
rows bound the two figures. It simulates no cell, but the Verilog that it writes takes each
cell's ports from the cell's netlist ($SIGNOFF_NETLIST), so the bench lists the cells. The
bench spef_readback_line_m1 runs it with `SL_BENCH_STRUCTURES=line_m1` for the faults of
section 18.

### 17.7 Bench of signoff/sky130_sta.toml

The bench sta_path runs `correlate -proof sta` (section 13.9) on every net of the bench
structures with each driver, at the driver's nine unseen points. It
prints three gated figures. driver_delay_err_pct is the greatest point error of OpenSTA's
driver arc delay over every net, driver, slew, output edge and case. driver_slew_err_pct is
the greatest slew error of the slew at the driver pin over the same. elmore_ratio_min is the
least Elmore figure of section 13.9, over every load of the cases it takes. Beside them,
gating nothing, it prints elmore_ratio_pincap_min, the same ratio with each receiver as its
Liberty pin capacitance, and, for each delay calculator, the most optimistic and most
pessimistic signed errors of the wire delay and of the timed path to each load, in ps, over
the judged output edges. The gates leave out the figures of sta_delay, sta_slew and
sta_elmore (section 17.4) and print them by name with their figures.

### 17.8 signoff/sky130_cells.toml

signoff/sky130_cells.toml judges `liberty/sky130_tt.lib`, written by
`bin/stray-ledger liberty/characterise_tt.tcl`. It checks the logic and the Liberty itself,
which OpenSTA and Yosys must read, the arcs at and between grid points, the pin capacitance,
the leakage and the energy, and the median error against the kit's tt tables (reference).
Its figures are in `reports/liberty_tt.md`. Its [[rebuilt]] entry compares CI's sample,
characterised again at tt by `bin/stray-ledger liberty/characterise_sample.tcl` into
`build/liberty/sample/sky130_tt.lib`, with the same cells of the committed
`liberty/sample/sky130_tt.lib`, within 1% or 0.5 ps. Its bench constraint_points tries the
flip-flops' setup and hold between grid points (section 14.13), and its bench netlist_match
holds the two flip-flops' netlists that signoff gives equal to those that read_kit includes.

## 18 Planted faults

Each planted fault is a patch under `tests/faults/`, which signoff's [[fault]] entries apply
to a copy of the project. The faults of the configurations are given in the following
table, with what each must fail.

| Configuration | Fault | Patch | Must fail |
|---|---|---|---|
| sky130_nets | elmore_no_downstream | `tests/faults/elmore_no_downstream.patch` | spec:elmore_bound_fanout4 |
| sky130_nets | pi_swapped | `tests/faults/pi_swapped.patch` | spec:pi_delay_err_line_m1 |
| sky130_nets | magic_coupling_doubled | `tests/faults/magic_coupling_doubled.patch` | `tests/run tests/magic_column.test`, which must say "Magic column differs from Magic's plain netlist" |
| sky130_drive | spef_kilohm | `tests/faults/spef_kilohm.patch` | spec:spef_reduced_readback_err_line_m1 |
| sky130_drive | pi_swapped_full_readback | `tests/faults/pi_swapped.patch` | spec:spef_full_readback_err_line_m1 |

pi_swapped_full_readback uses the same patch as pi_swapped, against the full read-back
instead of proof 1. In the signoff run of `signoff/sky130_drive.toml` on a working tree of
commit cdd3ab9 (2026-12-21), full_err_pct on line_m1 is 0.0000% on the clean tree. With the
pi swapped it is 427.13%, at the c_far of net w for the falling output, while
reduced_err_pct stays at 0.0000%. `tests/faults/ground_1p3.patch` is no signoff fault, and
tests/spread.test applies it (section 6.3).

`tests/faults/nand2_as_and2.patch` is no signoff fault either. tests/map_design.test
applies it to a copy of `liberty/sky130_tt.lib`, where it writes nand2_1's function as
A & B (section 16.2). Its hunk has no context lines, since nand2_1's line number in the
library changes whenever the library is characterised again, and `patch` finds the line
by its text.

tests/faults.test checks that every patch under `tests/faults/` opens with the words
'deliberate test bug' before its first diff line (review R5). It checks that each [[fault]]
of `signoff/sky130_nets.toml` and `signoff/sky130_drive.toml` names a patch whose opening
lines name the row that the fault must fail (fails = "spec:ROW"), or the test file of its
command. For `signoff/sky130_drive.toml` it also checks that each patch applies to the tree
(`patch -p1 --dry-run`). A patch that two faults use must name the rows of both, and
`tests/faults/pi_swapped.patch` names spec:pi_delay_err_line_m1 and
spec:spef_full_readback_err_line_m1.

## 19 check_pending

`signoff/check_pending` reads the pending list, prints it, and fails when a row of it is
keyed on a check that never stands on that list.

    signoff/check_pending [FILE]

FILE is the pending list, and the default is `signoff/pending`. `.ci/run` runs the script
on `signoff/pending` after the signoff runs.

Each row of the list is a key followed by a reason, and a line whose first word starts with
`#` is a comment. The check of a key is its first part (spec:x) or, when the configuration's
name comes first, its second part (sky130_nets:spec:x). A row fails when its check is spec,
arcs or reference, because an accuracy gate never stands on the list. A row also fails when
its check is rebuilt, with or without an item after it (sky130_cells:rebuilt,
sky130_cells:rebuilt:ITEM, rebuilt:x). CI's sample against the committed cells is how the
models are shown to be written afresh, so that check never stands on the list either. A key
whose check only starts with one of these words, such as stray-ledger:specimen:x or
stray-ledger:rebuilding:x, is the project's own. A word in a row's reason does not count.

The exit status is 0 when no row fails. It is 1 when a row fails, and the script then
prints on standard error, for each kind of check that fails, a line with its reason and the
keys of the failing rows. It is 2 when the file is missing or cannot be read.

## 20 Reports and their generators

Each report under `reports/` is a Markdown file written by a script that is run with
`bin/stray-ledger`, and it names the command and the commit it was made at. Where tracked files differed from
that commit, the commit carries "+changes". The reports are given in the following table.

| Report | Generator | Contents |
|---|---|---|
| `reports/CELL_tt.md`, for line_m1, pair_m1, cross_m1m2, fanout4 and ladder_via | `reports/CELL_tt.tcl`, through `reports/report.tcl` | A fresh session reads sky130A at tt, runs load_structure and extract_rc, and then reduce_net and correlate (proof 2, and proof 1 with each driver) on each net. For pair_m1 it also runs read_stack and check_capacitance -solver fem on its three nets, since the installed OpenROAD has no field solver. |
| `reports/sta_tt.md` | `reports/sta_tt.tcl` | Proof 3 at tt on every net of the five structures with each driver, per delay calculator and SPEF form. It runs the bench sta_path's own computation. |
| `reports/liberty_tt.md` | `reports/liberty_tt.tcl` | The cost of characterising each cell of `liberty/sky130_tt.lib` and of CI's sample, the grids, the checks between grid points, the setup and hold guards and the bench constraint_points, and what signoff found when it simulated the cells again. |
| `reports/thevenin_fit.md` | `reports/thevenin_fit.tcl` | Two rules for drive_net's Thevenin resistance R_d, each against ngspice's 20–80% slew at the driver pin. |
| `reports/drive_tt.md` | `reports/drive_tt.tcl` | The greatest driver-pin delay and slew errors of drive_net and of OpenSTA's dmp_ceff_elmore at tt, for every net of the five structures with each driver. |
| `reports/drive_draw.md` | `reports/drive_draw.tcl` | drive_net against ngspice at points drawn at random from a seed. It is a score and gates nothing. |

`reports/liberty_tt.tcl` reads `build/liberty/sky130_tt.cost` and
`build/liberty/sample/cost`, written by `liberty/characterise_tt.tcl` and
`liberty/characterise_sample.tcl`, the header of `liberty/sky130_tt.lib`, and
`build/signoff/sky130_cells/report.json` with signoff's log of the bench constraint_points,
both written by `signoff run signoff/sky130_cells.toml`. A missing file, a cost line that
does not parse, a cell without its figures between grid points, a bench log without its
figures, or a report whose verdict is not PASS fails.

`reports/thevenin_fit.tcl` takes points that are not the unseen points of
`liberty/grid.tcl`, which the bench drive gates. The points are on line_m1 w, pair_m1
victim, cross_m1m2 a, fanout4 f and ladder_via v, with each of the two drivers, at input
slews of 12, 120 and 700 ps and total loads of y1, 1.8 y1 and y1 + 0.6 (C_end − y1), on both
input edges, 180 point-edges in all. C_end is 500 fF for inv_4 and 1000 fF for clkbuf_8.
ngspice runs proof 1's full decks (correlate's proof_pi, on the full net only).

Both rules take the plan's first Ceff (section 9.6), with which the report was made. The rule dmp is drive_net's (section 9.3),
in which R_d is ln 2 times the delay table's slope at c_near + c_far and dt and t0 come from
the table's slew and delay at Ceff. The rule slew solves R_d and dt so that the ramp's slew
through R_d Ceff equals the table's at Ceff and R_d d(slew)/d(τ) equals the slew table's
slope at Ceff, and t0 comes from the delay. No R_d fits by the slew rule where the slew
table's slope at Ceff exceeds the slew over Ceff, and the report counts such points as
without a fit. At commit 78d74c7 the dmp rule misses 10% at 14 of the 180 point-edges and
the slew rule at 42.

`reports/drive_tt.tcl` runs `correlate -points unseen -proof drive` and
`correlate -points unseen -proof sta` on every net of the bench structures with each
driver, and writes `reports/drive_tt.md`.

    bin/stray-ledger reports/drive_tt.tcl

For each net and driver the report gives the greatest error of drive_net's corrected
delay, of the first form's delay and of the Thevenin slew, and of OpenSTA's driver delay
and pin slew under dmp_ceff_elmore on the reduced SPEF (reduced_dmp) and on the full SPEF
(full_dmp). Each figure names the point and the driver's output edge where it occurs. The
report takes the points at which each proof ran from its results, and names them. The
delays are in one table and the slews in another.

`reports/drive_draw.tcl` plays drive_net back against ngspice at points drawn from a seed.
It is run as follows, SEED being a whole number and N the count of points, at least 1.

    bin/stray-ledger reports/drive_draw.tcl SEED N

Tcl's srand(SEED) seeds rand(), and each point takes four values from it in turn. The first
picks one of the nets of the bench structures and the second one of the two drivers, each
equally likely. The third gives the input slew, log-uniform over the driver's Liberty slew
axis of 10 ps to 1.5 ns. The fourth gives the total load, log-uniform from the net's y1 to
the driver's max_capacitance less the excess of the greater edge's y1 over the net's. The
extra load thus runs up from 0, and both edges stay on the load axis. The total is drawn
log-uniform because the Liberty's load axis is geometric. The slew is rounded to 0.01 ps
and the extra load down to 0.001 fF.

The points are grouped by structure, net and driver, and each group runs once through
`correlate -proof drive -points PAIRS` (section 13.7). The report gives every point at both
input edges with Ceff and its passes, the corrected delay, the first form's delay,
ngspice's delay and slew, the Thevenin slew and each load's delay error. For each of the
corrected delay, the first form's delay, the Thevenin slew and the load delay it counts the
figures over the bound of signoff/sky130_drive.limits.toml and gives the worst. The first
form is held to the corrected delay's bound. The draw is a score. It gates nothing, and
nothing that gates depends on it. SL_BENCH_STRUCTURES narrows the nets drawn from, as it
narrows the benches, and the report names the nets it drew from. A run that fails writes no
report.

`reports/second_review/shield.sp` is the deck of the second review's case 2. A 600 Ω
linear driver with an ideal step drives the pi of section 21's resistor case, and the deck
measures the pin's 20%, 50% and 80% crossings and the far end's 50% crossing.

## 21 Limitations

Cells are turned only about the vertical axis when they are placed. A terminal on a
vertical wire end keeps the cell unturned, and the structures end every run in a stub along
x.

A wire node that lies inside a placed cell's bounding box, other than a label or a pin
node, is dropped with the cell.

The spread of capacitance over a net's nodes cuts each drawn box at the midpoints between
the nodes on it. Boxes of one net that overlap, such as a via pad on a wire or a stub on a
branch, count their overlap twice in the weights, before the weights are scaled to Magic's
figure. A met2 box over another net's met1 keeps its ground weight there.

The receivers enter the reduced models as linear pin capacitances, charge over swing or the
Liberty's figure. On a short net this misstates the driver's delay. With inv_4, the delay
at p7 (input rise, 988 ps) of four nets and at p1 (input rise, 15.2 ps) of fanout4 misses
the pi bound for that reason, and each of those five figures stands in signoff/pending
(docs/findings.md).

The two-pole model misses 5% of ngspice's step delay at fanout4's f.l1 (6.40%) and f.l2
(6.02%), the loads on the first two branches, whose responses carry the rest of the tree
behind them (signoff run `signoff/sky130_nets.toml` at commit 065e790). Both stand in
signoff/pending.

drive_net takes only a driver with the single arc that its -pin switch asks for (section
9). The plan's drivers, inv_4 and clkbuf_8, have one, and a cell with more arcs to the pin
fails, naming their related pins. Its rule for R_d is made for CMOS drivers, whose pin tail
follows their linear-region resistance, about half their delay-equivalent resistance. The
second review's case 2 is a linear resistor driver of 600 Ω into c_near 15 fF, R 900 Ω and
c_far 300 fF. It gets R_d 288.27 Ω, and the shielded case a pin slew of 80.0 ps against its
true 323 ps (tests/drive_net.test drive_net-5, a listed miss). The slew rule with which
`reports/thevenin_fit.md` compares R_d fits R_d to the slew table's slope at Ceff, and it
returns R exactly on that case (section 20).

characterise handles combinational cells and rising-edge flip-flops with one clock pin, one
output, data pins that include D, and no set or reset, which are sdfxtp_1 and dfxtp_1. A cell whose output is neither 0 nor 1
at switch level in some input state, such as a three-state output or a clocked cell that
`liberty/grid.tcl` does not name as clocked, fails, naming the cell and the state. A
combinational input's own internal energy, with the output not switching, is not
characterised. Pin capacitance is taken with one side state only (section 14.1). CLK to Q
is taken on the D path with SCE low. The scan path, with SCE high and SCD carrying the
value, gave the same delays within 0.25 ps at four points from 10 ps and 0.5 fF to 1.5 ns
and 141 fF (run 2026-12-20), and it is not characterised apart.

The setup and hold tables are raised by a guard estimated from their own grid values
(section 14.7), so a curve that bends within an interval more than its neighbours show can
still read optimistic between grid points. check_constraints tries each table at 9 points
and its fixed cases, not every interval. The pulse widths carry no guard and are tried
between grid points by neither check. characterise's check between grid points runs the
last two slew intervals only.

map_design times only paths from a flip-flop to a flip-flop, for setup, with an ideal
clock. It sets no input or output delay, no input slew, no load on the outputs and no hold
check. Its proofs judge only the cells that the mapped netlist holds, and only in
two-valued logic. Yosys proves equivalence only where its SAT solver and its induction
reach, which the 8-bit counter is well within. map_design needs the whole session kit of
read_kit, whose extracted netlists it does not use.
