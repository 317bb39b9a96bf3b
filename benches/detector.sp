* detector: VDDD-valid release against free level shifters, VDD held, VDDD ramped

* ----------------------------------------------------------------------------
* Supplies: VDD up in 1 us, then VDDD from 0 to 1.32 V in 100 us
* ----------------------------------------------------------------------------
VDD    vdd   0  PWL(0 0 1u {vdd})
VDDD   vddd  0  PWL(0 0 2u 0 102u 1.32)
VZERO  zero  0  0
BMID   mid   0  V = v(vdd)/2

* ----------------------------------------------------------------------------
* Shifters and detector
* ----------------------------------------------------------------------------
* input high, held
XHELD  vdd vddd 0 vddd heldout hold okaref_levelshift
* input low, held
XLOW   vdd vddd 0 zero lowout hold okaref_levelshift

* vbp on VDD keeps the injector's replica off, so only the detector acts
XSTART vdd vddd 0 vdd vbc va hold okaref_startup
RVA    va   0  10k
RVBC   vbc  0  10meg

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.tran 50n 102u 0 100n uic
.control
set num_threads=1
option klu
run
meas tran release_vddd find v(vddd) when v(hold)=v(mid) fall=1
meas tran held_vddd find v(vddd) when v(heldout)=v(mid) rise=1
meas tran enable_vddd find v(vddd) when v(xstart.en)=v(mid) rise=1
meas tran low_max_v max v(lowout) from=1.5u
let enable_margin = enable_vddd - held_vddd
print enable_margin
.endc
.end
