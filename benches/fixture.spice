* Texvell bench fixture: reference current, tuning bits, the filter and its load

* Tuning code
* The bits follow the supply through 10 kohm, as a pad driver would.
.param code=8
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
EB0 d0s 0 vdd 0 {bit0}
EB1 d1s 0 vdd 0 {bit1}
EB2 d2s 0 vdd 0 {bit2}
EB3 d3s 0 vdd 0 {bit3}
RB0 d0s d0 10k
RB1 d1s d1 10k
RB2 d2s d2 10k
RB3 d3s d3 10k

* Reference current
IREF vdd iref 10u

* Filter and load
XF in out iref d0 d1 d2 d3 vdd 0 lowpass
CL out 0 2p

* Operating point
* Newton and gmin stepping can settle on an unstable equilibrium with X1 or
* X2 far below ground, which the filter never reaches from power-up. So the
* search starts from the filter's own operating point at typical and mid code.
.nodeset v(xf.x1)={vdd/2} v(xf.x2)={vdd/2} v(xf.z1)={vdd/2} v(out)={vdd/2}
+ v(iref)=1.05 v(xf.iout)={vdd-1.03} v(xf.xbias.pin)={vdd-0.29}
+ v(xf.ib1a)=0.95 v(xf.ib1b)=0.95 v(xf.ib2a)=0.91 v(xf.ib2b)=0.91
+ v(xf.xcv1.xc.a)={vdd/2+0.68} v(xf.xcv1.xc.b)={vdd/2-0.69} v(xf.xcv1.xc.c)={vdd/2+0.74} v(xf.xcv1.xc.d)={vdd/2-0.77}
+ v(xf.xcv1.xc.ga)={vdd-1.02} v(xf.xcv1.xc.gd)={vdd-1.02} v(xf.xcv1.xc.gb)=0.92 v(xf.xcv1.xc.gc)=0.93
+ v(xf.xcv1.xc.pb1)={vdd-1.09} v(xf.xcv1.xc.pb2)={vdd-1.04} v(xf.xcv1.xc.pp1m)={vdd-0.32} v(xf.xcv1.xc.pq1m)={vdd-0.32}
+ v(xf.xcv1.xc.pp2m)={vdd-0.29} v(xf.xcv1.xc.pq2m)={vdd-0.29} v(xf.xcv1.xc.ppam)={vdd-0.16} v(xf.xcv1.xc.ppbm)={vdd-0.16}
+ v(xf.xcv1.xc.ppcm)={vdd-0.16} v(xf.xcv1.xc.ppdm)={vdd-0.16} v(xf.xcv1.xc.nb1m)=0.25 v(xf.xcv1.xc.ns1m)=0.25 v(xf.xcv1.xc.nc1m)=0.27
+ v(xf.xcv1.xc.nb2m)=0.23 v(xf.xcv1.xc.ns2m)=0.23 v(xf.xcv1.xc.nc2m)=0.25 v(xf.xcv1.xc.nnam)=0.15 v(xf.xcv1.xc.nnbm)=0.15
+ v(xf.xcv1.xc.nncm)=0.17 v(xf.xcv1.xc.nndm)=0.17
+ v(xf.xcv2.xc.a)={vdd/2+0.68} v(xf.xcv2.xc.b)={vdd/2-0.69} v(xf.xcv2.xc.c)={vdd/2+0.74} v(xf.xcv2.xc.d)={vdd/2-0.77}
+ v(xf.xcv2.xc.ga)={vdd-1.02} v(xf.xcv2.xc.gd)={vdd-1.02} v(xf.xcv2.xc.gb)=0.92 v(xf.xcv2.xc.gc)=0.93
+ v(xf.xcv2.xc.pb1)={vdd-1.09} v(xf.xcv2.xc.pb2)={vdd-1.04} v(xf.xcv2.xc.pp1m)={vdd-0.32} v(xf.xcv2.xc.pq1m)={vdd-0.32}
+ v(xf.xcv2.xc.pp2m)={vdd-0.29} v(xf.xcv2.xc.pq2m)={vdd-0.29} v(xf.xcv2.xc.ppam)={vdd-0.16} v(xf.xcv2.xc.ppbm)={vdd-0.16}
+ v(xf.xcv2.xc.ppcm)={vdd-0.16} v(xf.xcv2.xc.ppdm)={vdd-0.16} v(xf.xcv2.xc.nb1m)=0.25 v(xf.xcv2.xc.ns1m)=0.25 v(xf.xcv2.xc.nc1m)=0.27
+ v(xf.xcv2.xc.nb2m)=0.23 v(xf.xcv2.xc.ns2m)=0.23 v(xf.xcv2.xc.nc2m)=0.25 v(xf.xcv2.xc.nnam)=0.15 v(xf.xcv2.xc.nnbm)=0.15
+ v(xf.xcv2.xc.nncm)=0.17 v(xf.xcv2.xc.nndm)=0.17
