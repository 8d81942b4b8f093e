* DIS high, with the starting guess of the amplifier benches' disabled stage
Vdis DIS 0 {vdd}
.nodeset v(ibias)=0.065
.nodeset v(xdut.br)=0.001
.nodeset v(xdut.b1)=0.001 v(xdut.b2)=0.001 v(xdut.b3)=0.001 v(xdut.b4)=0.001
.nodeset v(xdut.b5)=0.001 v(xdut.b6)=0.001 v(xdut.b7)=0.001 v(xdut.b8)=0.001
.nodeset v(xdut.xq1.t)=0 v(xdut.xq2.t)=0 v(xdut.xq3.t)=0 v(xdut.xq4.t)=0
.nodeset v(xdut.xq5.t)=0 v(xdut.xq6.t)=0 v(xdut.xq7.t)=0 v(xdut.xq8.t)=0
.nodeset v(xdut.xqr1.t)=0 v(xdut.xqr2.t)=0 v(xdut.xqr3.t)=0 v(xdut.xqr4.t)=0 v(xdut.xqr5.t)=0
.nodeset v(xdut.xqr6.t)=0 v(xdut.xqr7.t)=0 v(xdut.xqr8.t)=0 v(xdut.xqr9.t)=0 v(xdut.xqr10.t)=0
.nodeset v(xreference.base)=0.864 v(xreference.ptat)=0.506 v(xreference.ctat)=0.403
.nodeset v(xreference.kick)=1.112 v(xreference.zero)=0.864
.nodeset v(xreference.xq1.t)=0 v(xreference.xq2.t)=0
