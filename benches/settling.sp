* settling: whole Okaref circuit, code 0 to 1023 and back into 2 pF

* ----------------------------------------------------------------------------
* Circuit and stimulus
* ----------------------------------------------------------------------------
.include $ROOT/benches/macro.inc
.include $ROOT/build/stimulus/settling.cir

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(outp) v(outn)
run
wrdata settling.txt v(outp) v(outn)
.endc
.end
