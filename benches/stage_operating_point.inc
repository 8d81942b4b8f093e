* Starting guess of the stage bench, written by design/operating_point.py from stage A
* of the amplifier at slow_cold with the bases 40 mV higher; do not edit.

* reference core
.nodeset v(xreference.base)=0.864
.nodeset v(xreference.ptat)=0.506
.nodeset v(xreference.ctat)=0.403
.nodeset v(xreference.kick)=1.112
.nodeset v(xreference.zero)=0.864

* thermal nodes of the reference's HBTs, which self-heat once extracted
.nodeset v(xreference.xq1.t)=0
.nodeset v(xreference.xq2.t)=0

* stage: bias input, bases and thermal nodes
.nodeset v(ibias)=0.748
.nodeset v(xdut.br)=1.036
.nodeset v(xdut.b1)=1.036
.nodeset v(xdut.b2)=1.036
.nodeset v(xdut.b3)=1.036
.nodeset v(xdut.b4)=1.036
.nodeset v(xdut.b5)=1.036
.nodeset v(xdut.b6)=1.036
.nodeset v(xdut.b7)=1.036
.nodeset v(xdut.b8)=1.036
.nodeset v(xdut.xq1.t)=7.918
.nodeset v(xdut.xq2.t)=7.918
.nodeset v(xdut.xq3.t)=7.918
.nodeset v(xdut.xq4.t)=7.918
.nodeset v(xdut.xq5.t)=7.918
.nodeset v(xdut.xq6.t)=7.918
.nodeset v(xdut.xq7.t)=7.918
.nodeset v(xdut.xq8.t)=7.918
.nodeset v(xdut.xqr1.t)=1.254
.nodeset v(xdut.xqr2.t)=1.254
.nodeset v(xdut.xqr3.t)=1.254
.nodeset v(xdut.xqr4.t)=1.254
.nodeset v(xdut.xqr5.t)=1.254
.nodeset v(xdut.xqr6.t)=1.254
.nodeset v(xdut.xqr7.t)=1.254
.nodeset v(xdut.xqr8.t)=1.254
.nodeset v(xdut.xqr9.t)=1.254
.nodeset v(xdut.xqr10.t)=1.254
