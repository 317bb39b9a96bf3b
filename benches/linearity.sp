* linearity: reference and array started by a supply ramp, then each bit alone and the major carries

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
.include $ROOT/cells/okaref_reference.spice
.include $ROOT/cells/okaref_array.spice

XREF   vdd vddd 0 vbp vbc hold t0_0 t0_1 t0_2 t0_3 t12_0 t12_1 t12_2 t12_3 t12_4  okaref_reference
VDDD   vddd 0 {vddd}
XARRAY vdd 0 0 0 vbp vbc lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4 outp outn  okaref_array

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
* Start-up and held codes
* ----------------------------------------------------------------------------
.include $ROOT/benches/linearity.inc
.end
