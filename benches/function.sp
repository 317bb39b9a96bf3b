* function: whole Okaref circuit, carries, ramp and full-scale steps at 10 MS/s

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
.include $ROOT/benches/macro.inc

* ----------------------------------------------------------------------------
* Stimulus: supply ramp and start-up, then the clocked codes
* ----------------------------------------------------------------------------
.include $ROOT/build/stimulus/function.cir

* ----------------------------------------------------------------------------
* Run: start-up, then the codes at the bench's own tolerances
* ----------------------------------------------------------------------------
* The ramp runs with the linearity bench's start options (reltol 1e-3,
* trtol 50, gmin 1e-10, Design failures, entry 19) and the knee with reltol
* 1e-4 and the default trtol. From knee_end on, the run has the bench's own
* options. The linearity bench's reltol 1e-3 with trtol 200 is not taken
* while the reference settles: it left full scale 78 uV off, and the step
* limit that the codes need caps the step there anyway. A part that stops
* early quits, because a resume after an aborted run starts again from
* time 0.
.control
set num_threads=1
option klu reltol=1e-3 gmin=1e-10 trtol=50
save v(outp) v(outn) v(xdut.xarray.xcore.xhi0_0_drain)

.include $ROOT/benches/clocked.inc
wrdata function.txt v(outp) v(outn) v(xdut.xarray.xcore.xhi0_0_drain)
.endc
.end
