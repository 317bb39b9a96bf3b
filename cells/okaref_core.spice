* ----------------------------------------------------------------------------
* okaref_core.spice: two unit arrays with their resistor networks
* ----------------------------------------------------------------------------
.subckt okaref_core vdd vss agndp agndn vbp vbc lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4 outp outn

* ----------------------------------------------------------------------------
* upper array, steers into the top nodes
* ----------------------------------------------------------------------------

* bit hi0
xhi0_0    vdd  vss  vbp  vbc  hi0  outp  outn  okaref_unit

* bit hi1
xhi1_0    vdd  vss  vbp  vbc  hi1  outp  outn  okaref_unit
xhi1_1    vdd  vss  vbp  vbc  hi1  outp  outn  okaref_unit

* bit hi2
xhi2_0    vdd  vss  vbp  vbc  hi2  outp  outn  okaref_unit
xhi2_1    vdd  vss  vbp  vbc  hi2  outp  outn  okaref_unit
xhi2_2    vdd  vss  vbp  vbc  hi2  outp  outn  okaref_unit
xhi2_3    vdd  vss  vbp  vbc  hi2  outp  outn  okaref_unit

* bit hi3
xhi3_0    vdd  vss  vbp  vbc  hi3  outp  outn  okaref_unit
xhi3_1    vdd  vss  vbp  vbc  hi3  outp  outn  okaref_unit
xhi3_2    vdd  vss  vbp  vbc  hi3  outp  outn  okaref_unit
xhi3_3    vdd  vss  vbp  vbc  hi3  outp  outn  okaref_unit
xhi3_4    vdd  vss  vbp  vbc  hi3  outp  outn  okaref_unit
xhi3_5    vdd  vss  vbp  vbc  hi3  outp  outn  okaref_unit
xhi3_6    vdd  vss  vbp  vbc  hi3  outp  outn  okaref_unit
xhi3_7    vdd  vss  vbp  vbc  hi3  outp  outn  okaref_unit

* bit hi4
xhi4_0    vdd  vss  vbp  vbc  hi4  outp  outn  okaref_unit
xhi4_1    vdd  vss  vbp  vbc  hi4  outp  outn  okaref_unit
xhi4_2    vdd  vss  vbp  vbc  hi4  outp  outn  okaref_unit
xhi4_3    vdd  vss  vbp  vbc  hi4  outp  outn  okaref_unit
xhi4_4    vdd  vss  vbp  vbc  hi4  outp  outn  okaref_unit
xhi4_5    vdd  vss  vbp  vbc  hi4  outp  outn  okaref_unit
xhi4_6    vdd  vss  vbp  vbc  hi4  outp  outn  okaref_unit
xhi4_7    vdd  vss  vbp  vbc  hi4  outp  outn  okaref_unit
xhi4_8    vdd  vss  vbp  vbc  hi4  outp  outn  okaref_unit
xhi4_9    vdd  vss  vbp  vbc  hi4  outp  outn  okaref_unit
xhi4_10   vdd  vss  vbp  vbc  hi4  outp  outn  okaref_unit
xhi4_11   vdd  vss  vbp  vbc  hi4  outp  outn  okaref_unit
xhi4_12   vdd  vss  vbp  vbc  hi4  outp  outn  okaref_unit
xhi4_13   vdd  vss  vbp  vbc  hi4  outp  outn  okaref_unit
xhi4_14   vdd  vss  vbp  vbc  hi4  outp  outn  okaref_unit
xhi4_15   vdd  vss  vbp  vbc  hi4  outp  outn  okaref_unit

* ----------------------------------------------------------------------------
* lower array, steers into the bottom nodes
* ----------------------------------------------------------------------------

* bit lo0
xlo0_0    vdd  vss  vbp  vbc  lo0  botp  botn  okaref_unit

* bit lo1
xlo1_0    vdd  vss  vbp  vbc  lo1  botp  botn  okaref_unit
xlo1_1    vdd  vss  vbp  vbc  lo1  botp  botn  okaref_unit

* bit lo2
xlo2_0    vdd  vss  vbp  vbc  lo2  botp  botn  okaref_unit
xlo2_1    vdd  vss  vbp  vbc  lo2  botp  botn  okaref_unit
xlo2_2    vdd  vss  vbp  vbc  lo2  botp  botn  okaref_unit
xlo2_3    vdd  vss  vbp  vbc  lo2  botp  botn  okaref_unit

