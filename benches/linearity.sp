* linearity: reference and array started by a supply ramp, then each bit alone and the major carries

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
.include $ROOT/cells/okaref_reference.spice

XREF   vdd 0 vbp vbc t0_0 t0_1 t0_2 t0_3 t12_0 t12_1 t12_2 t12_3 t12_4  okaref_reference
XCORE  vdd 0 0 vbp vbc lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4 outp outn  okaref_core

* ----------------------------------------------------------------------------
* Middle trim codes, 8 and 16, at the shifted level
* ----------------------------------------------------------------------------
BT00   t0_0   0  V = 0
BT01   t0_1   0  V = 0
BT02   t0_2   0  V = 0
BT03   t0_3   0  V = v(vdd)
BT120  t12_0  0  V = 0
BT121  t12_1  0  V = 0
BT122  t12_2  0  V = 0
BT123  t12_3  0  V = 0
BT124  t12_4  0  V = v(vdd)

* ----------------------------------------------------------------------------
* Supply ramp, start-up at code 1023, then each code held 250 ns
* ----------------------------------------------------------------------------
* An operating point of this circuit fails in some mismatch samples (Design
* failures, entry 17), so the transient starts with uic from a 10 ns supply
* ramp and solves none. It has no node shunt, which stops the start-up at Q1
* with a time step too small.
.include $ROOT/build/stimulus/linearity.cir

* ----------------------------------------------------------------------------
* Run: start-up, then the held codes
* ----------------------------------------------------------------------------
* The run starts with the trim start's reltol and gmin, on KLU, with trtol
* raised to 50 (200 stopped a sample at slow during the ramp). While the
* reference turns on (linearity_knee_start to linearity_knee_end), reltol is
* 1e-4 and trtol the default 7: with reltol 1e-3 there, 8 of 30 samples at
* slow stopped at Q1 with a time step too small 0.26 us into the run, and
* with trtol 50 there 2 of the same 8 still stopped. Past the knee the
* reference only settles and the codes only have to settle, so trtol is
* 200. An option set after run reaches the resumed transient. The run quits
* if a part stopped early, because a resume after an aborted run starts
* again from time 0.
.control
set num_threads=1
option klu reltol=1e-3 gmin=1e-10 trtol=50
save v(outp) v(outn)

stop when time > $&linearity_knee_start
run
let reached = time[length(time) - 1]
if reached < linearity_knee_start
  quit 1
end
option reltol=1e-4 trtol=7
delete all

stop when time > $&linearity_knee_end
resume
let reached = time[length(time) - 1]
if reached < linearity_knee_end
  quit 1
end
option reltol=1e-3 trtol=200
delete all

resume
wrdata linearity.txt v(outp) v(outn)
.endc
.end
