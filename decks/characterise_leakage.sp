* characterise_leakage.sp -- a cell's leakage power in one input state: the DC operating
* point with every input held at its level and every output unloaded.
*
* Leakage is the power that the sources deliver: vvpwr, and each input source held at
* vdd (a gate's leakage current). An input at 0 V and vvgnd deliver none. gmin is set to
* 1e-15 S: at ngspice's default, 1e-12 S, gmin's own current across each junction is
* comparable to a small cell's leakage. Filled by characterise.
*
* Parameters (spice::fill):
*   includes        .include lines: the session's models header and cell netlists
*   cell            the cell (for this header only)
*   state           the input state, as Liberty's when writes it (for this header only)
*   vdd             supply, V
*   input_sources   one DC source per input, named vin_PIN, at 0 V or vdd
*   cell_line       the cell's instance line
*   high_currents   the let lines that add the currents of the inputs held at vdd
*
*   op_options      the tolerances of the operating point (below)
*
* Accuracy: the first run takes reltol=1e-6, abstol=1e-18 A and vntol=1e-9 V, so that a
* current of fA is resolved (nand3_1 with every input low leaks 7.5 fA), with itl1=1000
* and 100 gmin and source steps. At abstol 1e-18 A the sums of a node's currents, of mA
* in the on devices, come near the double's own precision, and Newton iteration does not
* always settle: mux2i_2 (A0, S high, A1 low) and a221oi_1 (every input high) fell back to
* ngspice's transient operating point, whose answer was -0.63 uW and -0.33 uW (run
* 2026-12-20). characterise fails a run whose log shows that fall-back and runs it again
* with the next of its fixed list of tolerances (char::leak_options).
*
* cell @cell@, state @state@

@includes@

.options gmin=1e-15 @op_options@

vvpwr vpwr 0 @vdd@
vvgnd vgnd 0 0
@input_sources@

@cell_line@

.control
op
* Each source's current is counted positive from its + node through the source, so the
* power a source at vdd delivers is -vdd times its current.
let i_vpwr = i(vvpwr)
let i_inputs = 0
@high_currents@
let p_leak = -@vdd@ * (i_vpwr + i_inputs)
print i_vpwr
print i_inputs
print p_leak
.endc
.end
