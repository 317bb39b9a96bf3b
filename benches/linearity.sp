* linearity: reference and array in DC, each bit alone and the major carries

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
.include $ROOT/benches/analog.inc

* ----------------------------------------------------------------------------
* Supplies and middle trim codes
* ----------------------------------------------------------------------------
VDD    vdd    0  {vdd}
VDDD   vddd   0  {vddd}
VT00   tr0_0  0  0
VT01   tr0_1  0  0
VT02   tr0_2  0  0
VT03   tr0_3  0  {vddd}
VT120  tr12_0 0  0
VT121  tr12_1 0  0
VT122  tr12_2 0  0
VT123  tr12_3 0  0
VT124  tr12_4 0  {vddd}

* ----------------------------------------------------------------------------
* Codes: a DC sweep of the index steps through the code list
* ----------------------------------------------------------------------------
.include $ROOT/build/stimulus/linearity.cir

* operating-point guesses; without them Newton can wander into a failed gmin stepping
.nodeset v(vbp)={vdd-2.24} v(vbc)={vdd-2.85} v(xref.va)=0.675 v(xref.vb)=0.675

.control
set num_threads=1
option reltol=1e-5 vntol=1e-7
save v(outp) v(outn)
run
wrdata linearity.txt v(outp) v(outn)
.endc
.end
