* ----------------------------------------------------------------------------
* okaref_startup.spice: start-up injector into va, replica release
* ----------------------------------------------------------------------------
.subckt okaref_startup vdd vss vbp vbc va

* replica of the unit stack
XMRL      mr     vbp    vdd    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u  pd=8.6u
XMRH      nr     vbp    mr     vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u  pd=8.6u
XMRC      det    vbc    nr     vdd  sg13_hv_pmos  w=8u    l=1u     as=2.40p ad=2.40p ps=16.6u pd=16.6u

* detector load, about 150 kOhm
XRD0      det    rd1    vss    rppd          w=0.5u  l=70u    b=0   $ 0.75 x 6.4 uA lifts det to the NMOS threshold
XRD1      rd1    rd2    vss    rppd          w=0.5u  l=70u    b=0
XRD2      rd2    rd3    vss    rppd          w=0.5u  l=70u    b=0
XRD3      rd3    vss    vss    rppd          w=0.5u  l=70u    b=0

* release detector
XMN1      hold   det    vss    vss  sg13_hv_nmos  w=2u    l=1u     as=0.60p ad=0.60p ps=4.6u  pd=4.6u
XMP1      hold   vss    vdd    vdd  sg13_hv_pmos  w=0.5u  l=40u    as=0.15p ad=0.15p ps=1.6u  pd=1.6u   $ about 0.3 uA pull-up

* injector gate
XMP2      gi     hold   vdd    vdd  sg13_hv_pmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u  pd=2.6u
XMN2      gi     hold   vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  as=0.15p ad=0.15p ps=1.6u  pd=1.6u

* injector
XMPI      va     gi     vdd    vdd  sg13_hv_pmos  w=1u    l=10u    as=0.30p ad=0.30p ps=2.6u  pd=2.6u   $ about 8 uA into va while held on

.ends okaref_startup