* bit lo3
xlo3_0    vdd  vss  vbp  vbc  lo3  botp  botn  okaref_unit
xlo3_1    vdd  vss  vbp  vbc  lo3  botp  botn  okaref_unit
xlo3_2    vdd  vss  vbp  vbc  lo3  botp  botn  okaref_unit
xlo3_3    vdd  vss  vbp  vbc  lo3  botp  botn  okaref_unit
xlo3_4    vdd  vss  vbp  vbc  lo3  botp  botn  okaref_unit
xlo3_5    vdd  vss  vbp  vbc  lo3  botp  botn  okaref_unit
xlo3_6    vdd  vss  vbp  vbc  lo3  botp  botn  okaref_unit
xlo3_7    vdd  vss  vbp  vbc  lo3  botp  botn  okaref_unit

* bit lo4
xlo4_0    vdd  vss  vbp  vbc  lo4  botp  botn  okaref_unit
xlo4_1    vdd  vss  vbp  vbc  lo4  botp  botn  okaref_unit
xlo4_2    vdd  vss  vbp  vbc  lo4  botp  botn  okaref_unit
xlo4_3    vdd  vss  vbp  vbc  lo4  botp  botn  okaref_unit
xlo4_4    vdd  vss  vbp  vbc  lo4  botp  botn  okaref_unit
xlo4_5    vdd  vss  vbp  vbc  lo4  botp  botn  okaref_unit
xlo4_6    vdd  vss  vbp  vbc  lo4  botp  botn  okaref_unit
xlo4_7    vdd  vss  vbp  vbc  lo4  botp  botn  okaref_unit
xlo4_8    vdd  vss  vbp  vbc  lo4  botp  botn  okaref_unit
xlo4_9    vdd  vss  vbp  vbc  lo4  botp  botn  okaref_unit
xlo4_10   vdd  vss  vbp  vbc  lo4  botp  botn  okaref_unit
xlo4_11   vdd  vss  vbp  vbc  lo4  botp  botn  okaref_unit
xlo4_12   vdd  vss  vbp  vbc  lo4  botp  botn  okaref_unit
xlo4_13   vdd  vss  vbp  vbc  lo4  botp  botn  okaref_unit
xlo4_14   vdd  vss  vbp  vbc  lo4  botp  botn  okaref_unit
xlo4_15   vdd  vss  vbp  vbc  lo4  botp  botn  okaref_unit

* ----------------------------------------------------------------------------
* dummy ring
* ----------------------------------------------------------------------------

* dummy stacks, every terminal on vdd: 36 in the ring and 2 inside the array
XMD1_0   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_0   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_0   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_1   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_1   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_1   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_2   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_2   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_2   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_3   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_3   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_3   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_4   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_4   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_4   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_5   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_5   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_5   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_6   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_6   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_6   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_7   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_7   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_7   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_8   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_8   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_8   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_9   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_9   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_9   vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_10  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_10  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_10  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_11  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_11  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_11  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_12  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_12  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_12  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_13  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_13  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_13  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_14  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_14  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_14  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_15  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_15  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_15  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_16  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_16  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_16  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_17  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_17  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_17  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_18  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_18  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_18  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_19  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_19  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_19  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_20  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_20  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_20  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_21  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_21  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_21  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_22  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_22  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_22  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_23  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_23  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_23  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_24  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_24  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_24  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_25  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_25  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_25  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_26  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_26  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_26  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_27  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_27  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_27  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_28  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_28  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_28  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_29  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_29  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_29  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_30  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_30  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_30  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_31  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_31  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_31  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_32  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_32  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_32  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_33  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_33  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_33  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_34  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_34  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_34  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_35  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_35  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_35  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_36  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_36  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_36  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u
XMD1_37  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD2_37  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=4u  l=10u  as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XMD3_37  vdd  vdd  vdd  vdd  sg13_hv_pmos  w=8u  l=1u   as=2.4p  ad=2.4p  ps=16.6u  pd=16.6u

* ----------------------------------------------------------------------------
* network p: RL in row 17 of tile L, RM from botp up to outp
* ----------------------------------------------------------------------------

* RL
XRP00_0  botp    agndp   vss  rppd  w=4u  l=4.55u  b=0
XRP00_1  botp    agndp   vss  rppd  w=4u  l=4.55u  b=0
XRP00_2  botp    agndp   vss  rppd  w=4u  l=4.55u  b=0
XRP00_3  botp    agndp   vss  rppd  w=4u  l=4.55u  b=0

