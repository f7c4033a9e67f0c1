* characterise_delay.sp -- one arc of a cell at one grid point: both input edges, the
* output's delay and slew, and the energy the supply delivers over each edge.
*
* The deck holds two copies of the cell, each with its own supply. In copy 1 the related
* pin rises at t_edge, in copy 2 it falls at t_edge, each a straight ramp from one rail to
* the other in ramp = slew/0.6, so that its 20-80% slew is the point's
* input_net_transition. Each copy starts from the DC operating point with its related pin
* at its first level, so that every node of the cell, the inside of a transistor stack
* too, has settled before its edge: a stack node that floats after the previous edge
* drifts for tens of ns, and a221oi_1's rise delay from A2 moved from 365.3 ps to 373.3 ps
* when the edge came 50 ns later in a deck that held both edges one after the other, and to
* 381.9 ps from the operating point (run 2026-12-20). The other inputs are held by DC
* sources at the side state, shared by both copies. Each output drives one capacitor to
* ground, the point's total_output_net_capacitance. For each copy the deck measures the
* output's level as the edge starts and at the end, its 20%, 50% and 80% crossings after
* the edge starts, the delay from the input's 50% to the output's 50%, and the charge that
* the copy's supply delivers from the edge's start to the end, with its static current at
* the end. Filled by characterise (char::delay_job).
*
* Parameters (spice::fill):
*   includes        .include lines: the session's models header and cell netlists
*   cell, pin, out  the cell, the related pin and the output (for this header only)
*   state           the side state, as Liberty's when writes it (for this header only)
*   vdd             supply, V
*   slew            the related pin's 20-80% slew, s
*   load            the capacitor on each output, F
*   side_sources    one DC source per side input
*   cell_line1      copy 1's instance line: related pin in1, output out1, supply vpwr1
*   cell_line2      copy 2's instance line: related pin in2, output out2, supply vpwr2
*   pwl_rise        copy 1's related pin: 0 V until t_edge, a straight ramp to vdd, written
*                   as collinear segments so that ngspice puts a time point on every corner
*   pwl_fall        copy 2's related pin: vdd until t_edge, a straight ramp to 0 V, likewise
*   t_edge          the start of both input ramps, s
*   v20 v50 v80     20%, 50% and 80% of vdd, V
*   t_end           the time of the final level checks and of the static currents, s
*   tstep tstop tmax                          .tran settings, s
*
* Accuracy: reltol=1e-4 (the default is 1e-3), abstol=1e-14 A, vntol=1e-7 V,
* chgtol=1e-18 C, Gear integration (no trapezoidal ringing in the integrated current),
* and a time step at most tmax; characterise reruns a point with tmax at 1/50 of its
* fastest output edge when tmax is over 1/20 of it.
*
* cell @cell@, @pin@ to @out@ with @state@, input 20-80% slew @slew@ s, load @load@ F

@includes@

.options reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 method=gear

vvgnd vgnd 0 0
@side_sources@

* Copy 1: the related pin rises.
vvpwr1 vpwr1 0 @vdd@
vin1 in1 0 PWL(@pwl_rise@)
@cell_line1@
cload1 out1 0 @load@

* Copy 2: the related pin falls.
vvpwr2 vpwr2 0 @vdd@
vin2 in2 0 PWL(@pwl_fall@)
@cell_line2@
cload2 out2 0 @load@

.tran @tstep@ @tstop@ 0 @tmax@

* Edge 1 (copy 1, related pin rising). The slew and delay are each one TRIG/TARG
* difference, so that their printed digits count from the edge and not from time 0; the
* slew is negative for a falling output. ngspice counts a source's current positive from
* its + node through the source: a supply that delivers charge has a negative integral.
.meas tran e1_level FIND v(out1) AT=@t_edge@
.meas tran e1_t20 WHEN v(out1)=@v20@ CROSS=1 TD=@t_edge@
.meas tran e1_t50 WHEN v(out1)=@v50@ CROSS=1 TD=@t_edge@
.meas tran e1_t80 WHEN v(out1)=@v80@ CROSS=1 TD=@t_edge@
.meas tran e1_slew TRIG v(out1) VAL=@v20@ TD=@t_edge@ CROSS=1 TARG v(out1) VAL=@v80@ TD=@t_edge@ CROSS=1
.meas tran e1_delay TRIG v(in1) VAL=@v50@ TD=@t_edge@ CROSS=1 TARG v(out1) VAL=@v50@ TD=@t_edge@ CROSS=1
.meas tran e1_q INTEG i(vvpwr1) FROM=@t_edge@ TO=@t_end@
.meas tran e1_i_static FIND i(vvpwr1) AT=@t_end@
.meas tran e1_end FIND v(out1) AT=@t_end@
* Edge 2 (copy 2, related pin falling)
.meas tran e2_level FIND v(out2) AT=@t_edge@
.meas tran e2_t20 WHEN v(out2)=@v20@ CROSS=1 TD=@t_edge@
.meas tran e2_t50 WHEN v(out2)=@v50@ CROSS=1 TD=@t_edge@
.meas tran e2_t80 WHEN v(out2)=@v80@ CROSS=1 TD=@t_edge@
.meas tran e2_slew TRIG v(out2) VAL=@v20@ TD=@t_edge@ CROSS=1 TARG v(out2) VAL=@v80@ TD=@t_edge@ CROSS=1
.meas tran e2_delay TRIG v(in2) VAL=@v50@ TD=@t_edge@ CROSS=1 TARG v(out2) VAL=@v50@ TD=@t_edge@ CROSS=1
.meas tran e2_q INTEG i(vvpwr2) FROM=@t_edge@ TO=@t_end@
.meas tran e2_i_static FIND i(vvpwr2) AT=@t_end@
.meas tran e2_end FIND v(out2) AT=@t_end@
.end
