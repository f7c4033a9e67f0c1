# Findings

What the project's runs found on the kit sky130A and on the tools, each with the run that
shows it. They are reported, not gated: a finding on the kit's rules need not be zero.

## 1 Magic's capacitance rules against the field solution (corner tt)

Run: `bin/stray-ledger reports/pair_m1_tt.tcl` (reports/pair_m1_tt.md) and
`check_capacitance -net w -solver fem` on line_m1. Per unit length, Magic's plain
extraction against the 2D finite-element solution on stacks/sky130_tt.itf, whose
permittivities reproduce Magic's area rules, so the differences are the fringe and
coupling rules'.

| Case | Field | Magic | Magic − field |
|---|---|---|---|
| line_m1, met1 0.14 µm alone: total | 0.07118 fF/µm | 0.08475 fF/µm | +19.1% |
| pair_m1, victim to one aggressor (met1, 0.14 µm apart) | 0.12716 fF/µm | 0.11282 fF/µm | −11.3% |
| pair_m1, victim's ground (between two aggressors) | 0.01728 fF/µm | 0.00733 fF/µm | −57.6% |
| pair_m1, aggressor's ground (one neighbour) | 0.03830 fF/µm | 0.04604 fF/µm | +20.2% |
| pair_m1, agg1 to agg2 (behind the victim) | 0.01376 fF/µm | 0 | −100% |
| pair_m1, victim total | 0.27160 fF/µm | 0.23297 fF/µm | −14.2% |

Magic couples a wire only to its nearest neighbour on a layer (`defaultsidewall`), so
agg1 and agg2, 0.42 µm apart with the victim between, have no coupling in Magic.

## 2 Magic 8.3.629's resistance extraction and capacitance

Run: `bin/stray-ledger examples/line_m1.tcl` and `examples/pair_m1.tcl`
(reports/line_m1_tt.md, reports/pair_m1_tt.md).

- extresist's SPICE netlist keeps a net's whole substrate capacitance on its original node
  and adds the net's couplings again, as ground, on the nodes it makes: line_m1's net w
  carries 87.537 fF against the plain extraction's 86.236 fF (+1.51%); pair_m1's victim
  91.602 fF against 48.905 fF (+87.3%). extract_rc takes its capacitance from the plain
  extraction instead (docs/commands.md, extract_rc).
- ext2spice folds all labels of a net into one node name through the `.ext` equivalences:
  with extresist on, line_m1's netlist holds 84 resistors and none between two w.sK
  labels, against 185 `resist` lines of net w in the `.res.ext` file, which extract_rc reads.

## 3 The kit's resistance figures

Run: `tclsh stacks/make_sky130.tcl -corner tt` (stacks/sky130_tt.itf, its `note:` lines).
libs.tech/combined/rescap/res_typical__cap_typical.spice and Magic's technology file
differ on two sheet resistances: li1 12.2 Ω/sq against 12.8 Ω/sq (4.7%), met5 0.0285 Ω/sq
against 0.029 Ω/sq. The stack follows rescap; Magic's extraction uses its own.

## 4 Receivers as linear pin capacitances

Run: `signoff run signoff/sky130_nets.toml` at commit 065e790, with every cell the kit's layout
extracted with its capacitance (build/signoff/sky130_nets/spec/pi_playback/tt/command.log).
The figures of commit f5d2193, on the kit's SPICE netlists, stand beside.

Proof 1 compares the driver on the pi, whose loads carry each receiver's pin capacitance
(nand3_1's rise_capacitance or fall_capacitance from liberty/sky130_tt.lib, the others'
charge over swing), with the driver on the full extracted net and the receivers' own
netlists. With inv_4, five delays miss the 5% bound; their slews, and every other point,
pass:

| Net | Point | Load on inv_4 | Delay, pi | Delay, full net | Error | SPICE netlists |
|---|---|---|---|---|---|---|
| cross_m1m2 a | p7, 988 ps, rise | 6.82 fF | 34.38 ps | 30.82 ps | 8.91% | 8.27% |
| cross_m1m2 b | p7, 988 ps, rise | 7.32 fF | 37.68 ps | 34.21 ps | 8.68% | 8.01% |
| ladder_via v | p7, 988 ps, rise | 11.17 fF | 60.80 ps | 57.86 ps | 5.08% | 5.94% |
| fanout4 f | p7, 988 ps, rise | 29.63 fF | 141.74 ps | 133.68 ps | 6.03% | 6.43% |
| fanout4 f | p1, 15.2 ps, rise | 29.63 fF | 36.08 ps | 34.03 ps | 5.12% | passed (27.54 fF) |