* RM, upper half, rows 18 to 33 of tile L
XRP01_0  strp1   botp    vss  rppd  w=4u  l=4.55u  b=0
XRP01_1  strp1   botp    vss  rppd  w=4u  l=4.55u  b=0
XRP01_2  strp1   botp    vss  rppd  w=4u  l=4.55u  b=0
XRP01_3  strp1   botp    vss  rppd  w=4u  l=4.55u  b=0
XRP02_0  strp2   strp1   vss  rppd  w=4u  l=4.55u  b=0
XRP02_1  strp2   strp1   vss  rppd  w=4u  l=4.55u  b=0
XRP02_2  strp2   strp1   vss  rppd  w=4u  l=4.55u  b=0
XRP02_3  strp2   strp1   vss  rppd  w=4u  l=4.55u  b=0
XRP03_0  strp3   strp2   vss  rppd  w=4u  l=4.55u  b=0
XRP03_1  strp3   strp2   vss  rppd  w=4u  l=4.55u  b=0
XRP03_2  strp3   strp2   vss  rppd  w=4u  l=4.55u  b=0
XRP03_3  strp3   strp2   vss  rppd  w=4u  l=4.55u  b=0
XRP04_0  strp4   strp3   vss  rppd  w=4u  l=4.55u  b=0
XRP04_1  strp4   strp3   vss  rppd  w=4u  l=4.55u  b=0
XRP04_2  strp4   strp3   vss  rppd  w=4u  l=4.55u  b=0
XRP04_3  strp4   strp3   vss  rppd  w=4u  l=4.55u  b=0
XRP05_0  strp5   strp4   vss  rppd  w=4u  l=4.55u  b=0
XRP05_1  strp5   strp4   vss  rppd  w=4u  l=4.55u  b=0
XRP05_2  strp5   strp4   vss  rppd  w=4u  l=4.55u  b=0
XRP05_3  strp5   strp4   vss  rppd  w=4u  l=4.55u  b=0
XRP06_0  strp6   strp5   vss  rppd  w=4u  l=4.55u  b=0
XRP06_1  strp6   strp5   vss  rppd  w=4u  l=4.55u  b=0
XRP06_2  strp6   strp5   vss  rppd  w=4u  l=4.55u  b=0
XRP06_3  strp6   strp5   vss  rppd  w=4u  l=4.55u  b=0
XRP07_0  strp7   strp6   vss  rppd  w=4u  l=4.55u  b=0
XRP07_1  strp7   strp6   vss  rppd  w=4u  l=4.55u  b=0
XRP07_2  strp7   strp6   vss  rppd  w=4u  l=4.55u  b=0
XRP07_3  strp7   strp6   vss  rppd  w=4u  l=4.55u  b=0
XRP08_0  strp8   strp7   vss  rppd  w=4u  l=4.55u  b=0
XRP08_1  strp8   strp7   vss  rppd  w=4u  l=4.55u  b=0
XRP08_2  strp8   strp7   vss  rppd  w=4u  l=4.55u  b=0
XRP08_3  strp8   strp7   vss  rppd  w=4u  l=4.55u  b=0
XRP09_0  strp9   strp8   vss  rppd  w=4u  l=4.55u  b=0
XRP09_1  strp9   strp8   vss  rppd  w=4u  l=4.55u  b=0
XRP09_2  strp9   strp8   vss  rppd  w=4u  l=4.55u  b=0
XRP09_3  strp9   strp8   vss  rppd  w=4u  l=4.55u  b=0
XRP10_0  strp10  strp9   vss  rppd  w=4u  l=4.55u  b=0
XRP10_1  strp10  strp9   vss  rppd  w=4u  l=4.55u  b=0
XRP10_2  strp10  strp9   vss  rppd  w=4u  l=4.55u  b=0
XRP10_3  strp10  strp9   vss  rppd  w=4u  l=4.55u  b=0
XRP11_0  strp11  strp10  vss  rppd  w=4u  l=4.55u  b=0
XRP11_1  strp11  strp10  vss  rppd  w=4u  l=4.55u  b=0
XRP11_2  strp11  strp10  vss  rppd  w=4u  l=4.55u  b=0
XRP11_3  strp11  strp10  vss  rppd  w=4u  l=4.55u  b=0
XRP12_0  strp12  strp11  vss  rppd  w=4u  l=4.55u  b=0
XRP12_1  strp12  strp11  vss  rppd  w=4u  l=4.55u  b=0
XRP12_2  strp12  strp11  vss  rppd  w=4u  l=4.55u  b=0
XRP12_3  strp12  strp11  vss  rppd  w=4u  l=4.55u  b=0
XRP13_0  strp13  strp12  vss  rppd  w=4u  l=4.55u  b=0
XRP13_1  strp13  strp12  vss  rppd  w=4u  l=4.55u  b=0
XRP13_2  strp13  strp12  vss  rppd  w=4u  l=4.55u  b=0
XRP13_3  strp13  strp12  vss  rppd  w=4u  l=4.55u  b=0
XRP14_0  strp14  strp13  vss  rppd  w=4u  l=4.55u  b=0
XRP14_1  strp14  strp13  vss  rppd  w=4u  l=4.55u  b=0
XRP14_2  strp14  strp13  vss  rppd  w=4u  l=4.55u  b=0
XRP14_3  strp14  strp13  vss  rppd  w=4u  l=4.55u  b=0
XRP15_0  strp15  strp14  vss  rppd  w=4u  l=4.55u  b=0
XRP15_1  strp15  strp14  vss  rppd  w=4u  l=4.55u  b=0
XRP15_2  strp15  strp14  vss  rppd  w=4u  l=4.55u  b=0
XRP15_3  strp15  strp14  vss  rppd  w=4u  l=4.55u  b=0
XRP16_0  strp16  strp15  vss  rppd  w=4u  l=4.55u  b=0
XRP16_1  strp16  strp15  vss  rppd  w=4u  l=4.55u  b=0
XRP16_2  strp16  strp15  vss  rppd  w=4u  l=4.55u  b=0
XRP16_3  strp16  strp15  vss  rppd  w=4u  l=4.55u  b=0

