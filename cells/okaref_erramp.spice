* ----------------------------------------------------------------------------
* okaref_erramp.spice: Banba loop error amplifier
* ----------------------------------------------------------------------------
.subckt okaref_erramp vdd vss inp inn out

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* start-up
* XMS2 holds start high while the reference is dead, so XMS1 pulls current
* from pbias into nbias. XMS3 grounds start once nbias is up (0.8 uA static).
XMS1  pbias  start  nbias  vss  sg13_hv_nmos  w=1u    l=1u   as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u
XMS2  start  vss    vdd    vdd  sg13_hv_pmos  w=0.45u l=50u  as=0.135p ad=0.135p ps=1.5u   pd=1.5u
XMS3  start  nbias  vss    vss  sg13_hv_nmos  w=20u   l=2u   as=6p     ad=6p     ps=40.6u  pd=40.6u

* current reference, about 5 uA a branch, PTAT
XMB1  nbias  nbias  vss    vss  sg13_hv_nmos  w=20u   l=2u   as=6p     ad=6p     ps=40.6u  pd=40.6u
XMB2a pbias  nbias  nsrc   vss  sg13_hv_nmos  w=20u   l=2u   as=6p     ad=6p     ps=40.6u  pd=40.6u   $ 4:1 against XMB1
XMB2b pbias  nbias  nsrc   vss  sg13_hv_nmos  w=20u   l=2u   as=6p     ad=6p     ps=40.6u  pd=40.6u
XMB2c pbias  nbias  nsrc   vss  sg13_hv_nmos  w=20u   l=2u   as=6p     ad=6p     ps=40.6u  pd=40.6u
XMB2d pbias  nbias  nsrc   vss  sg13_hv_nmos  w=20u   l=2u   as=6p     ad=6p     ps=40.6u  pd=40.6u
XMB3  pbias  pbias  vdd    vdd  sg13_hv_pmos  w=8u    l=8u   as=2.4p   ad=2.4p   ps=16.6u  pd=16.6u
XMB4  nbias  pbias  vdd    vdd  sg13_hv_pmos  w=8u    l=8u   as=2.4p   ad=2.4p   ps=16.6u  pd=16.6u

* reference resistor, 40 segments
XRB1  nsrc   r1     vss    rppd  w=4u l=4.55u b=0
XRB2  r1     r2     vss    rppd  w=4u l=4.55u b=0
XRB3  r2     r3     vss    rppd  w=4u l=4.55u b=0
XRB4  r3     r4     vss    rppd  w=4u l=4.55u b=0
XRB5  r4     r5     vss    rppd  w=4u l=4.55u b=0
XRB6  r5     r6     vss    rppd  w=4u l=4.55u b=0
XRB7  r6     r7     vss    rppd  w=4u l=4.55u b=0
XRB8  r7     r8     vss    rppd  w=4u l=4.55u b=0
XRB9  r8     r9     vss    rppd  w=4u l=4.55u b=0
XRB10 r9     r10    vss    rppd  w=4u l=4.55u b=0
XRB11 r10    r11    vss    rppd  w=4u l=4.55u b=0
XRB12 r11    r12    vss    rppd  w=4u l=4.55u b=0
XRB13 r12    r13    vss    rppd  w=4u l=4.55u b=0
XRB14 r13    r14    vss    rppd  w=4u l=4.55u b=0
XRB15 r14    r15    vss    rppd  w=4u l=4.55u b=0
XRB16 r15    r16    vss    rppd  w=4u l=4.55u b=0
XRB17 r16    r17    vss    rppd  w=4u l=4.55u b=0
XRB18 r17    r18    vss    rppd  w=4u l=4.55u b=0
XRB19 r18    r19    vss    rppd  w=4u l=4.55u b=0
XRB20 r19    r20    vss    rppd  w=4u l=4.55u b=0
XRB21 r20    r21    vss    rppd  w=4u l=4.55u b=0
XRB22 r21    r22    vss    rppd  w=4u l=4.55u b=0
XRB23 r22    r23    vss    rppd  w=4u l=4.55u b=0
XRB24 r23    r24    vss    rppd  w=4u l=4.55u b=0
XRB25 r24    r25    vss    rppd  w=4u l=4.55u b=0
XRB26 r25    r26    vss    rppd  w=4u l=4.55u b=0
XRB27 r26    r27    vss    rppd  w=4u l=4.55u b=0
XRB28 r27    r28    vss    rppd  w=4u l=4.55u b=0
XRB29 r28    r29    vss    rppd  w=4u l=4.55u b=0
XRB30 r29    r30    vss    rppd  w=4u l=4.55u b=0
XRB31 r30    r31    vss    rppd  w=4u l=4.55u b=0
XRB32 r31    r32    vss    rppd  w=4u l=4.55u b=0
XRB33 r32    r33    vss    rppd  w=4u l=4.55u b=0
XRB34 r33    r34    vss    rppd  w=4u l=4.55u b=0
XRB35 r34    r35    vss    rppd  w=4u l=4.55u b=0
XRB36 r35    r36    vss    rppd  w=4u l=4.55u b=0
XRB37 r36    r37    vss    rppd  w=4u l=4.55u b=0
XRB38 r37    r38    vss    rppd  w=4u l=4.55u b=0
XRB39 r38    r39    vss    rppd  w=4u l=4.55u b=0
XRB40 r39    vss    vss    rppd  w=4u l=4.55u b=0

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------

