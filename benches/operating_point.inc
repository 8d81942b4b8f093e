* Starting guess of the amplifier benches, written by design/operating_point.py from the
* slow_cold operating point with the bases 40 mV higher; do not edit.
* ngspice holds these nodes only for its first iterations, so they set where Newton starts and
* not the result. Thermal nodes are in kelvin above ambient.

* reference core
.nodeset v(xdut.xcore.xreference.base)=0.864
.nodeset v(xdut.xcore.xreference.ptat)=0.506
.nodeset v(xdut.xcore.xreference.ctat)=0.403
.nodeset v(xdut.xcore.xreference.kick)=1.112
.nodeset v(xdut.xcore.xreference.zero)=0.864

* detector
.nodeset v(xdut.xcore.xdetector.db)=1.009
.nodeset v(xdut.xcore.xdetector.rb)=1.009
.nodeset v(xdut.xcore.xdetector.vb)=1.009
.nodeset v(xdut.xcore.xdetector.pb)=0.632
.nodeset v(xdut.xcore.idet)=0.358

* Thermal nodes of the drawn reference's and detector's HBTs, which self-heat only in their
* extracted netlists and by well under a kelvin. Without a start here the operating point
* at slow_bcs_hot met the thermal NaN and failed.
.nodeset v(xdut.xcore.xreference.xq1.t)=0
.nodeset v(xdut.xcore.xreference.xq2.t)=0
.nodeset v(xdut.xcore.xdetector.xq1.t)=0
.nodeset v(xdut.xcore.xdetector.xq2.t)=0
.nodeset v(xdut.xcore.xdetector.xq3.t)=0

* stage A: bias input, bases and thermal nodes, off with DISA high
.nodeset v(xdut.xcore.ia)={disa ? 0.067 : 0.748}
.nodeset v(xdut.xcore.xstagea.br)={disa ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstagea.b1)={disa ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstagea.b2)={disa ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstagea.b3)={disa ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstagea.b4)={disa ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstagea.b5)={disa ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstagea.b6)={disa ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstagea.b7)={disa ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstagea.b8)={disa ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstagea.xq1.t)={disa ? 0.000 : 7.918}
.nodeset v(xdut.xcore.xstagea.xq2.t)={disa ? 0.000 : 7.918}
.nodeset v(xdut.xcore.xstagea.xq3.t)={disa ? 0.000 : 7.918}
.nodeset v(xdut.xcore.xstagea.xq4.t)={disa ? 0.000 : 7.918}
.nodeset v(xdut.xcore.xstagea.xq5.t)={disa ? 0.000 : 7.918}
.nodeset v(xdut.xcore.xstagea.xq6.t)={disa ? 0.000 : 7.918}
.nodeset v(xdut.xcore.xstagea.xq7.t)={disa ? 0.000 : 7.918}
.nodeset v(xdut.xcore.xstagea.xq8.t)={disa ? 0.000 : 7.918}
.nodeset v(xdut.xcore.xstagea.xqr1.t)={disa ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstagea.xqr2.t)={disa ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstagea.xqr3.t)={disa ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstagea.xqr4.t)={disa ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstagea.xqr5.t)={disa ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstagea.xqr6.t)={disa ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstagea.xqr7.t)={disa ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstagea.xqr8.t)={disa ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstagea.xqr9.t)={disa ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstagea.xqr10.t)={disa ? 0.000 : 1.254}

* stage B: bias input, bases and thermal nodes, off with DISB high
.nodeset v(xdut.xcore.ib)={disb ? 0.067 : 0.748}
.nodeset v(xdut.xcore.xstageb.br)={disb ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstageb.b1)={disb ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstageb.b2)={disb ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstageb.b3)={disb ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstageb.b4)={disb ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstageb.b5)={disb ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstageb.b6)={disb ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstageb.b7)={disb ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstageb.b8)={disb ? 0.001 : 1.036}
.nodeset v(xdut.xcore.xstageb.xq1.t)={disb ? 0.000 : 7.918}
.nodeset v(xdut.xcore.xstageb.xq2.t)={disb ? 0.000 : 7.918}
.nodeset v(xdut.xcore.xstageb.xq3.t)={disb ? 0.000 : 7.918}
.nodeset v(xdut.xcore.xstageb.xq4.t)={disb ? 0.000 : 7.918}
.nodeset v(xdut.xcore.xstageb.xq5.t)={disb ? 0.000 : 7.918}
.nodeset v(xdut.xcore.xstageb.xq6.t)={disb ? 0.000 : 7.918}
.nodeset v(xdut.xcore.xstageb.xq7.t)={disb ? 0.000 : 7.918}
.nodeset v(xdut.xcore.xstageb.xq8.t)={disb ? 0.000 : 7.918}
.nodeset v(xdut.xcore.xstageb.xqr1.t)={disb ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstageb.xqr2.t)={disb ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstageb.xqr3.t)={disb ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstageb.xqr4.t)={disb ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstageb.xqr5.t)={disb ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstageb.xqr6.t)={disb ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstageb.xqr7.t)={disb ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstageb.xqr8.t)={disb ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstageb.xqr9.t)={disb ? 0.000 : 1.254}
.nodeset v(xdut.xcore.xstageb.xqr10.t)={disb ? 0.000 : 1.254}