* RM, lower half, rows 15 down to 1 of tile R, after the long link
XRP17_0  strp17  strp16  vss  rppd  w=4u  l=4.55u  b=0
XRP17_1  strp17  strp16  vss  rppd  w=4u  l=4.55u  b=0
XRP17_2  strp17  strp16  vss  rppd  w=4u  l=4.55u  b=0
XRP17_3  strp17  strp16  vss  rppd  w=4u  l=4.55u  b=0
XRP18_0  strp18  strp17  vss  rppd  w=4u  l=4.55u  b=0
XRP18_1  strp18  strp17  vss  rppd  w=4u  l=4.55u  b=0
XRP18_2  strp18  strp17  vss  rppd  w=4u  l=4.55u  b=0
XRP18_3  strp18  strp17  vss  rppd  w=4u  l=4.55u  b=0
XRP19_0  strp19  strp18  vss  rppd  w=4u  l=4.55u  b=0
XRP19_1  strp19  strp18  vss  rppd  w=4u  l=4.55u  b=0
XRP19_2  strp19  strp18  vss  rppd  w=4u  l=4.55u  b=0
XRP19_3  strp19  strp18  vss  rppd  w=4u  l=4.55u  b=0
XRP20_0  strp20  strp19  vss  rppd  w=4u  l=4.55u  b=0
XRP20_1  strp20  strp19  vss  rppd  w=4u  l=4.55u  b=0
XRP20_2  strp20  strp19  vss  rppd  w=4u  l=4.55u  b=0
XRP20_3  strp20  strp19  vss  rppd  w=4u  l=4.55u  b=0
XRP21_0  strp21  strp20  vss  rppd  w=4u  l=4.55u  b=0
XRP21_1  strp21  strp20  vss  rppd  w=4u  l=4.55u  b=0
XRP21_2  strp21  strp20  vss  rppd  w=4u  l=4.55u  b=0
XRP21_3  strp21  strp20  vss  rppd  w=4u  l=4.55u  b=0
XRP22_0  strp22  strp21  vss  rppd  w=4u  l=4.55u  b=0
XRP22_1  strp22  strp21  vss  rppd  w=4u  l=4.55u  b=0
XRP22_2  strp22  strp21  vss  rppd  w=4u  l=4.55u  b=0
XRP22_3  strp22  strp21  vss  rppd  w=4u  l=4.55u  b=0
XRP23_0  strp23  strp22  vss  rppd  w=4u  l=4.55u  b=0
XRP23_1  strp23  strp22  vss  rppd  w=4u  l=4.55u  b=0
XRP23_2  strp23  strp22  vss  rppd  w=4u  l=4.55u  b=0
XRP23_3  strp23  strp22  vss  rppd  w=4u  l=4.55u  b=0
XRP24_0  strp24  strp23  vss  rppd  w=4u  l=4.55u  b=0
XRP24_1  strp24  strp23  vss  rppd  w=4u  l=4.55u  b=0
XRP24_2  strp24  strp23  vss  rppd  w=4u  l=4.55u  b=0
XRP24_3  strp24  strp23  vss  rppd  w=4u  l=4.55u  b=0
XRP25_0  strp25  strp24  vss  rppd  w=4u  l=4.55u  b=0
XRP25_1  strp25  strp24  vss  rppd  w=4u  l=4.55u  b=0
XRP25_2  strp25  strp24  vss  rppd  w=4u  l=4.55u  b=0
XRP25_3  strp25  strp24  vss  rppd  w=4u  l=4.55u  b=0
XRP26_0  strp26  strp25  vss  rppd  w=4u  l=4.55u  b=0
XRP26_1  strp26  strp25  vss  rppd  w=4u  l=4.55u  b=0
XRP26_2  strp26  strp25  vss  rppd  w=4u  l=4.55u  b=0
XRP26_3  strp26  strp25  vss  rppd  w=4u  l=4.55u  b=0
XRP27_0  strp27  strp26  vss  rppd  w=4u  l=4.55u  b=0
XRP27_1  strp27  strp26  vss  rppd  w=4u  l=4.55u  b=0
XRP27_2  strp27  strp26  vss  rppd  w=4u  l=4.55u  b=0
XRP27_3  strp27  strp26  vss  rppd  w=4u  l=4.55u  b=0
XRP28_0  strp28  strp27  vss  rppd  w=4u  l=4.55u  b=0
XRP28_1  strp28  strp27  vss  rppd  w=4u  l=4.55u  b=0
XRP28_2  strp28  strp27  vss  rppd  w=4u  l=4.55u  b=0
XRP28_3  strp28  strp27  vss  rppd  w=4u  l=4.55u  b=0
XRP29_0  strp29  strp28  vss  rppd  w=4u  l=4.55u  b=0
XRP29_1  strp29  strp28  vss  rppd  w=4u  l=4.55u  b=0
XRP29_2  strp29  strp28  vss  rppd  w=4u  l=4.55u  b=0
XRP29_3  strp29  strp28  vss  rppd  w=4u  l=4.55u  b=0
XRP30_0  strp30  strp29  vss  rppd  w=4u  l=4.55u  b=0
XRP30_1  strp30  strp29  vss  rppd  w=4u  l=4.55u  b=0
XRP30_2  strp30  strp29  vss  rppd  w=4u  l=4.55u  b=0
XRP30_3  strp30  strp29  vss  rppd  w=4u  l=4.55u  b=0
XRP31_0  outp    strp30  vss  rppd  w=4u  l=4.55u  b=0
XRP31_1  outp    strp30  vss  rppd  w=4u  l=4.55u  b=0
XRP31_2  outp    strp30  vss  rppd  w=4u  l=4.55u  b=0
XRP31_3  outp    strp30  vss  rppd  w=4u  l=4.55u  b=0

