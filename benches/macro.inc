* ----------------------------------------------------------------------------
* macro.inc: whole macro with supplies, middle trim codes and 2 pF loads
* ----------------------------------------------------------------------------
.include $ROOT/build/rtl/okaref_reg.spice
.include $ROOT/cells/okaref_reference.spice
.include $ROOT/cells/okaref.spice

XDUT  vdd vddd 0 clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+     tr0_0 tr0_1 tr0_2 tr0_3 tr12_0 tr12_1 tr12_2 tr12_3 tr12_4 outp outn  okaref

* supplies
VDD   vdd   0  {vdd}
VDDD  vddd  0  {vddd}

* trim pins at the middle codes, 8 and 16
VT00  tr0_0   0  0
VT01  tr0_1   0  0
VT02  tr0_2   0  0
VT03  tr0_3   0  {vddd}
VT120 tr12_0  0  0
VT121 tr12_1  0  0
VT122 tr12_2  0  0
VT123 tr12_3  0  0
VT124 tr12_4  0  {vddd}

* output loads
CLP   outp  0  2p
CLN   outn  0  2p

* The kit's OSDI devices add no gmin across their junctions, so a node between
* two off devices floats and the operating point fails into slow gmin stepping.
* A 1 TOhm shunt on every node keeps the matrix regular and moves full scale by
* under 2 uV. The DC benches ramp from 0 V instead, where the shunt slows them.
.option rshunt=1e12

* operating-point guesses; without them Newton can wander into a failed gmin stepping
.nodeset v(xdut.vbp)={vdd-2.24} v(xdut.vbc)={vdd-2.85} v(xdut.xref.va)=0.675 v(xdut.xref.vb)=0.675
