* pin_capacitance.sp -- an input pin's capacitance as Liberty defines it: charge over swing.
*
* The pin is driven by a straight-ramp voltage source from 0 V to vdd and back. The charge
* that the source delivers over each edge, from well before the edge to well after it,
* divided by the swing, is the pin's rise and fall capacitance. Side inputs are held by
* DC sources; every output is left unloaded. Filled by spice::pin_capacitance.
*
* Parameters (spice::fill):
*   includes        .include lines: the session's models header and cell netlists
*   cell, pin       the cell and the pin under test (for this header only)
*   vdd             supply, V
*   slew            the ramp's 20-80% slew, s (the ramp runs 0-100% in slew/0.6)
*   side_sources    one DC source per side input
*   cell_line       the cell's instance line
*   t_rise t_rise_end t_fall t_fall_end   the ramp's corners, s
*   rise_from rise_to fall_from fall_to   the integration windows, s
*   rise_next fall_next                   the end of a second window as long as the settle
*                                         span, right after each edge's window, s
*   out_node        the output whose level is recorded before and after the rising edge
*   tstep tstop tmax                      .tran settings, s
*
* Accuracy: reltol=1e-4 (the default is 1e-3), abstol=1e-14 A, vntol=1e-7 V,
* chgtol=1e-18 C, Gear integration (no trapezoidal ringing in the integrated current),
* and a time step at most tmax (1/50 of the ramp).
*
* cell @cell@, pin @pin@, 20-80% slew @slew@ s

@includes@

.options reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 method=gear

vvpwr vpwr 0 @vdd@
vvgnd vgnd 0 0
@side_sources@

* The pin's source: 0 V, a ramp to vdd at t_rise, a ramp back to 0 V at t_fall.
vpin pin 0 PWL(0 0 @t_rise@ 0 @t_rise_end@ @vdd@ @t_fall@ @vdd@ @t_fall_end@ 0)

@cell_line@

.tran @tstep@ @tstop@ 0 @tmax@

* ngspice counts a source's current positive from its + node through the source, so the
* charge delivered into the pin is minus the integral of i(vpin).
.meas tran q_rise INTEG i(vpin) FROM=@rise_from@ TO=@rise_to@
.meas tran q_fall INTEG i(vpin) FROM=@fall_from@ TO=@fall_to@
* The charge over a second span after each window: near zero when the window is long enough.
.meas tran q_rise_tail INTEG i(vpin) FROM=@rise_to@ TO=@rise_next@
.meas tran q_fall_tail INTEG i(vpin) FROM=@fall_to@ TO=@fall_next@
* The output before the rising edge and after it.
.meas tran out_pin_low FIND v(@out_node@) AT=@rise_from@
.meas tran out_pin_high FIND v(@out_node@) AT=@rise_to@
.end