* ----------------------------------------------------------------------------
* network n: RL in row 17 of tile R, RM from botn up to outn
* ----------------------------------------------------------------------------

* RL
XRN00_0  botn    agndn   vss  rppd  w=4u  l=4.55u  b=0
XRN00_1  botn    agndn   vss  rppd  w=4u  l=4.55u  b=0
XRN00_2  botn    agndn   vss  rppd  w=4u  l=4.55u  b=0
XRN00_3  botn    agndn   vss  rppd  w=4u  l=4.55u  b=0

* RM, upper half, rows 18 to 33 of tile R
XRN01_0  strn1   botn    vss  rppd  w=4u  l=4.55u  b=0
XRN01_1  strn1   botn    vss  rppd  w=4u  l=4.55u  b=0
XRN01_2  strn1   botn    vss  rppd  w=4u  l=4.55u  b=0
XRN01_3  strn1   botn    vss  rppd  w=4u  l=4.55u  b=0
XRN02_0  strn2   strn1   vss  rppd  w=4u  l=4.55u  b=0
XRN02_1  strn2   strn1   vss  rppd  w=4u  l=4.55u  b=0
XRN02_2  strn2   strn1   vss  rppd  w=4u  l=4.55u  b=0
XRN02_3  strn2   strn1   vss  rppd  w=4u  l=4.55u  b=0
XRN03_0  strn3   strn2   vss  rppd  w=4u  l=4.55u  b=0
XRN03_1  strn3   strn2   vss  rppd  w=4u  l=4.55u  b=0
XRN03_2  strn3   strn2   vss  rppd  w=4u  l=4.55u  b=0
XRN03_3  strn3   strn2   vss  rppd  w=4u  l=4.55u  b=0
XRN04_0  strn4   strn3   vss  rppd  w=4u  l=4.55u  b=0
XRN04_1  strn4   strn3   vss  rppd  w=4u  l=4.55u  b=0
XRN04_2  strn4   strn3   vss  rppd  w=4u  l=4.55u  b=0
XRN04_3  strn4   strn3   vss  rppd  w=4u  l=4.55u  b=0
XRN05_0  strn5   strn4   vss  rppd  w=4u  l=4.55u  b=0
XRN05_1  strn5   strn4   vss  rppd  w=4u  l=4.55u  b=0
XRN05_2  strn5   strn4   vss  rppd  w=4u  l=4.55u  b=0
XRN05_3  strn5   strn4   vss  rppd  w=4u  l=4.55u  b=0
XRN06_0  strn6   strn5   vss  rppd  w=4u  l=4.55u  b=0
XRN06_1  strn6   strn5   vss  rppd  w=4u  l=4.55u  b=0
XRN06_2  strn6   strn5   vss  rppd  w=4u  l=4.55u  b=0
XRN06_3  strn6   strn5   vss  rppd  w=4u  l=4.55u  b=0
XRN07_0  strn7   strn6   vss  rppd  w=4u  l=4.55u  b=0
XRN07_1  strn7   strn6   vss  rppd  w=4u  l=4.55u  b=0
XRN07_2  strn7   strn6   vss  rppd  w=4u  l=4.55u  b=0
XRN07_3  strn7   strn6   vss  rppd  w=4u  l=4.55u  b=0
XRN08_0  strn8   strn7   vss  rppd  w=4u  l=4.55u  b=0
XRN08_1  strn8   strn7   vss  rppd  w=4u  l=4.55u  b=0
XRN08_2  strn8   strn7   vss  rppd  w=4u  l=4.55u  b=0
XRN08_3  strn8   strn7   vss  rppd  w=4u  l=4.55u  b=0
XRN09_0  strn9   strn8   vss  rppd  w=4u  l=4.55u  b=0
XRN09_1  strn9   strn8   vss  rppd  w=4u  l=4.55u  b=0
XRN09_2  strn9   strn8   vss  rppd  w=4u  l=4.55u  b=0
XRN09_3  strn9   strn8   vss  rppd  w=4u  l=4.55u  b=0
XRN10_0  strn10  strn9   vss  rppd  w=4u  l=4.55u  b=0
XRN10_1  strn10  strn9   vss  rppd  w=4u  l=4.55u  b=0
XRN10_2  strn10  strn9   vss  rppd  w=4u  l=4.55u  b=0
XRN10_3  strn10  strn9   vss  rppd  w=4u  l=4.55u  b=0
XRN11_0  strn11  strn10  vss  rppd  w=4u  l=4.55u  b=0
XRN11_1  strn11  strn10  vss  rppd  w=4u  l=4.55u  b=0
XRN11_2  strn11  strn10  vss  rppd  w=4u  l=4.55u  b=0
XRN11_3  strn11  strn10  vss  rppd  w=4u  l=4.55u  b=0
XRN12_0  strn12  strn11  vss  rppd  w=4u  l=4.55u  b=0
XRN12_1  strn12  strn11  vss  rppd  w=4u  l=4.55u  b=0
XRN12_2  strn12  strn11  vss  rppd  w=4u  l=4.55u  b=0
XRN12_3  strn12  strn11  vss  rppd  w=4u  l=4.55u  b=0
XRN13_0  strn13  strn12  vss  rppd  w=4u  l=4.55u  b=0
XRN13_1  strn13  strn12  vss  rppd  w=4u  l=4.55u  b=0
XRN13_2  strn13  strn12  vss  rppd  w=4u  l=4.55u  b=0
XRN13_3  strn13  strn12  vss  rppd  w=4u  l=4.55u  b=0
XRN14_0  strn14  strn13  vss  rppd  w=4u  l=4.55u  b=0
XRN14_1  strn14  strn13  vss  rppd  w=4u  l=4.55u  b=0
XRN14_2  strn14  strn13  vss  rppd  w=4u  l=4.55u  b=0
XRN14_3  strn14  strn13  vss  rppd  w=4u  l=4.55u  b=0
XRN15_0  strn15  strn14  vss  rppd  w=4u  l=4.55u  b=0
XRN15_1  strn15  strn14  vss  rppd  w=4u  l=4.55u  b=0
XRN15_2  strn15  strn14  vss  rppd  w=4u  l=4.55u  b=0
XRN15_3  strn15  strn14  vss  rppd  w=4u  l=4.55u  b=0
XRN16_0  strn16  strn15  vss  rppd  w=4u  l=4.55u  b=0
XRN16_1  strn16  strn15  vss  rppd  w=4u  l=4.55u  b=0
XRN16_2  strn16  strn15  vss  rppd  w=4u  l=4.55u  b=0
XRN16_3  strn16  strn15  vss  rppd  w=4u  l=4.55u  b=0

