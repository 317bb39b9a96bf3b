* linearity_ends: the linearity run at the trim codes trim_r0 and trim_r12

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
.include $ROOT/cells/okaref_reference.spice
.include $ROOT/cells/okaref_array.spice

XREF   vdd vddd 0 vbp vbc hold t0_0 t0_1 t0_2 t0_3 t12_0 t12_1 t12_2 t12_3 t12_4  okaref_reference
VDDD   vddd 0 {vddd}
XARRAY vdd 0 0 0 vbp vbc lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4 outp outn  okaref_array

* ----------------------------------------------------------------------------
* Trim codes, one bit a line, at the shifted level
* ----------------------------------------------------------------------------
BT00   t0_0   0  V = v(vdd) * (floor({trim_r0} / 1)  - 2 * floor({trim_r0} / 2))
BT01   t0_1   0  V = v(vdd) * (floor({trim_r0} / 2)  - 2 * floor({trim_r0} / 4))
BT02   t0_2   0  V = v(vdd) * (floor({trim_r0} / 4)  - 2 * floor({trim_r0} / 8))
BT03   t0_3   0  V = v(vdd) * (floor({trim_r0} / 8)  - 2 * floor({trim_r0} / 16))
BT120  t12_0  0  V = v(vdd) * (floor({trim_r12} / 1)  - 2 * floor({trim_r12} / 2))
BT121  t12_1  0  V = v(vdd) * (floor({trim_r12} / 2)  - 2 * floor({trim_r12} / 4))
BT122  t12_2  0  V = v(vdd) * (floor({trim_r12} / 4)  - 2 * floor({trim_r12} / 8))
BT123  t12_3  0  V = v(vdd) * (floor({trim_r12} / 8)  - 2 * floor({trim_r12} / 16))
BT124  t12_4  0  V = v(vdd) * (floor({trim_r12} / 16) - 2 * floor({trim_r12} / 32))

* ----------------------------------------------------------------------------
* Start-up and held codes
* ----------------------------------------------------------------------------
.include $ROOT/benches/linearity.inc
.end
