* ----------------------------------------------------------------------------
* okaref.spice: Okaref macro, register to outputs
* ----------------------------------------------------------------------------
.subckt okaref vdd vddd vss clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 trim_r0_0 trim_r0_1 trim_r0_2 trim_r0_3 trim_r12_0 trim_r12_1 trim_r12_2 trim_r12_3 trim_r12_4 outp outn

* input register, VDDD domain
XREG    clk  rst_n  code0 code1 code2 code3 code4 code5 code6 code7 code8 code9  q0 q1 q2 q3 q4 q5 q6 q7 q8 q9  vddd  vss  okaref_reg

* code level shifters
XLSC0   vdd  vddd  vss  q0       lo0       hold  okaref_levelshift
XLSC1   vdd  vddd  vss  q1       lo1       hold  okaref_levelshift
XLSC2   vdd  vddd  vss  q2       lo2       hold  okaref_levelshift
XLSC3   vdd  vddd  vss  q3       lo3       hold  okaref_levelshift
XLSC4   vdd  vddd  vss  q4       lo4       hold  okaref_levelshift
XLSC5   vdd  vddd  vss  q5       hi0       hold  okaref_levelshift
XLSC6   vdd  vddd  vss  q6       hi1       hold  okaref_levelshift
XLSC7   vdd  vddd  vss  q7       hi2       hold  okaref_levelshift
XLSC8   vdd  vddd  vss  q8       hi3       hold  okaref_levelshift
XLSC9   vdd  vddd  vss  q9       hi4       hold  okaref_levelshift

* trim level shifters
XLS0_0  vdd  vddd  vss  trim_r0_0  t0_0      hold  okaref_levelshift
XLS0_1  vdd  vddd  vss  trim_r0_1  t0_1      hold  okaref_levelshift
XLS0_2  vdd  vddd  vss  trim_r0_2  t0_2      hold  okaref_levelshift
XLS0_3  vdd  vddd  vss  trim_r0_3  t0_3      hold  okaref_levelshift
XLS12_0 vdd  vddd  vss  trim_r12_0 t12_0     hold  okaref_levelshift
XLS12_1 vdd  vddd  vss  trim_r12_1 t12_1     hold  okaref_levelshift
XLS12_2 vdd  vddd  vss  trim_r12_2 t12_2     hold  okaref_levelshift
XLS12_3 vdd  vddd  vss  trim_r12_3 t12_3     hold  okaref_levelshift
XLS12_4 vdd  vddd  vss  trim_r12_4 t12_4     hold  okaref_levelshift

* reference and array
XREF    vdd  vddd  vss  vbp  vbc  hold  t0_0 t0_1 t0_2 t0_3 t12_0 t12_1 t12_2 t12_3 t12_4  okaref_reference
XARRAY  vdd  vss  vss  vss  vbp  vbc  lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4  outp  outn  okaref_array   $ each return runs on its own line to the VSS pin

* estimated wire loads, outside the drawn core
CWOP    outp  vss   0.2p   $ to the output pin
CWON    outn  vss   0.2p

.ends okaref
