* ----------------------------------------------------------------------------
* okaref_unit.spice: cascoded unit current source with steering switch
* ----------------------------------------------------------------------------
.subckt okaref_unit vdd vss vbp vbc sel outp outn

* source pair
XMP1  src    vbp    vdd    vdd  sg13_hv_pmos  w=4u    l=10u   as=1.2p   ad=1.2p   ps=8.6u   pd=8.6u
XMP2  casc   vbp    src    vdd  sg13_hv_pmos  w=4u    l=10u   as=1.2p   ad=1.2p   ps=8.6u   pd=8.6u

* cascode
XMP3  drain  vbc    casc   vdd  sg13_hv_pmos  w=8u    l=1u    as=2.4p   ad=2.4p   ps=16.6u  pd=16.6u  $ wide, so the back-biased device leaves the source pair its headroom at ss

* select inverter
XMN4  selb   sel    vss    vss  sg13_hv_nmos  w=0.3u  l=0.45u as=0.09p  ad=0.09p  ps=1.2u   pd=1.2u
XMP4  selb   sel    vdd    vdd  sg13_hv_pmos  w=0.6u  l=0.45u as=0.18p  ad=0.18p  ps=1.8u   pd=1.8u

* gate drivers, fast rise and slow fall
* The pull-downs are long on purpose. The gate that turns on rises before the
* other one falls, so the drain always has a path on both edges.
XMN5  gatep  selb   vss    vss  sg13_hv_nmos  w=0.3u  l=3u    as=0.09p  ad=0.09p  ps=1.2u   pd=1.2u
XMP5  gatep  selb   vdd    vdd  sg13_hv_pmos  w=1u    l=0.45u as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u
XMN6  gaten  sel    vss    vss  sg13_hv_nmos  w=0.3u  l=3u    as=0.09p  ad=0.09p  ps=1.2u   pd=1.2u
XMP6  gaten  sel    vdd    vdd  sg13_hv_pmos  w=1u    l=0.45u as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u

* steering switches
XMN7  drain  gatep  outp   vss  sg13_hv_nmos  w=0.5u  l=0.45u as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u
XMP7  drain  gaten  outp   vdd  sg13_hv_pmos  w=0.3u  l=0.45u as=0.09p  ad=0.09p  ps=1.2u   pd=1.2u
XMN8  drain  gaten  outn   vss  sg13_hv_nmos  w=0.5u  l=0.45u as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u
XMP8  drain  gatep  outn   vdd  sg13_hv_pmos  w=0.3u  l=0.45u as=0.09p  ad=0.09p  ps=1.2u   pd=1.2u

.ends
