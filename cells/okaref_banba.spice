* ----------------------------------------------------------------------------
* okaref_banba.spice: Banba core, npn pair, trimmed resistors, mirrors
* ----------------------------------------------------------------------------
.subckt okaref_banba vdd vss vbp vbc va vb t0_0 t0_1 t0_2 t0_3 t12_0 t12_1 t12_2 t12_3 t12_4

* mirror to va, five unit stacks
XMA0L     ma0    vbp    vdd    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u   $ same stack as okaref_unit, so IBG = 5 Iu
XMA0H     na0    vbp    ma0    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMA0C     va     vbc    na0    vdd  sg13_hv_pmos  w=8u    l=1u     as=2.40p ad=2.40p ps=16.6u pd=16.6u
XMA1L     ma1    vbp    vdd    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMA1H     na1    vbp    ma1    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMA1C     va     vbc    na1    vdd  sg13_hv_pmos  w=8u    l=1u     as=2.40p ad=2.40p ps=16.6u pd=16.6u
XMA2L     ma2    vbp    vdd    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMA2H     na2    vbp    ma2    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMA2C     va     vbc    na2    vdd  sg13_hv_pmos  w=8u    l=1u     as=2.40p ad=2.40p ps=16.6u pd=16.6u
XMA3L     ma3    vbp    vdd    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMA3H     na3    vbp    ma3    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMA3C     va     vbc    na3    vdd  sg13_hv_pmos  w=8u    l=1u     as=2.40p ad=2.40p ps=16.6u pd=16.6u
XMA4L     ma4    vbp    vdd    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMA4H     na4    vbp    ma4    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMA4C     va     vbc    na4    vdd  sg13_hv_pmos  w=8u    l=1u     as=2.40p ad=2.40p ps=16.6u pd=16.6u

* mirror to x, five unit stacks
XMB0L     mb0    vbp    vdd    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMB0H     nb0    vbp    mb0    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMB0C     x      vbc    nb0    vdd  sg13_hv_pmos  w=8u    l=1u     as=2.40p ad=2.40p ps=16.6u pd=16.6u
XMB1L     mb1    vbp    vdd    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMB1H     nb1    vbp    mb1    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMB1C     x      vbc    nb1    vdd  sg13_hv_pmos  w=8u    l=1u     as=2.40p ad=2.40p ps=16.6u pd=16.6u
XMB2L     mb2    vbp    vdd    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMB2H     nb2    vbp    mb2    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMB2C     x      vbc    nb2    vdd  sg13_hv_pmos  w=8u    l=1u     as=2.40p ad=2.40p ps=16.6u pd=16.6u
XMB3L     mb3    vbp    vdd    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMB3H     nb3    vbp    mb3    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMB3C     x      vbc    nb3    vdd  sg13_hv_pmos  w=8u    l=1u     as=2.40p ad=2.40p ps=16.6u pd=16.6u
XMB4L     mb4    vbp    vdd    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMB4H     nb4    vbp    mb4    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMB4C     x      vbc    nb4    vdd  sg13_hv_pmos  w=8u    l=1u     as=2.40p ad=2.40p ps=16.6u pd=16.6u

* cascode bias
XMC0L     mc0    vbp    vdd    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u   $ one more unit stack feeds the sink
XMC0H     nc0    vbp    mc0    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMC0C     nsink  vbc    nc0    vdd  sg13_hv_pmos  w=8u    l=1u     as=2.40p ad=2.40p ps=16.6u pd=16.6u
XMN0      nsink  nsink  vss    vss  sg13_hv_nmos  w=8u    l=4u     as=2.40p ad=2.40p ps=16.6u pd=16.6u
XMN1      vbc    nsink  vss    vss  sg13_hv_nmos  w=8u    l=4u     as=2.40p ad=2.40p ps=16.6u pd=16.6u   $ wide and slow, so it sinks 6.4 uA at vbc = 0.3 V
XMN2      vbc    vdd    vss    vss  sg13_hv_nmos  w=0.5u  l=40u    as=0.15p ad=0.15p ps=1.6u pd=1.6u   $ leak of about 0.5 uA, so vbc is low before the loop runs
XMD1      d1     vbc    vdd    vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u   $ three unit devices in series, so the stack keeps 1.2 V
XMD2      d2     vbc    d1     vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u
XMD3      vbc    vbc    d2     vdd  sg13_hv_pmos  w=4u    l=10u    as=1.20p ad=1.20p ps=8.6u pd=8.6u

* Q1, eight npn13G2
XQA0    va     va     vss    vss  npn13G2       Nx=1  selft=0
XQA1    va     va     vss    vss  npn13G2       Nx=1  selft=0
XQA2    va     va     vss    vss  npn13G2       Nx=1  selft=0
XQA3    va     va     vss    vss  npn13G2       Nx=1  selft=0
XQA4    va     va     vss    vss  npn13G2       Nx=1  selft=0
XQA5    va     va     vss    vss  npn13G2       Nx=1  selft=0
XQA6    va     va     vss    vss  npn13G2       Nx=1  selft=0
XQA7    va     va     vss    vss  npn13G2       Nx=1  selft=0

