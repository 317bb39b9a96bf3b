* ----------------------------------------------------------------------------
* okaref_levelshift.spice: VDDD to VDD level shifter
* ----------------------------------------------------------------------------
.subckt okaref_levelshift vdd vddd vss in out hold

* input inverter
XMN1  inb   in    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u
XMP1  inb   in    vddd  vddd  sg13_lv_pmos  w=1u    l=0.13u  as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u

* pull-down pair
XMN2  nb    in    vss   vss   sg13_hv_nmos  w=6u    l=0.45u  as=1.8p   ad=1.8p   ps=12.6u  pd=12.6u  $ about 4x the pull-up current at VDDD 1.08 V, ss, -40 C
XMN3  na    inb   vss   vss   sg13_hv_nmos  w=6u    l=0.45u  as=1.8p   ad=1.8p   ps=12.6u  pd=12.6u

* cross-coupled pull-up
XMP2  na    nb    vdd   vdd   sg13_hv_pmos  w=0.5u  l=1u     as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u   $ long and narrow to lose the fight at VDD 3.6 V
XMP3  nb    na    vdd   vdd   sg13_hv_pmos  w=0.5u  l=1u     as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u

* power-up hold
* hold is high until VDDD is valid and keeps na, and so out, low. It must beat
* XMP2 fully on at VDD 3.6 V, which it does about twentyfold.
XMN6  na    hold  vss   vss   sg13_hv_nmos  w=1u    l=0.45u  as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u

* output buffer
XMN4  mid   na    vss   vss   sg13_hv_nmos  w=0.5u  l=0.45u  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u
XMP4  mid   na    vdd   vdd   sg13_hv_pmos  w=1u    l=0.45u  as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u
XMN5  out   mid   vss   vss   sg13_hv_nmos  w=2u    l=0.45u  as=0.6p   ad=0.6p   ps=4.6u   pd=4.6u
XMP5  out   mid   vdd   vdd   sg13_hv_pmos  w=4u    l=0.45u  as=1.2p   ad=1.2p   ps=8.6u   pd=8.6u

.ends okaref_levelshift
