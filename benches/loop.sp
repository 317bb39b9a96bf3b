* loop: Banba loop gain at the amplifier output, Middlebrook double injection

* ----------------------------------------------------------------------------
* Circuit: the reference opened at the amplifier output, both arrays on vbp
* ----------------------------------------------------------------------------
XBANBA  vdd  0  vbp  vbc  va  vb  t0_0 t0_1 t0_2 t0_3 t12_0 t12_1 t12_2 t12_3 t12_4  okaref_banba
XAMP    vdd  0  vb   va   ao                                                    okaref_erramp
XSTART  vdd  0  vbp  vbc  va                                                    okaref_startup
XCORE   vdd  0  0  vbp  vbc  lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4  outp  outn  okaref_core

* injection point between the amplifier and the gate line
VINJ    vbp  ao   DC 0  AC 0
IINJ    0    vbp  DC 0  AC 0

* estimated wire loads, as in the macro
CWBP    vbp   vdd   0.5p
CWBC    vbc   vdd   0.3p

* ----------------------------------------------------------------------------
* Supplies, mid-scale code, middle trim codes
* ----------------------------------------------------------------------------
VDD     vdd   0  {vdd}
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

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
CLP     outp  0  2p
CLN     outn  0  2p

* operating-point guesses; without them Newton wanders into gmin stepping
.nodeset v(vbp)={vdd-2.24} v(ao)={vdd-2.24} v(vbc)={vdd-2.85} v(va)=0.675 v(vb)=0.675

* ----------------------------------------------------------------------------
* Run: voltage injection, then current injection
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let full_scale_mv = (v(outp) + v(outn)) * 1000
print full_scale_mv
alter @vinj[acmag] = 1
ac dec 20 1m 100meg
let tv = -v(ao) / v(vbp)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1m 100meg
let returned = -i(vinj)
let ti = -returned / (1 + returned)
wrdata loop.txt real(ac1.tv) imag(ac1.tv) real(ti) imag(ti)
.endc
.end