* Q2, 64 npn13G2
XQB0    q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB1    q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB2    q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB3    q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB4    q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB5    q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB6    q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB7    q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB8    q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB9    q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB10   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB11   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB12   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB13   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB14   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB15   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB16   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB17   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB18   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB19   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB20   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB21   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB22   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB23   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB24   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB25   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB26   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB27   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB28   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB29   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB30   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB31   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB32   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB33   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB34   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB35   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB36   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB37   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB38   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB39   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB40   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB41   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB42   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB43   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB44   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB45   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB46   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB47   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB48   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB49   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB50   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB51   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB52   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB53   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB54   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB55   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB56   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB57   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB58   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB59   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB60   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB61   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB62   q2     q2     vss    vss  npn13G2       Nx=1  selft=0
XQB63   q2     q2     vss    vss  npn13G2       Nx=1  selft=0

* R0, 13 segments and 1 step from q2 to tap 0
XR0S0     q2     r0s1   vss    rppd          w=4u    l=4.55u  b=0
XR0S1     r0s1   r0s2   vss    rppd          w=4u    l=4.55u  b=0
XR0S2     r0s2   r0s3   vss    rppd          w=4u    l=4.55u  b=0
XR0S3     r0s3   r0s4   vss    rppd          w=4u    l=4.55u  b=0
XR0S4     r0s4   r0s5   vss    rppd          w=4u    l=4.55u  b=0
XR0S5     r0s5   r0s6   vss    rppd          w=4u    l=4.55u  b=0
XR0S6     r0s6   r0s7   vss    rppd          w=4u    l=4.55u  b=0
XR0S7     r0s7   r0s8   vss    rppd          w=4u    l=4.55u  b=0
XR0S8     r0s8   r0s9   vss    rppd          w=4u    l=4.55u  b=0
XR0S9     r0s9   r0s10  vss    rppd          w=4u    l=4.55u  b=0
XR0S10    r0s10  r0s11  vss    rppd          w=4u    l=4.55u  b=0
XR0S11    r0s11  r0s12  vss    rppd          w=4u    l=4.55u  b=0
XR0S12    r0s12  r0p0   vss    rppd          w=4u    l=4.55u  b=0
XR0P0_0   r0p0   tap0   vss    rppd          w=4u    l=4.55u  b=0
XR0P0_1   r0p0   tap0   vss    rppd          w=4u    l=4.55u  b=0
XR0P0_2   r0p0   tap0   vss    rppd          w=4u    l=4.55u  b=0

* R0 trim, 15 steps of three parallel segments, tap 15 is x
XR0T0_0   tap0   tap1   vss    rppd          w=4u    l=4.55u  b=0
XR0T0_1   tap0   tap1   vss    rppd          w=4u    l=4.55u  b=0
XR0T0_2   tap0   tap1   vss    rppd          w=4u    l=4.55u  b=0
XR0T1_0   tap1   tap2   vss    rppd          w=4u    l=4.55u  b=0
XR0T1_1   tap1   tap2   vss    rppd          w=4u    l=4.55u  b=0
XR0T1_2   tap1   tap2   vss    rppd          w=4u    l=4.55u  b=0
XR0T2_0   tap2   tap3   vss    rppd          w=4u    l=4.55u  b=0
XR0T2_1   tap2   tap3   vss    rppd          w=4u    l=4.55u  b=0
XR0T2_2   tap2   tap3   vss    rppd          w=4u    l=4.55u  b=0
XR0T3_0   tap3   tap4   vss    rppd          w=4u    l=4.55u  b=0
XR0T3_1   tap3   tap4   vss    rppd          w=4u    l=4.55u  b=0
XR0T3_2   tap3   tap4   vss    rppd          w=4u    l=4.55u  b=0
XR0T4_0   tap4   tap5   vss    rppd          w=4u    l=4.55u  b=0
XR0T4_1   tap4   tap5   vss    rppd          w=4u    l=4.55u  b=0
XR0T4_2   tap4   tap5   vss    rppd          w=4u    l=4.55u  b=0
XR0T5_0   tap5   tap6   vss    rppd          w=4u    l=4.55u  b=0
XR0T5_1   tap5   tap6   vss    rppd          w=4u    l=4.55u  b=0
XR0T5_2   tap5   tap6   vss    rppd          w=4u    l=4.55u  b=0
XR0T6_0   tap6   tap7   vss    rppd          w=4u    l=4.55u  b=0
XR0T6_1   tap6   tap7   vss    rppd          w=4u    l=4.55u  b=0
XR0T6_2   tap6   tap7   vss    rppd          w=4u    l=4.55u  b=0
XR0T7_0   tap7   tap8   vss    rppd          w=4u    l=4.55u  b=0
XR0T7_1   tap7   tap8   vss    rppd          w=4u    l=4.55u  b=0
XR0T7_2   tap7   tap8   vss    rppd          w=4u    l=4.55u  b=0
XR0T8_0   tap8   tap9   vss    rppd          w=4u    l=4.55u  b=0
XR0T8_1   tap8   tap9   vss    rppd          w=4u    l=4.55u  b=0
XR0T8_2   tap8   tap9   vss    rppd          w=4u    l=4.55u  b=0
XR0T9_0   tap9   tap10  vss    rppd          w=4u    l=4.55u  b=0
XR0T9_1   tap9   tap10  vss    rppd          w=4u    l=4.55u  b=0
XR0T9_2   tap9   tap10  vss    rppd          w=4u    l=4.55u  b=0
XR0T10_0  tap10  tap11  vss    rppd          w=4u    l=4.55u  b=0
XR0T10_1  tap10  tap11  vss    rppd          w=4u    l=4.55u  b=0
XR0T10_2  tap10  tap11  vss    rppd          w=4u    l=4.55u  b=0
XR0T11_0  tap11  tap12  vss    rppd          w=4u    l=4.55u  b=0
XR0T11_1  tap11  tap12  vss    rppd          w=4u    l=4.55u  b=0
XR0T11_2  tap11  tap12  vss    rppd          w=4u    l=4.55u  b=0
XR0T12_0  tap12  tap13  vss    rppd          w=4u    l=4.55u  b=0
XR0T12_1  tap12  tap13  vss    rppd          w=4u    l=4.55u  b=0
XR0T12_2  tap12  tap13  vss    rppd          w=4u    l=4.55u  b=0
XR0T13_0  tap13  tap14  vss    rppd          w=4u    l=4.55u  b=0
XR0T13_1  tap13  tap14  vss    rppd          w=4u    l=4.55u  b=0
XR0T13_2  tap13  tap14  vss    rppd          w=4u    l=4.55u  b=0
XR0T14_0  tap14  x      vss    rppd          w=4u    l=4.55u  b=0
XR0T14_1  tap14  x      vss    rppd          w=4u    l=4.55u  b=0
XR0T14_2  tap14  x      vss    rppd          w=4u    l=4.55u  b=0

