# Findings

What the project's runs found on the kit sky130A and on the tools, each with the run that
shows it. They are reported, not gated: a finding on the kit's rules need not be zero.

## Magic's capacitance rules against the field solution (corner tt)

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

## Magic 8.3.629's resistance extraction and capacitance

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

## The kit's resistance figures

Run: `tclsh stacks/make_sky130.tcl -corner tt` (stacks/sky130_tt.itf, its `note:` lines).
libs.tech/combined/rescap/res_typical__cap_typical.spice and Magic's technology file
differ on two sheet resistances: li1 12.2 Ω/sq against 12.8 Ω/sq (4.7%), met5 0.0285 Ω/sq
against 0.029 Ω/sq. The stack follows rescap; Magic's extraction uses its own.

## Receivers as linear pin capacitances

Run: `bin/stray-ledger signoff/benches/pi_playback.tcl` at commit f5d2193 (the extraction
of review R1's fix and the deck timing of R4); the same bench under `signoff run
signoff/sky130_nets.toml` (build/signoff/sky130_nets/spec/pi_playback/tt/command.log).

Proof 1 compares the driver on the pi, whose loads carry each receiver's pin capacitance
(charge over swing, the definition Liberty's `capacitance` has), with the driver on the
full extracted net and the receivers' own netlists. With inv_4 and the slowest unseen input
(988 ps, rising) at the net's own load, the delay of four short nets misses the 5% bound;
their slews, and every other point, pass:

| Net | Load on inv_4 | Delay, pi | Delay, full net | Error |
|---|---|---|---|---|
| cross_m1m2 a | 6.38 fF | 17.45 ps | 14.14 ps | 8.27% |
| cross_m1m2 b | 6.88 fF | 21.19 ps | 17.99 ps | 8.01% |
| ladder_via v | 10.74 fF | 46.85 ps | 44.22 ps | 5.94% |
| fanout4 f | 27.54 fF | 126.46 ps | 118.82 ps | 6.43% |

On cross_m1m2 a at that point, the full net with nand3_1 replaced by a 2.056 fF capacitor
reaches 50% at the pi's time to 0.01 ps (`ngspice -b` on the point's full deck with the
receiver's instance line replaced; build/cr). The pi reduction is exact there; the miss
is the receiver's load. nand3_1 A takes less charge than its charge-over-swing figure
while its input falls slowly through the first half of the swing, and on a net of a few
femtofarads the receiver is a third of the load. A timing tool that loads the net with
Liberty's pin capacitance makes the same error (the cause was measured at commit dcc70a5).
Each of the four figures stands in signoff/pending; the same nets pass with clkbuf_8, and
every other net passes with both drivers.

## The two-pole model near the root of a tree

Run: `bin/stray-ledger signoff/benches/twopole_step.tcl` at commit f5d2193. With ngspice's
time step at most 1/100 of the least delay it measures (1.391 fs on fanout4), the [1/2]
Padé model's step delay is within 0.13% of ngspice at every load but two: fanout4's f.l1,
0.297 ps against 0.278 ps (6.86%), and f.l2, 0.823 ps against 0.776 ps (6.11%). Those
loads sit on the first two branches, with the rest of the tree behind the trunk: Elmore
is 2.90 and 1.70 times their 50% delay, against 1.32 to 1.34 at every other load. Both
stand in signoff/pending. At the old time step (0.5 ps on fanout4) the 0.27 ps delay of
f.l1 was sampled, not measured (review R2).
