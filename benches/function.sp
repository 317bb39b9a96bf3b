* function: whole Okaref circuit, carries, ramp and full-scale steps at 10 MS/s

* ----------------------------------------------------------------------------
* Circuit and stimulus
* ----------------------------------------------------------------------------
.include $ROOT/benches/macro.inc
.include $ROOT/build/stimulus/function.cir

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set num_threads=1
* KLU gave the figures of the Sparse solver at tt, slow and fast, and took
* 350 s against 434 s at tt (Design failures, entry 16)
option klu
save v(outp) v(outn) v(xdut.xcore.xhi4_0.drain)
run
wrdata function.txt v(outp) v(outn) v(xdut.xcore.xhi4_0.drain)
.endc
.end
