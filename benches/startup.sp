* startup: reference, array and level shifters, supplies ramped in ramp_us

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
.include $ROOT/benches/analog.inc

* ----------------------------------------------------------------------------
* Supplies, code 1023, middle trim codes
* ----------------------------------------------------------------------------

* VDDD starts its ramp vddd_lag_us after VDD, or before it when negative
.param vddd_lag_us = 0
VDD    vdd    0  PWL(0 0 {ramp_us*1u} {vdd})  td={max(0, -vddd_lag_us)*1u}
VDDD   vddd   0  PWL(0 0 {ramp_us*1u} {vddd}) td={max(0, vddd_lag_us)*1u}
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
BRAMP  ramp   0  V = {ramp_us + abs(vddd_lag_us)}   $ end of the later ramp, us

* ----------------------------------------------------------------------------
* Run: 60 us after the end of the later ramp
* ----------------------------------------------------------------------------
.tran 100n {ramp_us*1u + abs(vddd_lag_us)*1u + 60u} 0 200n
.control
set num_threads=1
* The ramp crosses Q1's diode knee while the tap switches and the level
* shifters change state, and the second-order gear steps with the Sparse
* solver stopped there with a time step too small (Design failures, entries 9
* and 14). Backward Euler (maxord=1), the KLU solver, 50 iterations a step and
* a 1e-10 S gmin carry both ramps through at every corner. A looser trtol
* stopped slow mismatch samples at Q1 (Design failures, entry 37).
option klu maxord=1 itl4=50 gmin=1e-10
save v(outp) v(ramp) v(vdd) v(vddd) v(hold) v(xref.xstart.en)
+ v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(hi0) v(hi1) v(hi2) v(hi3) v(hi4)
+ v(t0_0) v(t0_1) v(t0_2) v(t0_3) v(t12_0) v(t12_1) v(t12_2) v(t12_3) v(t12_4)
+ v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9)
+ v(tr0_0) v(tr0_1) v(tr0_2) v(tr0_3) v(tr12_0) v(tr12_1) v(tr12_2) v(tr12_3) v(tr12_4)
+ v(xref.xbanba.r1t0) v(xref.xbanba.r1t1) v(xref.xbanba.r1t2) v(xref.xbanba.r1t3) v(xref.xbanba.r1t4)
+ v(xref.xbanba.r2t0) v(xref.xbanba.r2t1) v(xref.xbanba.r2t2) v(xref.xbanba.r2t3) v(xref.xbanba.r2t4)
run
wrdata startup.txt v(outp) v(ramp)

* shifter lines, enable and trim nodes, one time column and a name row
set wr_singlescale
set wr_vecnames
wrdata startup_lines.txt v(vdd) v(vddd) v(hold) v(xref.xstart.en)
+ v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(hi0) v(hi1) v(hi2) v(hi3) v(hi4)
+ v(t0_0) v(t0_1) v(t0_2) v(t0_3) v(t12_0) v(t12_1) v(t12_2) v(t12_3) v(t12_4)
+ v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9)
+ v(tr0_0) v(tr0_1) v(tr0_2) v(tr0_3) v(tr12_0) v(tr12_1) v(tr12_2) v(tr12_3) v(tr12_4)
+ v(xref.xbanba.r1t0) v(xref.xbanba.r1t1) v(xref.xbanba.r1t2) v(xref.xbanba.r1t3) v(xref.xbanba.r1t4)
+ v(xref.xbanba.r2t0) v(xref.xbanba.r2t1) v(xref.xbanba.r2t2) v(xref.xbanba.r2t3) v(xref.xbanba.r2t4)
.endc
.end