* tap multiplexer, carries only the amplifier input current
XI0P      t0_0b  t0_0   vdd    vdd  sg13_hv_pmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XI0N      t0_0b  t0_0   vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  as=0.15p ad=0.15p ps=1.6u pd=1.6u
XI1P      t0_1b  t0_1   vdd    vdd  sg13_hv_pmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XI1N      t0_1b  t0_1   vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  as=0.15p ad=0.15p ps=1.6u pd=1.6u
XI2P      t0_2b  t0_2   vdd    vdd  sg13_hv_pmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XI2N      t0_2b  t0_2   vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  as=0.15p ad=0.15p ps=1.6u pd=1.6u
XI3P      t0_3b  t0_3   vdd    vdd  sg13_hv_pmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XI3N      t0_3b  t0_3   vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u  as=0.15p ad=0.15p ps=1.6u pd=1.6u
XS0_0A    tap0   t0_0b  m0_0   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS0_0B    tap1   t0_0   m0_0   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS0_1A    tap2   t0_0b  m0_1   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS0_1B    tap3   t0_0   m0_1   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS0_2A    tap4   t0_0b  m0_2   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS0_2B    tap5   t0_0   m0_2   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS0_3A    tap6   t0_0b  m0_3   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS0_3B    tap7   t0_0   m0_3   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS0_4A    tap8   t0_0b  m0_4   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS0_4B    tap9   t0_0   m0_4   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS0_5A    tap10  t0_0b  m0_5   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS0_5B    tap11  t0_0   m0_5   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS0_6A    tap12  t0_0b  m0_6   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS0_6B    tap13  t0_0   m0_6   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS0_7A    tap14  t0_0b  m0_7   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS0_7B    x      t0_0   m0_7   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS1_0A    m0_0   t0_1b  m1_0   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS1_0B    m0_1   t0_1   m1_0   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS1_1A    m0_2   t0_1b  m1_1   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS1_1B    m0_3   t0_1   m1_1   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS1_2A    m0_4   t0_1b  m1_2   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS1_2B    m0_5   t0_1   m1_2   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS1_3A    m0_6   t0_1b  m1_3   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS1_3B    m0_7   t0_1   m1_3   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS2_0A    m1_0   t0_2b  m2_0   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS2_0B    m1_1   t0_2   m2_0   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS2_1A    m1_2   t0_2b  m2_1   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS2_1B    m1_3   t0_2   m2_1   vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS3_0A    m2_0   t0_3b  vb     vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u
XS3_0B    m2_1   t0_3   vb     vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.30p ad=0.30p ps=2.6u pd=2.6u

