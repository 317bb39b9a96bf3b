* current: whole Okaref circuit, supply current at 10 MS/s full-scale toggling

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
.include $ROOT/benches/macro.inc

* ----------------------------------------------------------------------------
* Stimulus: supply ramp and start-up, then the clocked codes
* ----------------------------------------------------------------------------
.include $ROOT/build/stimulus/current.cir

* ----------------------------------------------------------------------------
* Run: start-up as in the function bench, then the toggling
* ----------------------------------------------------------------------------
.control
set num_threads=1
option klu reltol=1e-3 gmin=1e-10 trtol=50
save i(vdd) i(vddd)

.include $ROOT/benches/clocked.inc

* ----------------------------------------------------------------------------
* Measures: average over the last eight cycles
* ----------------------------------------------------------------------------
let from = run_end - 800n
meas tran idd_avg avg i(vdd) from=$&from to=$&run_end
meas tran iddd_avg avg i(vddd) from=$&from to=$&run_end
let idd_ma = -idd_avg * 1000
let iddd_ma = -iddd_avg * 1000
print idd_ma iddd_ma
.endc
.end
