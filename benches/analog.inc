* ----------------------------------------------------------------------------
* analog.inc: reference, array and level shifters, without the register
* ----------------------------------------------------------------------------
.include $ROOT/cells/okaref_reference.spice
.include $ROOT/cells/okaref_array.spice

* code level shifters, inputs b0 to b9
XLSC0  vdd vddd 0 b0 lo0 hold okaref_levelshift
XLSC1  vdd vddd 0 b1 lo1 hold okaref_levelshift
XLSC2  vdd vddd 0 b2 lo2 hold okaref_levelshift
XLSC3  vdd vddd 0 b3 lo3 hold okaref_levelshift
XLSC4  vdd vddd 0 b4 lo4 hold okaref_levelshift
XLSC5  vdd vddd 0 b5 hi0 hold okaref_levelshift
XLSC6  vdd vddd 0 b6 hi1 hold okaref_levelshift
XLSC7  vdd vddd 0 b7 hi2 hold okaref_levelshift
XLSC8  vdd vddd 0 b8 hi3 hold okaref_levelshift
XLSC9  vdd vddd 0 b9 hi4 hold okaref_levelshift

* trim level shifters, inputs tr0_0 to tr12_4
XLS00  vdd vddd 0 tr0_0  t0_0  hold okaref_levelshift
XLS01  vdd vddd 0 tr0_1  t0_1  hold okaref_levelshift
XLS02  vdd vddd 0 tr0_2  t0_2  hold okaref_levelshift
XLS03  vdd vddd 0 tr0_3  t0_3  hold okaref_levelshift
XLS120 vdd vddd 0 tr12_0 t12_0 hold okaref_levelshift
XLS121 vdd vddd 0 tr12_1 t12_1 hold okaref_levelshift
XLS122 vdd vddd 0 tr12_2 t12_2 hold okaref_levelshift
XLS123 vdd vddd 0 tr12_3 t12_3 hold okaref_levelshift
XLS124 vdd vddd 0 tr12_4 t12_4 hold okaref_levelshift

* reference and array, with the macro's estimated wire loads to the output pins
XREF   vdd vddd 0 vbp vbc hold t0_0 t0_1 t0_2 t0_3 t12_0 t12_1 t12_2 t12_3 t12_4  okaref_reference
XARRAY vdd 0 0 0 vbp vbc lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4 outp outn  okaref_array
CWOP   outp  0     0.2p
CWON   outn  0     0.2p

* A 1 TOhm shunt on every node. Without it the slow ramps run past
* 10 minutes (Design failures, entry 14).
.option rshunt=1e12

* output loads
CLP    outp  0  2p
CLN    outn  0  2p