* RM, lower half, rows 15 down to 1 of tile L, after the long link
XRN17_0  strn17  strn16  vss  rppd  w=4u  l=4.55u  b=0
XRN17_1  strn17  strn16  vss  rppd  w=4u  l=4.55u  b=0
XRN17_2  strn17  strn16  vss  rppd  w=4u  l=4.55u  b=0
XRN17_3  strn17  strn16  vss  rppd  w=4u  l=4.55u  b=0
XRN18_0  strn18  strn17  vss  rppd  w=4u  l=4.55u  b=0
XRN18_1  strn18  strn17  vss  rppd  w=4u  l=4.55u  b=0
XRN18_2  strn18  strn17  vss  rppd  w=4u  l=4.55u  b=0
XRN18_3  strn18  strn17  vss  rppd  w=4u  l=4.55u  b=0
XRN19_0  strn19  strn18  vss  rppd  w=4u  l=4.55u  b=0
XRN19_1  strn19  strn18  vss  rppd  w=4u  l=4.55u  b=0
XRN19_2  strn19  strn18  vss  rppd  w=4u  l=4.55u  b=0
XRN19_3  strn19  strn18  vss  rppd  w=4u  l=4.55u  b=0
XRN20_0  strn20  strn19  vss  rppd  w=4u  l=4.55u  b=0
XRN20_1  strn20  strn19  vss  rppd  w=4u  l=4.55u  b=0
XRN20_2  strn20  strn19  vss  rppd  w=4u  l=4.55u  b=0
XRN20_3  strn20  strn19  vss  rppd  w=4u  l=4.55u  b=0
XRN21_0  strn21  strn20  vss  rppd  w=4u  l=4.55u  b=0
XRN21_1  strn21  strn20  vss  rppd  w=4u  l=4.55u  b=0
XRN21_2  strn21  strn20  vss  rppd  w=4u  l=4.55u  b=0
XRN21_3  strn21  strn20  vss  rppd  w=4u  l=4.55u  b=0
XRN22_0  strn22  strn21  vss  rppd  w=4u  l=4.55u  b=0
XRN22_1  strn22  strn21  vss  rppd  w=4u  l=4.55u  b=0
XRN22_2  strn22  strn21  vss  rppd  w=4u  l=4.55u  b=0
XRN22_3  strn22  strn21  vss  rppd  w=4u  l=4.55u  b=0
XRN23_0  strn23  strn22  vss  rppd  w=4u  l=4.55u  b=0
XRN23_1  strn23  strn22  vss  rppd  w=4u  l=4.55u  b=0
XRN23_2  strn23  strn22  vss  rppd  w=4u  l=4.55u  b=0
XRN23_3  strn23  strn22  vss  rppd  w=4u  l=4.55u  b=0
XRN24_0  strn24  strn23  vss  rppd  w=4u  l=4.55u  b=0
XRN24_1  strn24  strn23  vss  rppd  w=4u  l=4.55u  b=0
XRN24_2  strn24  strn23  vss  rppd  w=4u  l=4.55u  b=0
XRN24_3  strn24  strn23  vss  rppd  w=4u  l=4.55u  b=0
XRN25_0  strn25  strn24  vss  rppd  w=4u  l=4.55u  b=0
XRN25_1  strn25  strn24  vss  rppd  w=4u  l=4.55u  b=0
XRN25_2  strn25  strn24  vss  rppd  w=4u  l=4.55u  b=0
XRN25_3  strn25  strn24  vss  rppd  w=4u  l=4.55u  b=0
XRN26_0  strn26  strn25  vss  rppd  w=4u  l=4.55u  b=0
XRN26_1  strn26  strn25  vss  rppd  w=4u  l=4.55u  b=0
XRN26_2  strn26  strn25  vss  rppd  w=4u  l=4.55u  b=0
XRN26_3  strn26  strn25  vss  rppd  w=4u  l=4.55u  b=0
XRN27_0  strn27  strn26  vss  rppd  w=4u  l=4.55u  b=0
XRN27_1  strn27  strn26  vss  rppd  w=4u  l=4.55u  b=0
XRN27_2  strn27  strn26  vss  rppd  w=4u  l=4.55u  b=0
XRN27_3  strn27  strn26  vss  rppd  w=4u  l=4.55u  b=0
XRN28_0  strn28  strn27  vss  rppd  w=4u  l=4.55u  b=0
XRN28_1  strn28  strn27  vss  rppd  w=4u  l=4.55u  b=0
XRN28_2  strn28  strn27  vss  rppd  w=4u  l=4.55u  b=0
XRN28_3  strn28  strn27  vss  rppd  w=4u  l=4.55u  b=0
XRN29_0  strn29  strn28  vss  rppd  w=4u  l=4.55u  b=0
XRN29_1  strn29  strn28  vss  rppd  w=4u  l=4.55u  b=0
XRN29_2  strn29  strn28  vss  rppd  w=4u  l=4.55u  b=0
XRN29_3  strn29  strn28  vss  rppd  w=4u  l=4.55u  b=0
XRN30_0  strn30  strn29  vss  rppd  w=4u  l=4.55u  b=0
XRN30_1  strn30  strn29  vss  rppd  w=4u  l=4.55u  b=0
XRN30_2  strn30  strn29  vss  rppd  w=4u  l=4.55u  b=0
XRN30_3  strn30  strn29  vss  rppd  w=4u  l=4.55u  b=0
XRN31_0  outn    strn30  vss  rppd  w=4u  l=4.55u  b=0
XRN31_1  outn    strn30  vss  rppd  w=4u  l=4.55u  b=0
XRN31_2  outn    strn30  vss  rppd  w=4u  l=4.55u  b=0
XRN31_3  outn    strn30  vss  rppd  w=4u  l=4.55u  b=0

