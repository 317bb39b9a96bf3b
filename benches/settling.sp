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

stop when time > $&knee_start
run
if time[length(time) - 1] < knee_start
  quit 1
end
option reltol=1e-4 trtol=7
delete all

stop when time > $&knee_end
resume
if time[length(time) - 1] < knee_end
  quit 1
end
option gmin=1e-12
delete all

resume
if time[length(time) - 1] < run_end - 1p
  quit 1
end
wrdata settling.txt v(outp) v(outn)
.endc
.end
