* characterise_constraint.sp -- a clocked cell (sdfxtp_1) around one measured clock edge:
* CLK to Q, setup, hold and pulse width.
*
* Every input is a PWL source (input_sources): the deck first clocks a known value into
* the cell (an initial CLK pulse), then sets the inputs for the measured edge, then raises
* CLK at t_clk (its 50% crossing is measured, t_clk50). Q drives one capacitor. Q's level
* is always measured at t_check, a fixed time after the measured edge, and as the edge
* starts (q_before). The measured event may be a data pin's edge instead of CLK's (an
* input pin's own energy): ref_node names the node whose 50% crossing is t_clk50. So that Q's 50% crossing after the edge is defined whether or not Q
* moves, the deck measures it on qx: the rail Q should leave (q_from) until t_qx, 1 ps
* after t_clk, Q itself from there to t_late, and beyond the rail in the direction Q should move after
* t_late (push = +2 vdd for a rising Q, -2 vdd for a falling one). A Q that never moved
* crosses at t_late, and one that was not at its first rail crosses at t_qx; the
* caller takes the delay only when q_before shows that Q started at its rail and q_level
* that it captured. No measurement is unset by design. The supply's charge
* from t_clk to t_end and its static current at t_end give the edge's energy. Filled by
* characterise (char::clocked_job).
*
* Parameters (spice::fill):
*   includes        .include lines: the session's models header and cell netlists
*   cell, what      the cell and what the deck measures (for this header only)
*   vdd             supply, V
*   input_sources   one PWL source a cell input (vin_PIN on node in_PIN; CLK on node clk)
*   cell_line       the cell's instance line; Q on node q
*   load            the capacitor on Q, F
*   t_clk           the start of the measured edge, s
*   ref_node        the node of the measured edge: clk, or in_PIN
*   t_late          the time after which qx is pushed past the rail, s
*   push            +2 vdd or -2 vdd, V
*   q_from          the rail Q should leave at the measured edge, V
*   t_qx            t_clk + 1 ps, s
*   t_check         the time Q's level is read, s
*   t_end           the end of the energy window and the time of the static current, s
*   t_avg           the start of the window over which vvpwr's current is averaged (i_avg:
*                   the leakage decks' figure; one time point's current carries the
*                   integration's own error, of nA at these tolerances), s
*   v20 v50 v80     20%, 50% and 80% of vdd, V
*   tstep tstop tmax                          .tran settings, s
*   options         the .options line: reltol=1e-4 (the default is 1e-3), abstol=1e-14 A,
*                   vntol=1e-7 V, chgtol=1e-18 C and Gear integration for timing and
*                   energy; the leakage decks add gmin=1e-15 and read i_static after a
*                   long hold
*
* cell @cell@: @what@

@includes@

.options @options@

vvpwr vpwr 0 @vdd@
vvgnd vgnd 0 0
@input_sources@

@cell_line@
cload q 0 @load@

bqx qx 0 V = (time < @t_qx@ ? @q_from@ : v(q)) + (time > @t_late@ ? @push@ : 0)

.tran @tstep@ @tstop@ 0 @tmax@

.meas tran q_before FIND v(q) AT=@t_clk@
.meas tran q_level FIND v(q) AT=@t_check@
.meas tran t_clk50 WHEN v(@ref_node@)=@v50@ CROSS=1 TD=@t_clk@
.meas tran t_q50 WHEN v(qx)=@v50@ CROSS=1 TD=@t_clk@
.meas tran q_slew TRIG v(qx) VAL=@v20@ TD=@t_clk@ CROSS=1 TARG v(qx) VAL=@v80@ TD=@t_clk@ CROSS=1
.meas tran q_charge INTEG i(vvpwr) FROM=@t_clk@ TO=@t_end@
.meas tran i_static FIND i(vvpwr) AT=@t_end@
.meas tran i_avg AVG i(vvpwr) FROM=@t_avg@ TO=@t_end@
.end
