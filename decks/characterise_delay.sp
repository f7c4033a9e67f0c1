* characterise_delay.sp -- one arc of a cell at one grid point: both input edges, the
* output's delay and slew, and the energy the supply delivers over each edge.
*
* The related pin rises at t_edge1 and falls at t_edge2, each a straight ramp from 0 V to
* vdd (or back) in ramp = slew/0.6, so that its 20-80% slew is the point's
* input_net_transition. The other inputs are held by DC sources at the side state. The
* output drives one capacitor to ground, the point's total_output_net_capacitance. For
* each input edge the deck measures the output's level as the edge starts, its 20%, 50%
* and 80% crossings after the edge starts, the delay from the input's 50% to the output's
* 50%, and the charge that vvpwr delivers from the edge's start to the next edge (the
* end), with vvpwr's static current at the window's end. Filled by characterise.
*
* Parameters (spice::fill):
*   includes        .include lines: the session's models header and cell netlists
*   cell, pin, out  the cell, the related pin and the output (for this header only)
*   state           the side state, as Liberty's when writes it (for this header only)
*   vdd             supply, V
*   slew            the related pin's 20-80% slew, s
*   load            the capacitor on the output, F
*   side_sources    one DC source per side input
*   cell_line       the cell's instance line; the related pin is node 'in', the output 'out'
*   input_pwl       the related pin's PWL corners (time s, level V): 0 V until t_edge1, a
*                   straight ramp to vdd, vdd until t_edge2, a straight ramp back to 0 V,
*                   each ramp written as collinear segments so that ngspice puts a time
*                   point on every corner
*   t_edge1 t_edge2 the start of each input ramp, s
*   v20 v50 v80     20%, 50% and 80% of vdd, V
*   t_end           the time of the final level check and of the second window's static
*                   current, s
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

vvpwr vpwr 0 @vdd@
vvgnd vgnd 0 0
@side_sources@

vin in 0 PWL(@input_pwl@)

@cell_line@
cload out 0 @load@

.tran @tstep@ @tstop@ 0 @tmax@

* Edge 1 (related pin rising). The slew and delay are each one TRIG/TARG difference, so
* that their printed digits count from the edge and not from time 0; the slew is
* negative for a falling output.
.meas tran e1_level FIND v(out) AT=@t_edge1@
.meas tran e1_t20 WHEN v(out)=@v20@ CROSS=1 TD=@t_edge1@
.meas tran e1_t50 WHEN v(out)=@v50@ CROSS=1 TD=@t_edge1@
.meas tran e1_t80 WHEN v(out)=@v80@ CROSS=1 TD=@t_edge1@
.meas tran e1_slew TRIG v(out) VAL=@v20@ TD=@t_edge1@ CROSS=1 TARG v(out) VAL=@v80@ TD=@t_edge1@ CROSS=1
.meas tran e1_delay TRIG v(in) VAL=@v50@ TD=@t_edge1@ CROSS=1 TARG v(out) VAL=@v50@ TD=@t_edge1@ CROSS=1
* ngspice counts vvpwr's current positive from its + node through the source: a supply
* that delivers charge has a negative integral.
.meas tran e1_q INTEG i(vvpwr) FROM=@t_edge1@ TO=@t_edge2@
.meas tran e1_i_static FIND i(vvpwr) AT=@t_edge2@
* Edge 2 (related pin falling)
.meas tran e2_level FIND v(out) AT=@t_edge2@
.meas tran e2_t20 WHEN v(out)=@v20@ CROSS=1 TD=@t_edge2@
.meas tran e2_t50 WHEN v(out)=@v50@ CROSS=1 TD=@t_edge2@
.meas tran e2_t80 WHEN v(out)=@v80@ CROSS=1 TD=@t_edge2@
.meas tran e2_slew TRIG v(out) VAL=@v20@ TD=@t_edge2@ CROSS=1 TARG v(out) VAL=@v80@ TD=@t_edge2@ CROSS=1
.meas tran e2_delay TRIG v(in) VAL=@v50@ TD=@t_edge2@ CROSS=1 TARG v(out) VAL=@v50@ TD=@t_edge2@ CROSS=1
.meas tran e2_q INTEG i(vvpwr) FROM=@t_edge2@ TO=@t_end@
.meas tran e2_i_static FIND i(vvpwr) AT=@t_end@
* The final level
.meas tran end_level FIND v(out) AT=@t_end@
.end
