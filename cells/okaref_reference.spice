* ----------------------------------------------------------------------------
* okaref_reference.spice: Banba reference with amplifier and start-up
* ----------------------------------------------------------------------------
.subckt okaref_reference vdd vddd vss vbp vbc hold t0_0 t0_1 t0_2 t0_3 t12_0 t12_1 t12_2 t12_3 t12_4

XBANBA  vdd  vss  vbp  vbc  va  vb  t0_0 t0_1 t0_2 t0_3 t12_0 t12_1 t12_2 t12_3 t12_4  okaref_banba
XAMP    vdd  vss  vb   va   vbp                                                    okaref_erramp
XSTART  vdd  vddd  vss  vbp  vbc  va  hold                                          okaref_startup

.ends okaref_reference