With a221oi_1 and mux2i_2 also in liberty/sky130_tt.lib, their pin capacitance comes
from it (a221oi_1 A1 2.509 fF rising, 2.513 fF falling; mux2i_2 A0 4.811 fF and
4.814 fF), and fanout4's two figures become 5.13% at p1 (pi 36.08 ps, full net 34.03 ps)
and 6.05% at p7 (141.77 ps, 133.68 ps) (`signoff run signoff/sky130_nets.toml` at
commit a547174); every other figure of the table is the same.

On fanout4 at p1, the full net with each receiver's instance replaced by its pin
capacitance for a falling input (nand3_1 A 2.494 fF, a221oi_1 A1 2.508 fF, mux2i_2 A0
4.812 fF, sdfxtp_1 D 1.798 fF) reaches 50% at 148.729 ps, the pi's own time to the
printed digit (`ngspice -b` on the point's full deck with the instance lines replaced, run
2026-12-20). On cross_m1m2 a at p7 the same replacement, with nand3_1 at 2.056 fF, met the
pi's time to 0.01 ps at commit dcc70a5. The pi reduction is exact at both; the miss is the
receivers' load. A receiver's charge over swing is the charge of a whole edge; its input
takes a different share of it over the first half of the swing, when the delay is decided,
and on a net of a few tens of femtofarads the receivers are a third of the load or more. A
timing tool that loads the net with Liberty's pin capacitance makes the same error.
Each of the five figures stands in signoff/pending; the same nets pass with clkbuf_8, and
every other net passes with both drivers.

## 5 The kit's tt Liberty against the extracted cells

Run: `signoff run signoff/sky130_cells.toml` at commit 065e790 (reports/liberty_tt.md).
signoff's reference check takes the median of the errors of every delay and slew entry of
the project's liberty/sky130_tt.lib against the kit's sky130_fd_sc_hd__tt_025C_1v80 tables:
7.99% over 1960 entries, under the bar of 10% for extracted cells; nand3_1 is furthest, at
9.78%. The kit's tables are 7 x 7; the project's are 10 x 10 (liberty/grid.tcl). With
a221oi_1 and mux2i_2 (`signoff run signoff/sky130_cells.toml` at commit a547174): 7.46%
over 12120 entries; mux2i_2 is furthest, at 12.1%.

## 6 A transistor stack's inner node and the delay of the next edge

Run: `bin/stray-ledger liberty/characterise_tt.tcl` at commits 2a16593 and 0a6598d, each
judged by `signoff run signoff/sky130_cells.toml`. At 2a16593 each delay deck ran an arc's
rising and falling input one after the other, the second after a window of ramp +
t_intrinsic + 20 r_drive C. a221oi_1's rise delays then came out short of signoff's own
simulation at its grid points, by up to 4.35% (A2 with A1 high, B1, B2 and C1 low, at
492.6 ps and 1.339 fF: 365.3 ps against 381.9 ps). The same deck with the falling edge
50 ns later gave 373.3 ps, and from the operating point with the input high 381.9 ps: a
node inside the PMOS stack floats after the first edge and drifts for tens of
nanoseconds. From 0a6598d each edge runs in its own copy of the cell from the operating
point; the greatest error over the 242 delay and slew items of the five cells fell to
2.51%. Energy moved too: two rise_power entries of nand3_1 moved by 1.3% and 1.5% when
only the windows changed (commits 858b81c and 2a16593), for the same reason.

## 7 The two-pole model near the root of a tree

Run: `signoff run signoff/sky130_nets.toml` at commit 065e790, bench twopole_step, on the
extracted cells (the figures of commit f5d2193, on the kit's SPICE netlists, in brackets).
With ngspice's time step at most 1/100 of the least delay it measures (1.543 fs on
fanout4), the [1/2] Padé model's step delay is within 0.13% of ngspice at every load but
two: fanout4's f.l1, 0.328 ps against 0.309 ps, 6.40% (6.86%), and f.l2, 0.895 ps against
0.844 ps, 6.02% (6.11%). Those loads sit on the first two branches, with the rest of the
tree behind the trunk: Elmore is 2.84 and 1.70 times their 50% delay. Both stand in
signoff/pending. At the old time step (0.5 ps on fanout4) the 0.27 ps delay of f.l1 was
sampled, not measured (review R2).

## 8 OpenSTA 3.1.0 keeps an *R_NET pi for a rising output only

