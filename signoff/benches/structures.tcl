# ==========================================================================================
# structures.tcl  the benches' structures, drivers and gates
# ==========================================================================================

# ------------------------------------------------------------------------------------------
# Structures and drivers
# ------------------------------------------------------------------------------------------

# Under signoff the results go under $SIGNOFF_DIR.
if {[info exists ::env(SIGNOFF_DIR)]} { set ::env(SL_OUT) [file join $::env(SIGNOFF_DIR) out] }
set bench_structures {
    line_m1    {w}
    pair_m1    {victim agg1 agg2}
    cross_m1m2 {a b}
    fanout4    {f}
    ladder_via {v}
}
set bench_drivers {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__clkbuf_8}

# ------------------------------------------------------------------------------------------
# Left-out figures
# ------------------------------------------------------------------------------------------

# Each key stands in signoff/pending as stray-ledger:FIGURE:KEY, and tests/pending.test
# holds the two lists equal. A key that meets its bound fails the bench, so that it leaves.
set left_out {
    pi_delay {
        cross_m1m2/a/sky130_fd_sc_hd__inv_4/p7/rise
        cross_m1m2/b/sky130_fd_sc_hd__inv_4/p7/rise
        fanout4/f/sky130_fd_sc_hd__inv_4/p1/rise
        fanout4/f/sky130_fd_sc_hd__inv_4/p7/rise
        ladder_via/v/sky130_fd_sc_hd__inv_4/p7/rise
    }
    pi_slew {
    }
    twopole_step {
        fanout4/f/f.l1
        fanout4/f/f.l2
    }
    sta_delay {
        cross_m1m2/a/sky130_fd_sc_hd__inv_4/full_dmp/p7/fall
        cross_m1m2/a/sky130_fd_sc_hd__inv_4/full_arnoldi/p7/fall
        cross_m1m2/b/sky130_fd_sc_hd__inv_4/full_dmp/p7/fall
        cross_m1m2/b/sky130_fd_sc_hd__inv_4/full_arnoldi/p7/fall
        line_m1/w/sky130_fd_sc_hd__inv_4/full_arnoldi/p1/fall
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p1/fall
        line_m1/w/sky130_fd_sc_hd__inv_4/full_arnoldi/p2/fall
        line_m1/w/sky130_fd_sc_hd__inv_4/full_arnoldi/p3/rise
        line_m1/w/sky130_fd_sc_hd__inv_4/full_dmp/p3/fall
        line_m1/w/sky130_fd_sc_hd__inv_4/full_arnoldi/p3/fall
        line_m1/w/sky130_fd_sc_hd__inv_4/full_arnoldi/p6/rise
        line_m1/w/sky130_fd_sc_hd__inv_4/full_arnoldi/p6/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p3/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_dmp/p3/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p3/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p3/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p6/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_dmp/p6/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p6/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p6/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p9/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p9/fall
        pair_m1/victim/sky130_fd_sc_hd__inv_4/full_arnoldi/p2/fall
        pair_m1/victim/sky130_fd_sc_hd__inv_4/full_arnoldi/p3/fall
        pair_m1/victim/sky130_fd_sc_hd__inv_4/full_arnoldi/p6/fall
        pair_m1/victim/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p3/fall
        pair_m1/victim/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p6/fall
        pair_m1/victim/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p9/fall
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/full_arnoldi/p2/fall
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/full_arnoldi/p3/fall
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/full_arnoldi/p6/fall
        pair_m1/agg1/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p3/fall
        pair_m1/agg1/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p6/fall
        pair_m1/agg1/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p9/fall
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/full_arnoldi/p2/fall
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/full_arnoldi/p3/fall
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/full_arnoldi/p6/fall
        pair_m1/agg2/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p3/fall
        pair_m1/agg2/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p6/fall
        pair_m1/agg2/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p9/fall
        cross_m1m2/b/sky130_fd_sc_hd__inv_4/full_arnoldi/p3/fall
        cross_m1m2/b/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p3/fall
        fanout4/f/sky130_fd_sc_hd__inv_4/full_arnoldi/p2/fall
        ladder_via/v/sky130_fd_sc_hd__inv_4/full_arnoldi/p2/fall
        ladder_via/v/sky130_fd_sc_hd__inv_4/full_arnoldi/p3/fall
        ladder_via/v/sky130_fd_sc_hd__inv_4/full_arnoldi/p6/fall
        ladder_via/v/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p3/fall
        ladder_via/v/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p6/fall
    }
    sta_slew {
        line_m1/w/sky130_fd_sc_hd__inv_4/full_arnoldi/p1/fall
        line_m1/w/sky130_fd_sc_hd__inv_4/full_arnoldi/p4/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p1/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p4/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p7/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p7/fall
        line_m1/w/sky130_fd_sc_hd__inv_4/full_arnoldi/p2/fall
        line_m1/w/sky130_fd_sc_hd__inv_4/reduced_dmp/p3/rise
        line_m1/w/sky130_fd_sc_hd__inv_4/full_dmp/p3/rise
        line_m1/w/sky130_fd_sc_hd__inv_4/full_dmp/p3/fall
        line_m1/w/sky130_fd_sc_hd__inv_4/full_arnoldi/p3/fall
        line_m1/w/sky130_fd_sc_hd__inv_4/full_arnoldi/p5/fall
        line_m1/w/sky130_fd_sc_hd__inv_4/full_dmp/p6/fall
        line_m1/w/sky130_fd_sc_hd__inv_4/full_arnoldi/p6/fall
        line_m1/w/sky130_fd_sc_hd__inv_4/full_arnoldi/p8/fall
        line_m1/w/sky130_fd_sc_hd__inv_4/full_arnoldi/p9/rise
        line_m1/w/sky130_fd_sc_hd__inv_4/full_arnoldi/p9/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p2/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p2/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p3/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_dmp/p3/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p3/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p5/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p5/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p6/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_dmp/p6/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p6/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p8/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p8/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p9/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_dmp/p9/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p9/fall
        pair_m1/victim/sky130_fd_sc_hd__inv_4/full_arnoldi/p3/fall
        pair_m1/victim/sky130_fd_sc_hd__inv_4/full_arnoldi/p5/fall
        pair_m1/victim/sky130_fd_sc_hd__inv_4/full_arnoldi/p6/fall
        pair_m1/victim/sky130_fd_sc_hd__inv_4/full_arnoldi/p9/fall
        pair_m1/victim/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p2/fall
        pair_m1/victim/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p3/fall
        pair_m1/victim/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p5/fall
        pair_m1/victim/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p6/fall
        pair_m1/victim/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p8/fall
        pair_m1/victim/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p9/fall
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/full_arnoldi/p2/fall
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/full_arnoldi/p3/fall
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/full_arnoldi/p5/fall
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/full_arnoldi/p6/fall
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/full_arnoldi/p9/fall
        pair_m1/agg1/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p2/fall
        pair_m1/agg1/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p3/fall
        pair_m1/agg1/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p5/fall
        pair_m1/agg1/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p6/fall
        pair_m1/agg1/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p8/fall
        pair_m1/agg1/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p9/fall
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/full_arnoldi/p2/fall
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/full_arnoldi/p3/fall
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/full_arnoldi/p5/fall
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/full_arnoldi/p6/fall
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/full_arnoldi/p9/fall
        pair_m1/agg2/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p2/fall
        pair_m1/agg2/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p3/fall
        pair_m1/agg2/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p5/fall
        pair_m1/agg2/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p6/fall
        pair_m1/agg2/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p8/fall
        pair_m1/agg2/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p9/fall
        ladder_via/v/sky130_fd_sc_hd__inv_4/full_arnoldi/p3/fall
        ladder_via/v/sky130_fd_sc_hd__inv_4/full_arnoldi/p5/fall
        ladder_via/v/sky130_fd_sc_hd__inv_4/full_arnoldi/p6/fall
        ladder_via/v/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p3/fall
        ladder_via/v/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p6/fall
        ladder_via/v/sky130_fd_sc_hd__clkbuf_8/full_arnoldi/p9/fall
    }
    sta_elmore {
        line_m1/w/sky130_fd_sc_hd__inv_4/reduced_dmp/p1/rise/w.l1
        line_m1/w/sky130_fd_sc_hd__inv_4/full_dmp/p1/rise/w.l1
        line_m1/w/sky130_fd_sc_hd__inv_4/reduced_dmp/p4/rise/w.l1
        line_m1/w/sky130_fd_sc_hd__inv_4/full_dmp/p4/rise/w.l1
        line_m1/w/sky130_fd_sc_hd__inv_4/reduced_dmp/p7/rise/w.l1
        line_m1/w/sky130_fd_sc_hd__inv_4/full_dmp/p7/rise/w.l1
        pair_m1/victim/sky130_fd_sc_hd__inv_4/reduced_dmp/p7/rise/victim.l1
        pair_m1/victim/sky130_fd_sc_hd__inv_4/full_dmp/p7/rise/victim.l1
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/reduced_dmp/p7/rise/agg1.l1
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/full_dmp/p7/rise/agg1.l1
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/reduced_dmp/p7/rise/agg2.l1
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/full_dmp/p7/rise/agg2.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p7/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p7/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p7/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p7/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p7/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p7/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p7/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p7/rise/f.l4
        ladder_via/v/sky130_fd_sc_hd__inv_4/reduced_dmp/p7/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__inv_4/full_dmp/p7/rise/v.l1
        line_m1/w/sky130_fd_sc_hd__inv_4/reduced_dmp/p8/rise/w.l1
        line_m1/w/sky130_fd_sc_hd__inv_4/full_dmp/p8/rise/w.l1
        pair_m1/victim/sky130_fd_sc_hd__inv_4/reduced_dmp/p2/rise/victim.l1
        pair_m1/victim/sky130_fd_sc_hd__inv_4/full_dmp/p2/rise/victim.l1
        pair_m1/victim/sky130_fd_sc_hd__inv_4/reduced_dmp/p3/rise/victim.l1
        pair_m1/victim/sky130_fd_sc_hd__inv_4/full_dmp/p3/rise/victim.l1
        pair_m1/victim/sky130_fd_sc_hd__inv_4/reduced_dmp/p5/rise/victim.l1
        pair_m1/victim/sky130_fd_sc_hd__inv_4/full_dmp/p5/rise/victim.l1
        pair_m1/victim/sky130_fd_sc_hd__inv_4/reduced_dmp/p6/rise/victim.l1
        pair_m1/victim/sky130_fd_sc_hd__inv_4/full_dmp/p6/rise/victim.l1
        pair_m1/victim/sky130_fd_sc_hd__inv_4/reduced_dmp/p8/rise/victim.l1
        pair_m1/victim/sky130_fd_sc_hd__inv_4/full_dmp/p8/rise/victim.l1
        pair_m1/victim/sky130_fd_sc_hd__inv_4/reduced_dmp/p9/rise/victim.l1
        pair_m1/victim/sky130_fd_sc_hd__inv_4/full_dmp/p9/rise/victim.l1
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/reduced_dmp/p2/rise/agg1.l1
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/full_dmp/p2/rise/agg1.l1
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/reduced_dmp/p3/rise/agg1.l1
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/full_dmp/p3/rise/agg1.l1
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/reduced_dmp/p5/rise/agg1.l1
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/full_dmp/p5/rise/agg1.l1
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/reduced_dmp/p6/rise/agg1.l1
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/full_dmp/p6/rise/agg1.l1
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/reduced_dmp/p8/rise/agg1.l1
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/full_dmp/p8/rise/agg1.l1
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/reduced_dmp/p9/rise/agg1.l1
        pair_m1/agg1/sky130_fd_sc_hd__inv_4/full_dmp/p9/rise/agg1.l1
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/reduced_dmp/p2/rise/agg2.l1
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/full_dmp/p2/rise/agg2.l1
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/reduced_dmp/p3/rise/agg2.l1
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/full_dmp/p3/rise/agg2.l1
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/reduced_dmp/p5/rise/agg2.l1
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/full_dmp/p5/rise/agg2.l1
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/reduced_dmp/p6/rise/agg2.l1
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/full_dmp/p6/rise/agg2.l1
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/reduced_dmp/p8/rise/agg2.l1
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/full_dmp/p8/rise/agg2.l1
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/reduced_dmp/p9/rise/agg2.l1
        pair_m1/agg2/sky130_fd_sc_hd__inv_4/full_dmp/p9/rise/agg2.l1
        cross_m1m2/a/sky130_fd_sc_hd__inv_4/reduced_dmp/p3/rise/a.l1
        cross_m1m2/a/sky130_fd_sc_hd__inv_4/full_dmp/p3/rise/a.l1
        cross_m1m2/a/sky130_fd_sc_hd__inv_4/reduced_dmp/p6/rise/a.l1
        cross_m1m2/a/sky130_fd_sc_hd__inv_4/full_dmp/p6/rise/a.l1
        cross_m1m2/a/sky130_fd_sc_hd__inv_4/reduced_dmp/p8/rise/a.l1
        cross_m1m2/a/sky130_fd_sc_hd__inv_4/full_dmp/p8/rise/a.l1
        cross_m1m2/a/sky130_fd_sc_hd__inv_4/reduced_dmp/p9/rise/a.l1
        cross_m1m2/a/sky130_fd_sc_hd__inv_4/full_dmp/p9/rise/a.l1
        cross_m1m2/a/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p3/rise/a.l1
        cross_m1m2/a/sky130_fd_sc_hd__clkbuf_8/full_dmp/p3/rise/a.l1
        cross_m1m2/a/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p6/rise/a.l1
        cross_m1m2/a/sky130_fd_sc_hd__clkbuf_8/full_dmp/p6/rise/a.l1
        cross_m1m2/a/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p9/rise/a.l1
        cross_m1m2/a/sky130_fd_sc_hd__clkbuf_8/full_dmp/p9/rise/a.l1
        cross_m1m2/b/sky130_fd_sc_hd__inv_4/reduced_dmp/p3/rise/b.l1
        cross_m1m2/b/sky130_fd_sc_hd__inv_4/full_dmp/p3/rise/b.l1
        cross_m1m2/b/sky130_fd_sc_hd__inv_4/reduced_dmp/p6/rise/b.l1
        cross_m1m2/b/sky130_fd_sc_hd__inv_4/full_dmp/p6/rise/b.l1
        cross_m1m2/b/sky130_fd_sc_hd__inv_4/reduced_dmp/p8/rise/b.l1
        cross_m1m2/b/sky130_fd_sc_hd__inv_4/full_dmp/p8/rise/b.l1
        cross_m1m2/b/sky130_fd_sc_hd__inv_4/reduced_dmp/p9/rise/b.l1
        cross_m1m2/b/sky130_fd_sc_hd__inv_4/full_dmp/p9/rise/b.l1
        cross_m1m2/b/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p3/rise/b.l1
        cross_m1m2/b/sky130_fd_sc_hd__clkbuf_8/full_dmp/p3/rise/b.l1
        cross_m1m2/b/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p6/rise/b.l1
        cross_m1m2/b/sky130_fd_sc_hd__clkbuf_8/full_dmp/p6/rise/b.l1
        cross_m1m2/b/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p9/rise/b.l1
        cross_m1m2/b/sky130_fd_sc_hd__clkbuf_8/full_dmp/p9/rise/b.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p2/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p2/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p2/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p2/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p2/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p2/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p2/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p2/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p3/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p3/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p3/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p3/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p3/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p3/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p3/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p3/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p5/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p5/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p5/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p5/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p5/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p5/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p5/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p5/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p6/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p6/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p6/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p6/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p6/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p6/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p6/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p6/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p8/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p8/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p8/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p8/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p8/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p8/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p8/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p8/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p9/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p9/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p9/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__inv_4/reduced_dmp/p9/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p9/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p9/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p9/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__inv_4/full_dmp/p9/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p2/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p2/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p2/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p2/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p2/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p2/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p2/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p2/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p3/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p3/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p3/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p3/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p3/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p3/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p3/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p3/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p5/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p5/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p5/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p5/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p5/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p5/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p5/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p5/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p6/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p6/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p6/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p6/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p6/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p6/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p6/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p6/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p8/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p8/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p8/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p8/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p8/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p8/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p8/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p8/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p9/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p9/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p9/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p9/rise/f.l4
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p9/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p9/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p9/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__clkbuf_8/full_dmp/p9/rise/f.l4
        ladder_via/v/sky130_fd_sc_hd__inv_4/reduced_dmp/p2/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__inv_4/full_dmp/p2/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__inv_4/reduced_dmp/p3/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__inv_4/full_dmp/p3/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__inv_4/reduced_dmp/p5/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__inv_4/full_dmp/p5/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__inv_4/reduced_dmp/p6/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__inv_4/full_dmp/p6/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__inv_4/reduced_dmp/p8/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__inv_4/full_dmp/p8/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__inv_4/reduced_dmp/p9/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__inv_4/full_dmp/p9/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p3/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__clkbuf_8/full_dmp/p3/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p6/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__clkbuf_8/full_dmp/p6/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__clkbuf_8/reduced_dmp/p9/rise/v.l1
        ladder_via/v/sky130_fd_sc_hd__clkbuf_8/full_dmp/p9/rise/v.l1
    }
    ceff_delay {
        fanout4/f/sky130_fd_sc_hd__inv_4/p1/rise
        cross_m1m2/a/sky130_fd_sc_hd__inv_4/p7/rise
        cross_m1m2/b/sky130_fd_sc_hd__inv_4/p7/rise
    }
    drive_slew {
        line_m1/w/sky130_fd_sc_hd__inv_4/p3/rise
        line_m1/w/sky130_fd_sc_hd__inv_4/p3/fall
        line_m1/w/sky130_fd_sc_hd__inv_4/p6/rise
        line_m1/w/sky130_fd_sc_hd__inv_4/p6/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/p2/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/p3/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/p3/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/p6/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/p6/fall
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/p9/rise
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/p9/fall
    }
    load_delay {
        cross_m1m2/a/sky130_fd_sc_hd__inv_4/p7/rise/a.l1
        cross_m1m2/b/sky130_fd_sc_hd__inv_4/p7/rise/b.l1
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/p3/rise/w.l1
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/p6/rise/w.l1
        line_m1/w/sky130_fd_sc_hd__clkbuf_8/p9/rise/w.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/p1/rise/f.l1
        fanout4/f/sky130_fd_sc_hd__inv_4/p1/rise/f.l2
        fanout4/f/sky130_fd_sc_hd__inv_4/p1/rise/f.l3
        fanout4/f/sky130_fd_sc_hd__inv_4/p1/rise/f.l4
    }
}

