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
* Accuracy: reltol=1e-6 and abstol=1e-18 A, so that a current of pA is resolved.
*
* cell @cell@, state @state@

@includes@

.options gmin=1e-15 reltol=1e-6 abstol=1e-18 vntol=1e-9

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
