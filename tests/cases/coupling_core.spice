* coupling_core.spice: extracted core with known wiring capacitors
.subckt okaref_other outp hi4
C0 outp hi4 1e-12
.ends okaref_other
.subckt okaref_core vdd vss agndp agndn vbp vbc lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4 outp outn
X0 outp net_1 net_2 vss sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u
Cw0 outp hi4 1.5e-15
Cw1 hi4 outp 0.5f
Cw2 hi0 outp 1.2e-15
Cw3 outn lo0 3e-15
Cw4 hi3 outn 0.75e-15
Cw5 botp lo2 3e-16
Cw6 botn
+ lo4 0.4fF
Cw7 outn outp 1.25e-15
Cw8 botp botn 2.5e-15
Cw9 outn botp 1e-16
Cw10 outp vss 10f
Cw11 lo1 vss 1p
Cw12 lo3 vss 1p
Cw13 hi1 vss 1p
Cw14 hi2 vss 1p
Cw15 vbp hi4 0.2f
Cw16 outn vbp 0.05f
Cw17 vbp vdd 2p
Cw18 vbc lo0 0.01f
Cw19 vbc vss 1p
.ends okaref_core
