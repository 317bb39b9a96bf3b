* ----------------------------------------------------------------------------
* okaref_array.spice: drawn core with its computed network returns
* ----------------------------------------------------------------------------
* The extraction is capacitance only, so the metal from each network's RL
* bars to its agnd pin is put back here. gndp and gndn are the far ends of
* the two returns and meet VSS at the join, outside the core. The values are
* the layout script's print (return_p_ohm, return_n_ohm).
.subckt okaref_array vdd vss gndp gndn vbp vbc lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4 outp outn

XCORE  vdd  vss  agndp  agndn  vbp  vbc  lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4  outp  outn  okaref_core

* returns
RRETP  agndp  gndp  0.2078
RRETN  agndn  gndn  0.2082

.ends okaref_array