* tail
XMT   tail   pbias  vdd    vdd  sg13_hv_pmos  w=8u    l=8u   as=2.4p   ad=2.4p   ps=16.6u  pd=16.6u

* input pair, own n-well with bulk on tail
XM1   mir    inn    tail   tail sg13_hv_pmos  w=60u   l=5u   as=18p    ad=18p    ps=120.6u pd=120.6u
XM2   first  inp    tail   tail sg13_hv_pmos  w=60u   l=5u   as=18p    ad=18p    ps=120.6u pd=120.6u

* load mirror
XM3   mir    mir    vss    vss  sg13_hv_nmos  w=10u   l=20u  as=3p     ad=3p     ps=20.6u  pd=20.6u
XM4   first  mir    vss    vss  sg13_hv_nmos  w=10u   l=20u  as=3p     ad=3p     ps=20.6u  pd=20.6u   $ long, so low gm and a small share of offset

* output stage
XM6   out    first  vss    vss  sg13_hv_nmos  w=32u   l=4u   as=9.6p   ad=9.6p   ps=64.6u  pd=64.6u   $ Vgs equals that of XM3, no systematic offset
XM7   out    pbias  vdd    vdd  sg13_hv_pmos  w=64u   l=8u   as=19.2p  ad=19.2p  ps=128.6u pd=128.6u  $ 8 x tail, 40 uA

* compensation, 3.7 kOhm nulling resistor and 4.5 pF
XRZ1  first  z1     vss    rppd  w=4u l=4.55u b=0
XRZ2  z1     z2     vss    rppd  w=4u l=4.55u b=0
XRZ3  z2     z3     vss    rppd  w=4u l=4.55u b=0
XRZ4  z3     z4     vss    rppd  w=4u l=4.55u b=0
XRZ5  z4     z5     vss    rppd  w=4u l=4.55u b=0
XRZ6  z5     z6     vss    rppd  w=4u l=4.55u b=0
XRZ7  z6     z7     vss    rppd  w=4u l=4.55u b=0
XRZ8  z7     z8     vss    rppd  w=4u l=4.55u b=0
XRZ9  z8     z9     vss    rppd  w=4u l=4.55u b=0
XRZ10 z9     z10    vss    rppd  w=4u l=4.55u b=0
XRZ11 z10    z11    vss    rppd  w=4u l=4.55u b=0
XRZ12 z11    comp   vss    rppd  w=4u l=4.55u b=0
XCC   comp   out    cap_cmim  w=55u l=55u

.ends okaref_erramp
