* ----------------------------------------------------------------------------
* macro.inc: whole macro, middle trim codes and 2 pF loads
* ----------------------------------------------------------------------------
.include $ROOT/build/rtl/okaref_reg.spice
.include $ROOT/cells/okaref_reference.spice
.include $ROOT/cells/okaref_array.spice
.include $ROOT/cells/okaref.spice

XDUT  vdd vddd 0 clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+     tr0_0 tr0_1 tr0_2 tr0_3 tr12_0 tr12_1 tr12_2 tr12_3 tr12_4 outp outn  okaref

* trim pins at the middle codes, 8 and 16, following the ramped VDDD
VT00  tr0_0   0  0
VT01  tr0_1   0  0
VT02  tr0_2   0  0
BT03  tr0_3   0  V = v(vddd)
VT120 tr12_0  0  0
VT121 tr12_1  0  0
VT122 tr12_2  0  0
VT123 tr12_3  0  0
BT124 tr12_4  0  V = v(vddd)

* output loads
CLP   outp  0  2p
CLN   outn  0  2p

* The benches start with uic from a supply ramp, which the stimulus writes,
* and solve no operating point: at some crossings of the specification's
* ranges none is found. No node shunt is set, since it stops the start-up at
* Q1 with a time step too small (Design failures, entry 14).
