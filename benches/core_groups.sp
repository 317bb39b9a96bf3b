* core_groups: okaref_core alone, each bit's group current against its binary weight

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Bias from the whole reference at tt (vbp 1.0600 V, vbc 0.4543 V at 3.3 V),
* held at the same distance below vdd, so every corner sees the tt gate drive.
* The supply ramps from zero, so the run needs no operating point.
VDD     vdd    0  PWL(0 0 1u {vdd})
BVBP    vbp    0  V = max(v(vdd) - 2.2400, 0)
BVBC    vbc    0  V = max(v(vdd) - 2.8457, 0)

* one bit high in each 1 us step from 2 us on
VLO0    lo0    0  PULSE(0 {vdd} 2u  10n 10n 0.98u 100u)
VLO1    lo1    0  PULSE(0 {vdd} 3u  10n 10n 0.98u 100u)
VLO2    lo2    0  PULSE(0 {vdd} 4u  10n 10n 0.98u 100u)
VLO3    lo3    0  PULSE(0 {vdd} 5u  10n 10n 0.98u 100u)
VLO4    lo4    0  PULSE(0 {vdd} 6u  10n 10n 0.98u 100u)
VHI0    hi0    0  PULSE(0 {vdd} 7u  10n 10n 0.98u 100u)
VHI1    hi1    0  PULSE(0 {vdd} 8u  10n 10n 0.98u 100u)
VHI2    hi2    0  PULSE(0 {vdd} 9u  10n 10n 0.98u 100u)
VHI3    hi3    0  PULSE(0 {vdd} 10u 10n 10n 0.98u 100u)
VHI4    hi4    0  PULSE(0 {vdd} 11u 10n 10n 0.98u 100u)

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* outputs at mid-scale, returns at ground, each through its own source
VOUTP   outp   0  0.256
VOUTN   outn   0  0.256
VAGNDP  agndp  0  0
VAGNDN  agndn  0  0

XCORE   vdd 0 agndp agndn vbp vbc lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4 outp outn  okaref_core

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------

* With one bit high, network p carries that group alone, so the two sources of
* network p together carry the group current.
.control
set num_threads=1
save i(voutp) i(vagndp)
tran 5n 12u uic
let network = 1e6 * (i(voutp) + i(vagndp))
meas tran group_lo0 avg network from=2.7u  to=2.9u
meas tran group_lo1 avg network from=3.7u  to=3.9u
meas tran group_lo2 avg network from=4.7u  to=4.9u
meas tran group_lo3 avg network from=5.7u  to=5.9u
meas tran group_lo4 avg network from=6.7u  to=6.9u
meas tran group_hi0 avg network from=7.7u  to=7.9u
meas tran group_hi1 avg network from=8.7u  to=8.9u
meas tran group_hi2 avg network from=9.7u  to=9.9u
meas tran group_hi3 avg network from=10.7u to=10.9u
meas tran group_hi4 avg network from=11.7u to=11.9u
compose group values $&group_lo0 $&group_lo1 $&group_lo2 $&group_lo3 $&group_lo4 $&group_hi0 $&group_hi1 $&group_hi2 $&group_hi3 $&group_hi4
compose weight values 1 2 4 8 16 1 2 4 8 16
let unit_ua = mean(group) / mean(weight)
let relative = group / (weight * unit_ua) - 1
let group_error_pct = 100 * vecmax(abs(relative))
print unit_ua
print group_error_pct
.endc

.end