Run (at commit 0deb539): `SL_BENCH_STRUCTURES=line_m1 bin/stray-ledger signoff/benches/spef_readback.tcl`,
which writes line_m1's SPEF with write_spef, full and -reduced, into out/line_m1/tt/spef/
and reads both back through spef_readback; then the reduced file alone, in OpenSTA 3.1.0:

    SL_LIBERTY=liberty/sky130_tt.lib SL_VERILOG=out/line_m1/tt/spef/line_m1_reduced.v \
    SL_TOP=line_m1 SL_SPEF=out/line_m1/tt/spef/line_m1_reduced.spef SL_MODE=reduced \
    SL_PINS='{w w_drv/Y w_l1/A}' sta -no_init -no_splash -exit sta/readback.tcl

The reduced SPEF holds, for net w, `*C2_R1_C1 13.9200419 446.258609 73.3762881` (fF, Ω,
fF) and `*RC *3:A 40.9129847` (ps, at w_l1:A). OpenSTA returns:

| Driver output | sta::find_pi_elmore: c2, rpi, c1 | sta::find_elmore at w_l1/A |
|---|---|---|
| rise | 13.9200 fF, 446.259 Ω, 73.3763 fF | 40.9130 ps |
| fall | empty | 0.0 |

The same run with the full SPEF (SL_MODE=full, line_m1_full.spef and line_m1_full.v), after
`set_delay_calculator dmp_ceff_elmore` and `sta::find_delays`, gives OpenSTA's own
reduction for both outputs: rise 13.9200 fF, 446.259 Ω, 73.3763 fF and 40.9130 ps; fall
13.9200 fF, 446.258 Ω, 73.3762 fF and 40.9129 ps, with nand3_1 A's fall_capacitance in
place of its rise_capacitance. The bench prints the greatest errors against reduce_net:
0.000008% on the reduced SPEF (rising output, at w_l1/A's Elmore delay) and 0.000001% on
the full SPEF (both outputs, at c_far). OpenSTA's SPEF reader stores an *R_NET's pi under
the rising transition alone (parasitics/SpefReader.cc, rspfDrvrBegin).

What the project does (design review D1): the reduced SPEF is gated on rising outputs
only, and its pi and Elmore delays carry the receivers' rise_capacitance (reduce_net's
cpin is cpin_rise). spef_readback compares the rising output of the reduced SPEF and
records, without comparing it, what OpenSTA returns for the falling one, as above. Falling
outputs are gated with the full SPEF, which OpenSTA reduces itself for each edge; the
read-back holds that reduction against reduce_net's, computed again with each receiver's
fall_capacitance.

## 9 Ceff through the driver's resistance, and the plan's first form

Run: `signoff run signoff/sky130_drive.toml` at commit e2e4dc8, bench drive
(build/signoff/sky130_drive/spec/drive/tt/command.log). drive_net ran on the eight nets of
the five structures, with inv_4 and clkbuf_8, at the nine unseen points and both input
edges (288 point-edges, 396 load figures), against ngspice on the full net with the
receivers' netlists. The following table gives each figure's misses, the first form's in
the same run. Section 12 gives what changed with the library whose inv_4 grid gained points.

| Figure | Bound | Over it | Greatest |
|---|---|---|---|
| delay at the pin's 50% crossing, corrected Ceff | 5% of max(ngspice, 40 ps) | 1 of 288 | 5.64% |
| table delay at the first form's Ceff | 5% of max(ngspice, 40 ps) | 40 of 288 | 28.39% |
| table delay at the corrected Ceff | 5% of max(ngspice, 40 ps) | 10 of 288 | 8.08% |
| Thevenin slew at the driver pin | 10% of max(ngspice, 30 ps) | 11 of 288 | 20.19% |
| two-pole load delay behind the pin | 5% of max(ngspice, 40 ps) | 7 of 396 | 6.73% |

The plan's first form matched the pi's charge at the 50% point of an ideal ramp at the pin,
with no driver resistance, and read the delay from the table at that Ceff. Where wire
resistance shields a large far capacitance, too little charge reaches it and the table's
delay at that small Ceff is short. Every one of its 40 misses is on a net with an extra load
at its far end (points p2, p3, p5, p6, p8 and p9) or on line_m1, whose 446 Ω shields 73 fF.
Its worst is clkbuf_8 on line_m1 at p3, input rise, where it gives 171.10 ps at a Ceff of
81.56 fF against 238.94 ps in ngspice.

The corrected form drives the pi through R_d, takes Ceff from the charge at the pin's own
50% crossing and the delay from that crossing. At the same point it gives a Ceff of
136.70 fF and 236.99 ps. It misses once, by 5.64% at fanout4 with inv_4 at p1, input rise,
where the pi itself misses by 5.13% on the receivers' load (section 4),
the point the design review's computation outside the project found. Reading the table at
the corrected Ceff instead of the crossing still misses 10 point-edges, so both the charge
through R_d and the delay from the pi are needed. OpenSTA 3.1.0's dmp_ceff_elmore also
solves the charge through R_d but reads the table at its Ceff, and proof 3 gives its
misses.

