* loop: Banba loop gain at the amplifier output, Middlebrook double injection

.include $ROOT/cells/okaref_array.spice

* ----------------------------------------------------------------------------
* Opened reference, both arrays on vbp, loads as in the macro
* ----------------------------------------------------------------------------
.subckt opened vdd vbp ao outp outn
XBANBA  vdd  0  vbp  vbc  va  vb  t0_0 t0_1 t0_2 t0_3 t12_0 t12_1 t12_2 t12_3 t12_4  okaref_banba
XAMP    vdd  0  vb   va   ao                                                    okaref_erramp
XSTART  vdd  vddd  0  vbp  vbc  va  hold                                        okaref_startup
VDDD    vddd  0  {vddd}
XARRAY  vdd  0  0  0  vbp  vbc  lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4  outp  outn  okaref_array
CLP     outp  0  2p
CLN     outn  0  2p

* mid-scale code 511, middle trim codes
VLO0    lo0   0  {vdd}
VLO1    lo1   0  {vdd}
VLO2    lo2   0  {vdd}
VLO3    lo3   0  {vdd}
VLO4    lo4   0  {vdd}
VHI0    hi0   0  {vdd}
VHI1    hi1   0  {vdd}
VHI2    hi2   0  {vdd}
VHI3    hi3   0  {vdd}
VHI4    hi4   0  0
VT00    t0_0   0  0
VT01    t0_1   0  0
VT02    t0_2   0  0
VT03    t0_3   0  {vdd}
VT120   t12_0  0  0
VT121   t12_1  0  0
VT122   t12_2  0  0
VT123   t12_3  0  0
VT124   t12_4  0  {vdd}
.ends opened

* ----------------------------------------------------------------------------
* Two copies, so that one operating point serves both injections
* ----------------------------------------------------------------------------
VDD     vdd   0  {vdd}
XV      vdd  vbpv  aov  outpv  outnv  opened
XI      vdd  vbpi  aoi  outpi  outni  opened

* The kit's OSDI devices add no gmin across their junctions, so a node between
* two off devices floats and the operating point fails into slow gmin stepping.
* A 1 TOhm shunt on every node keeps the matrix regular and moves full scale by
* under 2 uV. The DC benches ramp from 0 V instead, where the shunt slows them.
.option rshunt=1e12

* With the extracted core at tt, the Sparse solver fell through gmin and source
* stepping into a transient operating point; KLU converges directly.
.option klu

* operating-point guesses; without them Newton wanders into gmin stepping
.nodeset v(vbpv)={vdd-2.24} v(aov)={vdd-2.24} v(xv.vbc)={vdd-2.85} v(xv.va)=0.675 v(xv.vb)=0.675
.nodeset v(vbpi)={vdd-2.24} v(aoi)={vdd-2.24} v(xi.vbc)={vdd-2.85} v(xi.va)=0.675 v(xi.vb)=0.675

* voltage injection between the amplifier and the gate line
VINJV   vbpv  aov   DC 0  AC 1

* current injection into the gate line, with a 0 V source to read the return
VINJI   vbpi  aoi   DC 0  AC 0
IINJ    0     vbpi  DC 0  AC 1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set num_threads=1
ac dec 20 1m 100meg
let tv = -v(aov) / v(vbpv)
let returned = -i(vinji)
let ti = -returned / (1 + returned)
wrdata loop.txt real(tv) imag(tv) real(ti) imag(ti)
.endc
.end
