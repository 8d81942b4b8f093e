* Starting guess of the stage bench, written by design/operating_point.py from stage A
* of the amplifier at slow_cold with the bases 40 mV higher; do not edit.

* reference core
.nodeset v(xreference.base)=0.856
.nodeset v(xreference.ptat)=0.563
.nodeset v(xreference.ctat)=0.545
.nodeset v(xreference.kick)=1.105
.nodeset v(xreference.zero)=0.856

* stage: bias input, bases and thermal nodes
.nodeset v(ibias)=0.712
.nodeset v(xdut.br)=0.988
.nodeset v(xdut.b1)=0.988
.nodeset v(xdut.b2)=0.988
.nodeset v(xdut.b3)=0.988
.nodeset v(xdut.b4)=0.988
.nodeset v(xdut.b5)=0.988
.nodeset v(xdut.b6)=0.988
.nodeset v(xdut.b7)=0.988
.nodeset v(xdut.b8)=0.988
.nodeset v(xdut.xq1.t)=8.368
.nodeset v(xdut.xq2.t)=8.368
.nodeset v(xdut.xq3.t)=8.368
.nodeset v(xdut.xq4.t)=8.368
.nodeset v(xdut.xq5.t)=8.368
.nodeset v(xdut.xq6.t)=8.368
.nodeset v(xdut.xq7.t)=8.368
.nodeset v(xdut.xq8.t)=8.368
.nodeset v(xdut.xqr1.t)=1.282
.nodeset v(xdut.xqr2.t)=1.282
.nodeset v(xdut.xqr3.t)=1.282
.nodeset v(xdut.xqr4.t)=1.282
.nodeset v(xdut.xqr5.t)=1.282
.nodeset v(xdut.xqr6.t)=1.282
.nodeset v(xdut.xqr7.t)=1.282
.nodeset v(xdut.xqr8.t)=1.282
.nodeset v(xdut.xqr9.t)=1.282
.nodeset v(xdut.xqr10.t)=1.282
