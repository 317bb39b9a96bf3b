* startup: reference, array and level shifters, VDD ramped in ramp_us

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
.include $ROOT/benches/analog.inc

* ----------------------------------------------------------------------------
* Supplies ramped together, code 1023, middle trim codes
* ----------------------------------------------------------------------------
VDD    vdd    0  PWL(0 0 {ramp_us*1u} {vdd})
VDDD   vddd   0  PWL(0 0 {ramp_us*1u} {vddd})
RB0    vddd   b0  100
RB1    vddd   b1  100
RB2    vddd   b2  100
RB3    vddd   b3  100
RB4    vddd   b4  100
RB5    vddd   b5  100
RB6    vddd   b6  100
RB7    vddd   b7  100
RB8    vddd   b8  100
RB9    vddd   b9  100
RT00   tr0_0  0     100
RT01   tr0_1  0     100
RT02   tr0_2  0     100
RT03   vddd   tr0_3  100
RT120  tr12_0 0     100
RT121  tr12_1 0     100
RT122  tr12_2 0     100
RT123  tr12_3 0     100
RT124  vddd   tr12_4 100
BRAMP  ramp   0  V = {ramp_us}

* ----------------------------------------------------------------------------
* Run: 60 us after the end of the ramp
* ----------------------------------------------------------------------------
.tran 100n {ramp_us*1u + 60u} 0 200n
.control
set num_threads=1
* The ramp crosses Q1's diode knee while the tap switches and the level
* shifters change state, and the second-order gear steps with the Sparse
* solver stopped there with a time step too small (Design failures, entries 9
* and 14). Backward Euler (maxord=1), the KLU solver, 50 iterations a step and
* a 1e-10 S gmin carry both ramps through at every corner.
option klu maxord=1 itl4=50 gmin=1e-10
save v(outp) v(ramp)
run
wrdata startup.txt v(outp) v(ramp)
.endc
.end