* R1, 97 segments, then the trim at the ground end
XR1S0     va     r1s1   vss    rppd          w=4u    l=4.55u  b=0
XR1S1     r1s1   r1s2   vss    rppd          w=4u    l=4.55u  b=0
XR1S2     r1s2   r1s3   vss    rppd          w=4u    l=4.55u  b=0
XR1S3     r1s3   r1s4   vss    rppd          w=4u    l=4.55u  b=0
XR1S4     r1s4   r1s5   vss    rppd          w=4u    l=4.55u  b=0
XR1S5     r1s5   r1s6   vss    rppd          w=4u    l=4.55u  b=0
XR1S6     r1s6   r1s7   vss    rppd          w=4u    l=4.55u  b=0
XR1S7     r1s7   r1s8   vss    rppd          w=4u    l=4.55u  b=0
XR1S8     r1s8   r1s9   vss    rppd          w=4u    l=4.55u  b=0
XR1S9     r1s9   r1s10  vss    rppd          w=4u    l=4.55u  b=0
XR1S10    r1s10  r1s11  vss    rppd          w=4u    l=4.55u  b=0
XR1S11    r1s11  r1s12  vss    rppd          w=4u    l=4.55u  b=0
XR1S12    r1s12  r1s13  vss    rppd          w=4u    l=4.55u  b=0
XR1S13    r1s13  r1s14  vss    rppd          w=4u    l=4.55u  b=0
XR1S14    r1s14  r1s15  vss    rppd          w=4u    l=4.55u  b=0
XR1S15    r1s15  r1s16  vss    rppd          w=4u    l=4.55u  b=0
XR1S16    r1s16  r1s17  vss    rppd          w=4u    l=4.55u  b=0
XR1S17    r1s17  r1s18  vss    rppd          w=4u    l=4.55u  b=0
XR1S18    r1s18  r1s19  vss    rppd          w=4u    l=4.55u  b=0
XR1S19    r1s19  r1s20  vss    rppd          w=4u    l=4.55u  b=0
XR1S20    r1s20  r1s21  vss    rppd          w=4u    l=4.55u  b=0
XR1S21    r1s21  r1s22  vss    rppd          w=4u    l=4.55u  b=0
XR1S22    r1s22  r1s23  vss    rppd          w=4u    l=4.55u  b=0
XR1S23    r1s23  r1s24  vss    rppd          w=4u    l=4.55u  b=0
XR1S24    r1s24  r1s25  vss    rppd          w=4u    l=4.55u  b=0
XR1S25    r1s25  r1s26  vss    rppd          w=4u    l=4.55u  b=0
XR1S26    r1s26  r1s27  vss    rppd          w=4u    l=4.55u  b=0
XR1S27    r1s27  r1s28  vss    rppd          w=4u    l=4.55u  b=0
XR1S28    r1s28  r1s29  vss    rppd          w=4u    l=4.55u  b=0
XR1S29    r1s29  r1s30  vss    rppd          w=4u    l=4.55u  b=0
XR1S30    r1s30  r1s31  vss    rppd          w=4u    l=4.55u  b=0
XR1S31    r1s31  r1s32  vss    rppd          w=4u    l=4.55u  b=0
XR1S32    r1s32  r1s33  vss    rppd          w=4u    l=4.55u  b=0
XR1S33    r1s33  r1s34  vss    rppd          w=4u    l=4.55u  b=0
XR1S34    r1s34  r1s35  vss    rppd          w=4u    l=4.55u  b=0
XR1S35    r1s35  r1s36  vss    rppd          w=4u    l=4.55u  b=0
XR1S36    r1s36  r1s37  vss    rppd          w=4u    l=4.55u  b=0
XR1S37    r1s37  r1s38  vss    rppd          w=4u    l=4.55u  b=0
XR1S38    r1s38  r1s39  vss    rppd          w=4u    l=4.55u  b=0
XR1S39    r1s39  r1s40  vss    rppd          w=4u    l=4.55u  b=0
XR1S40    r1s40  r1s41  vss    rppd          w=4u    l=4.55u  b=0
XR1S41    r1s41  r1s42  vss    rppd          w=4u    l=4.55u  b=0
XR1S42    r1s42  r1s43  vss    rppd          w=4u    l=4.55u  b=0
XR1S43    r1s43  r1s44  vss    rppd          w=4u    l=4.55u  b=0
XR1S44    r1s44  r1s45  vss    rppd          w=4u    l=4.55u  b=0
XR1S45    r1s45  r1s46  vss    rppd          w=4u    l=4.55u  b=0
XR1S46    r1s46  r1s47  vss    rppd          w=4u    l=4.55u  b=0
XR1S47    r1s47  r1s48  vss    rppd          w=4u    l=4.55u  b=0
XR1S48    r1s48  r1s49  vss    rppd          w=4u    l=4.55u  b=0
XR1S49    r1s49  r1s50  vss    rppd          w=4u    l=4.55u  b=0
XR1S50    r1s50  r1s51  vss    rppd          w=4u    l=4.55u  b=0
XR1S51    r1s51  r1s52  vss    rppd          w=4u    l=4.55u  b=0
XR1S52    r1s52  r1s53  vss    rppd          w=4u    l=4.55u  b=0
XR1S53    r1s53  r1s54  vss    rppd          w=4u    l=4.55u  b=0
XR1S54    r1s54  r1s55  vss    rppd          w=4u    l=4.55u  b=0
XR1S55    r1s55  r1s56  vss    rppd          w=4u    l=4.55u  b=0
XR1S56    r1s56  r1s57  vss    rppd          w=4u    l=4.55u  b=0
XR1S57    r1s57  r1s58  vss    rppd          w=4u    l=4.55u  b=0
XR1S58    r1s58  r1s59  vss    rppd          w=4u    l=4.55u  b=0
XR1S59    r1s59  r1s60  vss    rppd          w=4u    l=4.55u  b=0
XR1S60    r1s60  r1s61  vss    rppd          w=4u    l=4.55u  b=0
XR1S61    r1s61  r1s62  vss    rppd          w=4u    l=4.55u  b=0
XR1S62    r1s62  r1s63  vss    rppd          w=4u    l=4.55u  b=0
XR1S63    r1s63  r1s64  vss    rppd          w=4u    l=4.55u  b=0
XR1S64    r1s64  r1s65  vss    rppd          w=4u    l=4.55u  b=0
XR1S65    r1s65  r1s66  vss    rppd          w=4u    l=4.55u  b=0
XR1S66    r1s66  r1s67  vss    rppd          w=4u    l=4.55u  b=0
XR1S67    r1s67  r1s68  vss    rppd          w=4u    l=4.55u  b=0
XR1S68    r1s68  r1s69  vss    rppd          w=4u    l=4.55u  b=0
XR1S69    r1s69  r1s70  vss    rppd          w=4u    l=4.55u  b=0
XR1S70    r1s70  r1s71  vss    rppd          w=4u    l=4.55u  b=0
XR1S71    r1s71  r1s72  vss    rppd          w=4u    l=4.55u  b=0
XR1S72    r1s72  r1s73  vss    rppd          w=4u    l=4.55u  b=0
XR1S73    r1s73  r1s74  vss    rppd          w=4u    l=4.55u  b=0
XR1S74    r1s74  r1s75  vss    rppd          w=4u    l=4.55u  b=0
XR1S75    r1s75  r1s76  vss    rppd          w=4u    l=4.55u  b=0
XR1S76    r1s76  r1s77  vss    rppd          w=4u    l=4.55u  b=0
XR1S77    r1s77  r1s78  vss    rppd          w=4u    l=4.55u  b=0
XR1S78    r1s78  r1s79  vss    rppd          w=4u    l=4.55u  b=0
XR1S79    r1s79  r1s80  vss    rppd          w=4u    l=4.55u  b=0
XR1S80    r1s80  r1s81  vss    rppd          w=4u    l=4.55u  b=0
XR1S81    r1s81  r1s82  vss    rppd          w=4u    l=4.55u  b=0
XR1S82    r1s82  r1s83  vss    rppd          w=4u    l=4.55u  b=0
XR1S83    r1s83  r1s84  vss    rppd          w=4u    l=4.55u  b=0
XR1S84    r1s84  r1s85  vss    rppd          w=4u    l=4.55u  b=0
XR1S85    r1s85  r1s86  vss    rppd          w=4u    l=4.55u  b=0
XR1S86    r1s86  r1s87  vss    rppd          w=4u    l=4.55u  b=0
XR1S87    r1s87  r1s88  vss    rppd          w=4u    l=4.55u  b=0
XR1S88    r1s88  r1s89  vss    rppd          w=4u    l=4.55u  b=0
XR1S89    r1s89  r1s90  vss    rppd          w=4u    l=4.55u  b=0
XR1S90    r1s90  r1s91  vss    rppd          w=4u    l=4.55u  b=0
XR1S91    r1s91  r1s92  vss    rppd          w=4u    l=4.55u  b=0
XR1S92    r1s92  r1s93  vss    rppd          w=4u    l=4.55u  b=0
XR1S93    r1s93  r1s94  vss    rppd          w=4u    l=4.55u  b=0
XR1S94    r1s94  r1s95  vss    rppd          w=4u    l=4.55u  b=0
XR1S95    r1s95  r1s96  vss    rppd          w=4u    l=4.55u  b=0
XR1S96    r1s96  r1t4   vss    rppd          w=4u    l=4.55u  b=0
XR1B4_0   r1t4   r1b4_1 vss    rppd          w=4u    l=4.55u  b=0
XR1B4_1   r1b4_1 r1b4_2 vss    rppd          w=4u    l=4.55u  b=0
XR1B4_2   r1b4_2 r1b4_3 vss    rppd          w=4u    l=4.55u  b=0
XR1B4_3   r1b4_3 r1b4_4 vss    rppd          w=4u    l=4.55u  b=0
XR1B4_4   r1b4_4 r1b4_5 vss    rppd          w=4u    l=4.55u  b=0
XR1B4_5   r1b4_5 r1b4_6 vss    rppd          w=4u    l=4.55u  b=0
XR1B4_6   r1b4_6 r1b4_7 vss    rppd          w=4u    l=4.55u  b=0
XR1B4_7   r1b4_7 r1t3   vss    rppd          w=4u    l=4.55u  b=0
XWR14     r1t4   t12_4  r1t3   vss  sg13_hv_nmos  w=300u  l=0.45u  as=90.0p  ad=90.0p  ps=600.6u pd=600.6u   $ five in series stay under 0.1 % of R1 at code 31, 85 C and ss
XR1B3_0   r1t3   r1b3_1 vss    rppd          w=4u    l=4.55u  b=0
XR1B3_1   r1b3_1 r1b3_2 vss    rppd          w=4u    l=4.55u  b=0
XR1B3_2   r1b3_2 r1b3_3 vss    rppd          w=4u    l=4.55u  b=0
XR1B3_3   r1b3_3 r1t2   vss    rppd          w=4u    l=4.55u  b=0
XWR13     r1t3   t12_3  r1t2   vss  sg13_hv_nmos  w=300u  l=0.45u  as=90.0p  ad=90.0p  ps=600.6u pd=600.6u
XR1B2_0   r1t2   r1b2_1 vss    rppd          w=4u    l=4.55u  b=0
XR1B2_1   r1b2_1 r1t1   vss    rppd          w=4u    l=4.55u  b=0
XWR12     r1t2   t12_2  r1t1   vss  sg13_hv_nmos  w=300u  l=0.45u  as=90.0p  ad=90.0p  ps=600.6u pd=600.6u
XR1B1_0   r1t1   r1t0   vss    rppd          w=4u    l=4.55u  b=0
XWR11     r1t1   t12_1  r1t0   vss  sg13_hv_nmos  w=300u  l=0.45u  as=90.0p  ad=90.0p  ps=600.6u pd=600.6u
XR1B0_0   r1t0   vss    vss    rppd          w=4u    l=4.55u  b=0
XR1B0_1   r1t0   vss    vss    rppd          w=4u    l=4.55u  b=0
XWR10     r1t0   t12_0  vss    vss  sg13_hv_nmos  w=300u  l=0.45u  as=90.0p  ad=90.0p  ps=600.6u pd=600.6u