# ------------------------------------------------------------------------------------------
# Structures of this run
# ------------------------------------------------------------------------------------------

# A row that a fault re-runs takes only the structure that catches it (design review B1).
if {[info exists ::env(SL_BENCH_STRUCTURES)] && $::env(SL_BENCH_STRUCTURES) ne ""} {
    set keep {}
    foreach s $::env(SL_BENCH_STRUCTURES) {
        if {![dict exists $bench_structures $s]} {
            error "SL_BENCH_STRUCTURES names '$s', which is not a bench structure ([join [dict keys $bench_structures] {, }])"
        }
        dict set keep $s [dict get $bench_structures $s]
    }
    set bench_structures $keep
}
read_kit -pdk sky130A -corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "tt"}]

# ------------------------------------------------------------------------------------------
# Bounds and gates
# ------------------------------------------------------------------------------------------

# a locked row's bound
proc locked_bound {row file key} {
    set f [open $file]
    set t [read $f]
    close $f
    foreach block [lrange [split [string map [list "\[\[spec\]\]" \x01] $t] \x01] 1 end] {
        if {[regexp -line "^name = \"$row\"\$" $block] && [regexp -line "^$key = (\[0-9.eE+-\]+)\$" $block - v]} {
            return $v
        }
    }
    error "$file has no \[\[spec\]\] row $row with a $key"
}

# max and min of a row
proc locked_max {row {file signoff/sky130_nets.limits.toml}} { return [locked_bound $row $file max] }
proc locked_min {row file} { return [locked_bound $row $file min] }

# gate of a figure bounded below
proc gate_min {figure items bound} {
    return [::stray_ledger::left_out_gate_min $figure $items $bound [dict get $::left_out $figure] \
        [dict keys $::bench_structures]]
}

# gate of a figure bounded above
proc gate {figure items bound} {
    return [::stray_ledger::left_out_gate $figure $items $bound [dict get $::left_out $figure] \
        [dict keys $::bench_structures]]
}

# ------------------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------------------

# SCRIPT on every net
# Each structure is extracted and each net reduced first; SCRIPT sees cell and net.
proc bench_each {script} {
    set out {}
    foreach {cell nets} $::bench_structures {
        load_structure -gds tests/cases/$cell.gds -cell $cell
        extract_rc -cell $cell -with magic
        foreach net $nets {
            reduce_net -net $net
            lappend out [apply [list {cell net} $script] $cell $net]
        }
    }
    return $out
}