* ----------------------------------------------------------------------------
* network dummies, each with both ends on one net
* ----------------------------------------------------------------------------

* columns 0 and 9 and rows 0 and 34, on vss
XRD00_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD00_1  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD00_2  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD00_3  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD00_4  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD00_5  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD00_6  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD00_7  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD00_8  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD00_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD01_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD01_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD02_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD02_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD03_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD03_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD04_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD04_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD05_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD05_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD06_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD06_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD07_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD07_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD08_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD08_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD09_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD09_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD10_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD10_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD11_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD11_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD12_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD12_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD13_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD13_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD14_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD14_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD15_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD15_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD16_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD17_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD17_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD18_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD18_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD19_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD19_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD20_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD20_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD21_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD21_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD22_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD22_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD23_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD23_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD24_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD24_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD25_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD25_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD26_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD26_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD27_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD27_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD28_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD28_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD29_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD29_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD30_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD30_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD31_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD31_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD32_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD32_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD33_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD33_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD34_0  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD34_1  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD34_2  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD34_3  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD34_4  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD34_5  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD34_6  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD34_7  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD34_8  vss     vss     vss  rppd  w=4u  l=4.55u  b=0
XRD34_9  vss     vss     vss  rppd  w=4u  l=4.55u  b=0

* row 16 under RL of p, part of its return
XRD16_1  agndp   agndp   vss  rppd  w=4u  l=4.55u  b=0
XRD16_2  agndp   agndp   vss  rppd  w=4u  l=4.55u  b=0
XRD16_3  agndp   agndp   vss  rppd  w=4u  l=4.55u  b=0
XRD16_4  agndp   agndp   vss  rppd  w=4u  l=4.55u  b=0

* row 16 under RL of n and column 9 beside it, part of its return
XRD16_5  agndn   agndn   vss  rppd  w=4u  l=4.55u  b=0
XRD16_6  agndn   agndn   vss  rppd  w=4u  l=4.55u  b=0
XRD16_7  agndn   agndn   vss  rppd  w=4u  l=4.55u  b=0
XRD16_8  agndn   agndn   vss  rppd  w=4u  l=4.55u  b=0
XRD16_9  agndn   agndn   vss  rppd  w=4u  l=4.55u  b=0

.ends