* R2, 97 segments, then the trim at the ground end
XR2S0     x      r2s1   vss    rppd          w=4u    l=4.55u  b=0
XR2S1     r2s1   r2s2   vss    rppd          w=4u    l=4.55u  b=0
XR2S2     r2s2   r2s3   vss    rppd          w=4u    l=4.55u  b=0
XR2S3     r2s3   r2s4   vss    rppd          w=4u    l=4.55u  b=0
XR2S4     r2s4   r2s5   vss    rppd          w=4u    l=4.55u  b=0
XR2S5     r2s5   r2s6   vss    rppd          w=4u    l=4.55u  b=0
XR2S6     r2s6   r2s7   vss    rppd          w=4u    l=4.55u  b=0
XR2S7     r2s7   r2s8   vss    rppd          w=4u    l=4.55u  b=0
XR2S8     r2s8   r2s9   vss    rppd          w=4u    l=4.55u  b=0
XR2S9     r2s9   r2s10  vss    rppd          w=4u    l=4.55u  b=0
XR2S10    r2s10  r2s11  vss    rppd          w=4u    l=4.55u  b=0
XR2S11    r2s11  r2s12  vss    rppd          w=4u    l=4.55u  b=0
XR2S12    r2s12  r2s13  vss    rppd          w=4u    l=4.55u  b=0
XR2S13    r2s13  r2s14  vss    rppd          w=4u    l=4.55u  b=0
XR2S14    r2s14  r2s15  vss    rppd          w=4u    l=4.55u  b=0
XR2S15    r2s15  r2s16  vss    rppd          w=4u    l=4.55u  b=0
XR2S16    r2s16  r2s17  vss    rppd          w=4u    l=4.55u  b=0
XR2S17    r2s17  r2s18  vss    rppd          w=4u    l=4.55u  b=0
XR2S18    r2s18  r2s19  vss    rppd          w=4u    l=4.55u  b=0
XR2S19    r2s19  r2s20  vss    rppd          w=4u    l=4.55u  b=0
XR2S20    r2s20  r2s21  vss    rppd          w=4u    l=4.55u  b=0
XR2S21    r2s21  r2s22  vss    rppd          w=4u    l=4.55u  b=0
XR2S22    r2s22  r2s23  vss    rppd          w=4u    l=4.55u  b=0
XR2S23    r2s23  r2s24  vss    rppd          w=4u    l=4.55u  b=0
XR2S24    r2s24  r2s25  vss    rppd          w=4u    l=4.55u  b=0
XR2S25    r2s25  r2s26  vss    rppd          w=4u    l=4.55u  b=0
XR2S26    r2s26  r2s27  vss    rppd          w=4u    l=4.55u  b=0
XR2S27    r2s27  r2s28  vss    rppd          w=4u    l=4.55u  b=0
XR2S28    r2s28  r2s29  vss    rppd          w=4u    l=4.55u  b=0
XR2S29    r2s29  r2s30  vss    rppd          w=4u    l=4.55u  b=0
XR2S30    r2s30  r2s31  vss    rppd          w=4u    l=4.55u  b=0
XR2S31    r2s31  r2s32  vss    rppd          w=4u    l=4.55u  b=0
XR2S32    r2s32  r2s33  vss    rppd          w=4u    l=4.55u  b=0
XR2S33    r2s33  r2s34  vss    rppd          w=4u    l=4.55u  b=0
XR2S34    r2s34  r2s35  vss    rppd          w=4u    l=4.55u  b=0
XR2S35    r2s35  r2s36  vss    rppd          w=4u    l=4.55u  b=0
XR2S36    r2s36  r2s37  vss    rppd          w=4u    l=4.55u  b=0
XR2S37    r2s37  r2s38  vss    rppd          w=4u    l=4.55u  b=0
XR2S38    r2s38  r2s39  vss    rppd          w=4u    l=4.55u  b=0
XR2S39    r2s39  r2s40  vss    rppd          w=4u    l=4.55u  b=0
XR2S40    r2s40  r2s41  vss    rppd          w=4u    l=4.55u  b=0
XR2S41    r2s41  r2s42  vss    rppd          w=4u    l=4.55u  b=0
XR2S42    r2s42  r2s43  vss    rppd          w=4u    l=4.55u  b=0
XR2S43    r2s43  r2s44  vss    rppd          w=4u    l=4.55u  b=0
XR2S44    r2s44  r2s45  vss    rppd          w=4u    l=4.55u  b=0
XR2S45    r2s45  r2s46  vss    rppd          w=4u    l=4.55u  b=0
XR2S46    r2s46  r2s47  vss    rppd          w=4u    l=4.55u  b=0
XR2S47    r2s47  r2s48  vss    rppd          w=4u    l=4.55u  b=0
XR2S48    r2s48  r2s49  vss    rppd          w=4u    l=4.55u  b=0
XR2S49    r2s49  r2s50  vss    rppd          w=4u    l=4.55u  b=0
XR2S50    r2s50  r2s51  vss    rppd          w=4u    l=4.55u  b=0
XR2S51    r2s51  r2s52  vss    rppd          w=4u    l=4.55u  b=0
XR2S52    r2s52  r2s53  vss    rppd          w=4u    l=4.55u  b=0
XR2S53    r2s53  r2s54  vss    rppd          w=4u    l=4.55u  b=0
XR2S54    r2s54  r2s55  vss    rppd          w=4u    l=4.55u  b=0
XR2S55    r2s55  r2s56  vss    rppd          w=4u    l=4.55u  b=0
XR2S56    r2s56  r2s57  vss    rppd          w=4u    l=4.55u  b=0
XR2S57    r2s57  r2s58  vss    rppd          w=4u    l=4.55u  b=0
XR2S58    r2s58  r2s59  vss    rppd          w=4u    l=4.55u  b=0
XR2S59    r2s59  r2s60  vss    rppd          w=4u    l=4.55u  b=0
XR2S60    r2s60  r2s61  vss    rppd          w=4u    l=4.55u  b=0
XR2S61    r2s61  r2s62  vss    rppd          w=4u    l=4.55u  b=0
XR2S62    r2s62  r2s63  vss    rppd          w=4u    l=4.55u  b=0
XR2S63    r2s63  r2s64  vss    rppd          w=4u    l=4.55u  b=0
XR2S64    r2s64  r2s65  vss    rppd          w=4u    l=4.55u  b=0
XR2S65    r2s65  r2s66  vss    rppd          w=4u    l=4.55u  b=0
XR2S66    r2s66  r2s67  vss    rppd          w=4u    l=4.55u  b=0
XR2S67    r2s67  r2s68  vss    rppd          w=4u    l=4.55u  b=0
XR2S68    r2s68  r2s69  vss    rppd          w=4u    l=4.55u  b=0
XR2S69    r2s69  r2s70  vss    rppd          w=4u    l=4.55u  b=0
XR2S70    r2s70  r2s71  vss    rppd          w=4u    l=4.55u  b=0
XR2S71    r2s71  r2s72  vss    rppd          w=4u    l=4.55u  b=0
XR2S72    r2s72  r2s73  vss    rppd          w=4u    l=4.55u  b=0
XR2S73    r2s73  r2s74  vss    rppd          w=4u    l=4.55u  b=0
XR2S74    r2s74  r2s75  vss    rppd          w=4u    l=4.55u  b=0
XR2S75    r2s75  r2s76  vss    rppd          w=4u    l=4.55u  b=0
XR2S76    r2s76  r2s77  vss    rppd          w=4u    l=4.55u  b=0
XR2S77    r2s77  r2s78  vss    rppd          w=4u    l=4.55u  b=0
XR2S78    r2s78  r2s79  vss    rppd          w=4u    l=4.55u  b=0
XR2S79    r2s79  r2s80  vss    rppd          w=4u    l=4.55u  b=0
XR2S80    r2s80  r2s81  vss    rppd          w=4u    l=4.55u  b=0
XR2S81    r2s81  r2s82  vss    rppd          w=4u    l=4.55u  b=0
XR2S82    r2s82  r2s83  vss    rppd          w=4u    l=4.55u  b=0
XR2S83    r2s83  r2s84  vss    rppd          w=4u    l=4.55u  b=0
XR2S84    r2s84  r2s85  vss    rppd          w=4u    l=4.55u  b=0
XR2S85    r2s85  r2s86  vss    rppd          w=4u    l=4.55u  b=0
XR2S86    r2s86  r2s87  vss    rppd          w=4u    l=4.55u  b=0
XR2S87    r2s87  r2s88  vss    rppd          w=4u    l=4.55u  b=0
XR2S88    r2s88  r2s89  vss    rppd          w=4u    l=4.55u  b=0
XR2S89    r2s89  r2s90  vss    rppd          w=4u    l=4.55u  b=0
XR2S90    r2s90  r2s91  vss    rppd          w=4u    l=4.55u  b=0
XR2S91    r2s91  r2s92  vss    rppd          w=4u    l=4.55u  b=0
XR2S92    r2s92  r2s93  vss    rppd          w=4u    l=4.55u  b=0
XR2S93    r2s93  r2s94  vss    rppd          w=4u    l=4.55u  b=0
XR2S94    r2s94  r2s95  vss    rppd          w=4u    l=4.55u  b=0
XR2S95    r2s95  r2s96  vss    rppd          w=4u    l=4.55u  b=0
XR2S96    r2s96  r2t4   vss    rppd          w=4u    l=4.55u  b=0
XR2B4_0   r2t4   r2b4_1 vss    rppd          w=4u    l=4.55u  b=0
XR2B4_1   r2b4_1 r2b4_2 vss    rppd          w=4u    l=4.55u  b=0
XR2B4_2   r2b4_2 r2b4_3 vss    rppd          w=4u    l=4.55u  b=0
XR2B4_3   r2b4_3 r2b4_4 vss    rppd          w=4u    l=4.55u  b=0
XR2B4_4   r2b4_4 r2b4_5 vss    rppd          w=4u    l=4.55u  b=0
XR2B4_5   r2b4_5 r2b4_6 vss    rppd          w=4u    l=4.55u  b=0
XR2B4_6   r2b4_6 r2b4_7 vss    rppd          w=4u    l=4.55u  b=0
XR2B4_7   r2b4_7 r2t3   vss    rppd          w=4u    l=4.55u  b=0
XWR24     r2t4   t12_4  r2t3   vss  sg13_hv_nmos  w=300u  l=0.45u  as=90.0p  ad=90.0p  ps=600.6u pd=600.6u   $ five in series stay under 0.1 % of R1 at code 31, 85 C and ss
XR2B3_0   r2t3   r2b3_1 vss    rppd          w=4u    l=4.55u  b=0
XR2B3_1   r2b3_1 r2b3_2 vss    rppd          w=4u    l=4.55u  b=0
XR2B3_2   r2b3_2 r2b3_3 vss    rppd          w=4u    l=4.55u  b=0
XR2B3_3   r2b3_3 r2t2   vss    rppd          w=4u    l=4.55u  b=0
XWR23     r2t3   t12_3  r2t2   vss  sg13_hv_nmos  w=300u  l=0.45u  as=90.0p  ad=90.0p  ps=600.6u pd=600.6u
XR2B2_0   r2t2   r2b2_1 vss    rppd          w=4u    l=4.55u  b=0
XR2B2_1   r2b2_1 r2t1   vss    rppd          w=4u    l=4.55u  b=0
XWR22     r2t2   t12_2  r2t1   vss  sg13_hv_nmos  w=300u  l=0.45u  as=90.0p  ad=90.0p  ps=600.6u pd=600.6u
XR2B1_0   r2t1   r2t0   vss    rppd          w=4u    l=4.55u  b=0
XWR21     r2t1   t12_1  r2t0   vss  sg13_hv_nmos  w=300u  l=0.45u  as=90.0p  ad=90.0p  ps=600.6u pd=600.6u
XR2B0_0   r2t0   vss    vss    rppd          w=4u    l=4.55u  b=0
XR2B0_1   r2t0   vss    vss    rppd          w=4u    l=4.55u  b=0
XWR20     r2t0   t12_0  vss    vss  sg13_hv_nmos  w=300u  l=0.45u  as=90.0p  ad=90.0p  ps=600.6u pd=600.6u

.ends okaref_banba
