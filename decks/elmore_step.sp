* elmore_step.sp -- an ideal step at the root of a full extracted net, for proof 2.
*
* A voltage source steps the net's root from 0 V to vdd at t_step, rising from t_step to
* t_step_end. Each load carries its receiver's input pin capacitance as a capacitor. The
* deck measures each load's 50% crossing, and the level of the load with the greatest
* Elmore delay at the end, so that the caller can check that the net settled.
*
* Timing (correlate.tcl, proof_elmore): tmax is at most 1/100 of the least 50% delay the
* deck measures. The first run takes tmax = the least Elmore delay at a load (the
* network's own, by nodal analysis) / 200; when
* the measured least delay is under 100 tmax, the deck is run again with tmax = that delay
* / 200 (2 runs at most). The rise time equals tmax, so it is at most 1/100 of the least
* delay too; t_step is 100 tmax and tstop is t_step + t_rise + 20 times the greatest
* Elmore delay at a load.
*
* Parameters (spice::fill):
*   title          what the deck models
*   vdd            the step's height, V
*   t_step t_step_end  the step's start and the end of its rise, s
*   network        the net's resistors and grounded capacitors (root is node 'root')
*   measures       one '.meas tran NAME WHEN v(NODE)=v50 RISE=1' line a load
*   tstop tmax     .tran stop time and greatest step, s
*   t_end          the time of the final level check (just before tstop), s
*   far            the node of the load with the greatest Elmore delay
*
* Accuracy: reltol=1e-4, abstol=1e-14 A, vntol=1e-7 V, chgtol=1e-18 C, Gear integration.
*
* @title@

.options reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 method=gear

vstep root 0 PWL(0 0 @t_step@ 0 @t_step_end@ @vdd@)

@network@

.tran @tmax@ @tstop@ 0 @tmax@

@measures@
.meas tran end_level FIND v(@far@) AT=@t_end@
.end
