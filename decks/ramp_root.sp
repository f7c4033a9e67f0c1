* ==========================================================================================
* ramp_root.sp  an ideal ramp at a net's root, proof 3
* ==========================================================================================
* @title@

* ------------------------------------------------------------------------------------------
* models and cell netlists
* ------------------------------------------------------------------------------------------
@includes@

* A sub-picosecond delay behind a ramp of hundreds of picoseconds needs tight tolerances.
* At reltol=1e-4 fanout4's 0.3 ps moves by 4%, and abstol=1e-15 A stops a deck with the
* receivers' netlists at the ramp's start ("timestep too small").
.options reltol=1e-6 abstol=1e-14 vntol=1e-9 chgtol=1e-18 method=gear

* ------------------------------------------------------------------------------------------
* supply and root
* ------------------------------------------------------------------------------------------
vvpwr    vpwr   0   @vdd@
vroot    root   0   PWL(@input_pwl@)

* ------------------------------------------------------------------------------------------
* net, extra load and receivers
* ------------------------------------------------------------------------------------------
@network@

* Each delay is interpolated between steps on a smooth waveform, so tmax need not resolve
* it. On fanout4 at p7 f.l1's delay was 0.9019522 ps at a step of 17.5 fs and 0.9019604 ps
* at 0.5 ps (commit fd70223).
.tran @tmax@ @tstop@ 0 @tmax@

* ------------------------------------------------------------------------------------------
* measures
* ------------------------------------------------------------------------------------------
@measures@
.end