The Thevenin slew is the pin's 20–80% slew on the pi from the source fitted at the
corrected Ceff. It misses at 11 point-edges, all on line_m1, where the pin's tail follows the
driver's non-linear output, which no linear source holds. The table's slew at c_near +
c_far misses at 8 point-edges in the same run, so the source fitted at Ceff is not better
there than the lumped load. The rows stay in signoff/pending until the current-source
driver.

R_d is ln 2 × the delay table's slope at c_near + c_far, the rule of Dartu, Menezes and
Pileggi as OpenSTA's dmp_ceff_elmore applies it. A rule that fits R_d to the slew table's
slope at Ceff, exact for a linear resistor driver, missed the 10% bound at 42 of 180 other
point-edges, against 14 for this rule (reports/thevenin_fit.md, made under the first form).
With it, the second review's linear 600 Ω case gives 81.2 ps against the true 323 ps
(tests/drive_net.test drive_net-5, a listed miss).

## 10 Proof 3: OpenSTA 3.1.0 against ngspice on the same path

Run: `signoff run signoff/sky130_sta.toml` at commit e2e4dc8, bench sta_path
(build/signoff/sky130_sta/spec/sta_path/tt/command.log; reports/sta_tt.md, made at 8cba2b8,
holds every net's figures and every miss). The eight nets of the five structures, each
with inv_4 and with clkbuf_8, ran at the driver's nine unseen points (input slews of 15.2,
185.9 and 988.0 ps, each at the net's own y1 and at two greater totals), both output edges.
OpenSTA read liberty/sky130_tt.lib and write_spef's SPEF with the point's extra load at each
load's node, and ngspice ran the driver's netlist, the full extracted net with the same
extra load and the receivers' netlists. The following table gives each case's figures,
and section 12 what changed with the library whose inv_4 grid gained points.

| Case | Point-edges judged | Driver delay: greatest, over 5% | Pin slew: greatest, over 10% |
|---|---|---|---|
| reduced SPEF, dmp_ceff_elmore (rising outputs) | 144 | 6.90%, 2 | 10.72%, 1 |
| full SPEF, dmp_ceff_elmore | 288 | 10.12%, 4 | 20.63%, 6 |
| full SPEF, arnoldi | 288 | 97.93%, 38 | 86.96%, 63 |

Every dmp_ceff_elmore miss at the new points is on line_m1, the net whose 446 Ω shields
its far capacitance, at a point with extra load. The greatest delay miss is inv_4's falling
output at p3 (15.2 ps input, 314.4 fF in all), 84.07 ps against ngspice's 76.35 ps, where
drive_net's corrected delay gives 76.36 ps. The design review measured OpenSTA's dmp pin
slew 20.6% off ngspice at clkbuf_8, line_m1, p3, input fall, and this run gives 20.58%
(434.08 ps against 360.00 ps), and 20.63% at p6. At p1, p4 and p7, the points with no extra
load, the figures are those of the run at commit 43ebaba, including dmp_ceff_elmore's one
miss on fanout4 with inv_4, falling output at 15.2 ps, 36.18 ps against 34.03 ps, which is
the pi playback's miss at the same point, the receivers' load (section 4).

arnoldi misses far more once a far load sits behind line_m1's resistance. Its driver delay
for inv_4's falling output at p3 is 151.12 ps against 76.35 ps, and its pin slew there
441.22 ps against 283.44 ps. At p1, with no extra load, it missed by 14.92% on the same
edge. Every arnoldi miss is on line_m1 or at a point with extra load, and each stands in
signoff/pending by name.

The wire delay and the timed path to each load are signed errors that gate nothing. Under
dmp_ceff_elmore the wire delay ranges from 66.67 ps early (line_m1 with clkbuf_8 at p3,
rising output) to 9.96 ps late, and the path from 51.99 ps early to 12.52 ps late. Under
arnoldi the wire delay ranges from 0.11 ps early to 93.32 ps late, and the path from
14.39 ps early to 195.48 ps late.

sta::find_elmore is at least the 50% delay of an ideal ramp of the pin's slew at every load
where each receiver is its Liberty pin capacitance, at every point, with the extra load in
both, and the least ratio is 1.0000. With the receivers' netlists it falls under 1.0 at 101
loads and points of each dmp case, to 0.9645 at fanout4 f.l3 with inv_4 at p7 (988 ps,
rising output), the run at 43ebaba's figure. A receiver's input rising draws more charge
than its rise_capacitance while its output falls. Each is left out of the Elmore gate by
name, with its pin-capacitance figure beside it. Under arnoldi sta::find_elmore returns 0.0
at every load, so the Elmore gate holds the dmp_ceff_elmore cases only.

report_dcalc -from a driver pin -to a load pin prints nothing in OpenSTA 3.1.0. That held
for all 792 wire-arc reports of the run, at every load, point and SPEF form, so the wire
delays come from the timing graph. Under dmp_ceff_elmore the graph's driver arc delay
equals report_dcalc's Delay. Its pin slew equals report_dcalc's "Driver waveform slew",
not its "Slew", which is the table's slew at Ceff (tests/sta_path.test sta_path-6 and -7).

## 11 Yosys 0.69 and the mapping of a design

A proof of a mapped netlist against the functions of the Liberty that mapped it cannot see
a wrong function in that Liberty. ABC maps with the functions the Liberty writes, so the
netlist equals the RTL under the same wrong function. In a trial of 2026-12-21 a copy of
the library with nand2_1's function written as A & B (`tests/faults/nand2_as_and2.patch`)
mapped counter8, and the proof under the copy's own functions proved all 8 bits of count.
map_design therefore makes a second proof, with each cell read from the kit's own
functional Verilog, and that proof leaves all 8 bits unproven on the same copy
(tests/map_design.test map_design-3; `docs/commands.md`, section 16.2).

Yosys 0.69 keeps ABC's form of a Liberty in a cache under /tmp, keyed by the Liberty's
path, and uses a cached form while it is no older than the Liberty, to the second. A
Liberty rewritten at the same path within that second, or copied there with its older time
kept (`cp -p`, `rsync -a`), is mapped with its old cells. In the same trial a copy of CI's
sample whose nand2_1 function was rewritten in place with its time kept mapped to 32 inv_4,
as before the change, where the same text under a new path mapped to 23. map_design maps
from a copy named by the hash of its content.

The kit's cell Verilog cannot be read by Yosys as it is, because its primitives are
user-defined primitives (`primitive ... table`), which Yosys does not read. With
FUNCTIONAL defined and USE_POWER_PINS not, the eight cells of the library need three of
them, and the project writes each as a module (`liberty/sky130_fd_sc_hd_udp.v`), checked
against the kit's tables in every row without an x.

## 12 A table's error that hid a model's

The library of commit 9fb4d9c read inv_4's cell_fall about 3 ps short at a slew of 988 ps
and light loads, in the interval from 0.86 to 1.5 ns where the table bends (docs/commands.md,
section 14.12). Its bilinear value at cross_m1m2's p7, input rise, was therefore close to
ngspice on the full net with the receiver's netlist, which the pi, with the receiver as a
linear pin capacitance, overstates at the same point (section 4). With inv_4's slew axis
holding 1.136 ns, the table holds within 5% there, and the figures read from it at those
points miss instead. The following table gives them, from `signoff run
signoff/sky130_drive.toml` and `signoff run signoff/sky130_sta.toml` on the library written
at commit 5128572.

| Figure | Point | Model | Full net in ngspice | Error |
|---|---|---|---|---|
| drive_net's delay at the pin, corrected Ceff | cross_m1m2 a, p7, input rise | 33.79 ps | 30.82 ps | 7.43% |
| drive_net's delay at the pin, corrected Ceff | cross_m1m2 b, p7, input rise | 37.21 ps | 34.21 ps | 7.49% |
| OpenSTA's driver delay, full SPEF, dmp_ceff_elmore | cross_m1m2 a, p7, output fall | 33.77 ps | 30.82 ps | 7.38% |
| OpenSTA's driver delay, full SPEF, dmp_ceff_elmore | cross_m1m2 b, p7, output fall | 37.18 ps | 34.21 ps | 7.43% |

The two-pole load delays behind drive_net's pin and OpenSTA's arnoldi miss with them, and
each figure is left out of its gate and stands in signoff/pending. In the drive bench the
corrected Ceff now misses at 3 of 288 point-edges, the first form at 42, the table at the
corrected Ceff at 12 (greatest 7.39%), and the load delay at 9 of 396. In proof 3 the full
SPEF's driver delay misses at 6 point-edges under dmp_ceff_elmore and at 40 under arnoldi.
Every other figure of sections 9 and 10 is unchanged but for arnoldi's pin slews at p8 and
p9 of line_m1 and pair_m1 with inv_4, which moved by up to 0.55 points of their error and
stand in signoff/pending with their new figures.
