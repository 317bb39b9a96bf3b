* current: whole Okaref circuit, supply current at 10 MS/s full-scale toggling

* ----------------------------------------------------------------------------
* Circuit and stimulus
* ----------------------------------------------------------------------------
.include $ROOT/benches/macro.inc
.include $ROOT/build/stimulus/current.cir

* ----------------------------------------------------------------------------
* Run: average over the last eight cycles
* ----------------------------------------------------------------------------
.control
set num_threads=1
save i(vdd) i(vddd)
run
meas tran idd_avg avg i(vdd) from=0.5u to=1.3u
meas tran iddd_avg avg i(vddd) from=0.5u to=1.3u
let idd_ma = -idd_avg * 1000
let iddd_ma = -iddd_avg * 1000
print idd_ma iddd_ma
.endc
.end
