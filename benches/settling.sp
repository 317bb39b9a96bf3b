* settling: whole Okaref circuit, code 0 to 1023 and back into 2 pF

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
.include $ROOT/benches/macro.inc

* ----------------------------------------------------------------------------
* Stimulus: supply ramp and start-up, then the clocked codes
* ----------------------------------------------------------------------------
.include $ROOT/build/stimulus/settling.cir

* ----------------------------------------------------------------------------
* Run: start-up as in the function bench, then the steps
* ----------------------------------------------------------------------------
.control
set num_threads=1
option klu reltol=1e-3 gmin=1e-10 trtol=50
save v(outp) v(outn)

.include $ROOT/benches/clocked.inc
wrdata settling.txt v(outp) v(outn)
.endc
.end
