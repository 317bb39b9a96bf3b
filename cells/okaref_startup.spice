* ----------------------------------------------------------------------------
* okaref_startup.spice: VDDD-valid detector, reference hold and injector
* ----------------------------------------------------------------------------
.subckt okaref_startup vdd vddd vss vbp vbc va hold

* ----------------------------------------------------------------------------
* VDDD-valid detector
* ----------------------------------------------------------------------------

* replica of a shifter with its input on VDDD
XMV1      nbv    vddd   vss    vss  sg13_hv_nmos  w=3u    l=0.45u  as=0.90p ad=0.90p ps=6.6u  pd=6.6u   $ half the shifter's pull-down, so it trips after any shifter can resolve
XMV2      nav    nbv    vdd    vdd  sg13_hv_pmos  w=0.5u  l=1u     as=0.15p ad=0.15p ps=1.6u  pd=1.6u
XMV3      nbv    nav    vdd    vdd  sg13_hv_pmos  w=0.5u  l=1u     as=0.15p ad=0.15p ps=1.6u  pd=1.6u

* power-on state
* nbv is coupled to VDD and nav to ground, and a weak leak keeps nav low while
* VDD is up and VDDD is not, so the latch always starts in the not-valid state.
XCV1      nbv    vdd    cap_cmim      w=5u    l=5u
XCV2      nav    vss    cap_cmim      w=5u    l=5u
XMV4      nav    vdd    vss    vss  sg13_hv_nmos  w=0.5u  l=40u    as=0.15p ad=0.15p ps=1.6u  pd=1.6u   $ about 0.3 uA, far below what XMV2 gives when set

* hold to the shifters
XMH1      hold   nav    vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  as=0.15p ad=0.15p ps=1.6u  pd=1.6u
XMH2      hold   nav    vdd    vdd  sg13_hv_pmos  w=2u    l=0.45u  as=0.60p ad=0.60p ps=4.6u  pd=4.6u

* ----------------------------------------------------------------------------
* Enable, delayed after the hold is released
* ----------------------------------------------------------------------------

* The slow rise of late gives the shifters 50 to 100 ns at slow to settle
* before the reference may start. They resolve within 3 ns of the release.
XME1      late   hold   vdd    vdd  sg13_hv_pmos  w=0.5u  l=20u    as=0.15p ad=0.15p ps=1.6u  pd=1.6u
XME2      late   hold   vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  as=0.15p ad=0.15p ps=1.6u  pd=1.6u
XCE       late   vss    cap_cmim      w=6u    l=6u
XME3      enb    late   vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  as=0.15p ad=0.15p ps=1.6u  pd=1.6u
XME4      enb    late   vdd    vdd  sg13_hv_pmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u  pd=2.6u
XME5      en     enb    vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  as=0.15p ad=0.15p ps=1.6u  pd=1.6u
XME6      en     enb    vdd    vdd  sg13_hv_pmos  w=0.5u  l=10u    as=0.15p ad=0.15p ps=1.6u  pd=1.6u   $ slow rise, so vbc, the injector and the vbc pull-down do not all switch in one nanosecond

* reference hold
* vbc at VDD turns every cascode off, so no branch conducts whatever the
* amplifier does with vbp. Its only opponent is the 0.5 uA leak of the bias.
XMOFF     vbc    en     vdd    vdd  sg13_hv_pmos  w=2u    l=0.45u  as=0.60p ad=0.60p ps=4.6u  pd=4.6u

* ----------------------------------------------------------------------------
* Injector
* ----------------------------------------------------------------------------

* replica of the unit stack
XMRL      mr     vbp    vdd    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u  pd=8.6u
XMRH      nr     vbp    mr     vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u  pd=8.6u
XMRC      det    vbc    nr     vdd  sg13_hv_pmos  w=8u    l=1u     as=2.40p ad=2.40p ps=16.6u pd=16.6u

* detector load, about 146 kOhm while the injector runs, 183 kOhm once released
* The fifth segment is shorted while the injector runs and opens about
* 30 ns after the release, so det steps up by a quarter and the injector
* comes back only if the replica current falls below about 0.6 of its final
* value. Without it the release sat on the operating point: when vbc rose
* after the release the replica current fell by about 4 %, det fell back
* across the threshold and the injector cycled (Design failures, entry 40).
XRD0      det    rd1    vss    rppd          w=0.5u  l=70u    b=0   $ 0.75 x 6.4 uA lifts det to the NMOS threshold
XRD1      rd1    rd2    vss    rppd          w=0.5u  l=70u    b=0
XRD2      rd2    rd3    vss    rppd          w=0.5u  l=70u    b=0
XRD3      rd3    rd4    vss    rppd          w=0.5u  l=70u    b=0
XRD4      rd4    vss    vss    rppd          w=0.5u  l=70u    b=0   $ hysteresis segment
XMRS      rd4    hs     vss    vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u  pd=2.6u   $ a few kOhm on, small beside the 37 kOhm segment

* release detector
XMN1      inject det    vss    vss  sg13_hv_nmos  w=2u    l=1u     as=0.60p ad=0.60p ps=4.6u  pd=4.6u
XMP1      inject vss    vdd    vdd  sg13_hv_pmos  w=0.5u  l=40u    as=0.15p ad=0.15p ps=1.6u  pd=1.6u   $ about 0.3 uA pull-up

* injector gate, on while enabled and not yet released
XMP2      gi     inject vdd    vdd  sg13_hv_pmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u  pd=2.6u
XMP3      gi     en     vdd    vdd  sg13_hv_pmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u  pd=2.6u
XMN2      gi     inject gn     vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u  pd=2.6u
XMN3      gn     en     vss    vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u  pd=2.6u

* cascode release
* While the injector runs, XMK drags vbc down from VDD, so the cascodes
* conduct within a few hundred ns of the enable instead of waiting on the leak.
XMK1      injecting gi  vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  as=0.15p ad=0.15p ps=1.6u  pd=1.6u
XMK2      injecting gi  vdd    vdd  sg13_hv_pmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u  pd=2.6u
XMK       vbc    injecting vss vss  sg13_hv_nmos  w=0.5u  l=4u     as=0.15p ad=0.15p ps=1.6u  pd=1.6u   $ vbc sits near 0.1 V at slow while it is on

* hysteresis switch gate
* hs rises with the injector gate's fall and falls about 30 ns after its rise
* (tt sample 1), once the gate has switched, so the hysteresis does not feed
* back into the release. hs is low in the released state, so a low guess of
* it in an operating point only leaves the segment open (Design failures,
* entry 43).
XMQ1      hs     gi     vdd    vdd  sg13_hv_pmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u  pd=2.6u
XMQ2      hs     gi     vss    vss  sg13_hv_nmos  w=0.5u  l=10u    as=0.15p ad=0.15p ps=1.6u  pd=1.6u   $ weak, so hs lags the gate
XCQ       hs     vss    cap_cmim      w=10u   l=10u   $ 0.15 pF

* injector
XMPI      va     gi     vdd    vdd  sg13_hv_pmos  w=1u    l=10u    as=0.30p ad=0.30p ps=2.6u  pd=2.6u   $ about 8 uA into va while held on

.ends okaref_startup
