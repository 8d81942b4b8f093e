* operating_point: bias network voltages with both branches on, then A disabled, then B disabled
.param disa=0 disb=0
.include benches/amplifier.inc
* the generator points this at its starting guess
.include benches/operating_point.inc

Rsource RFIN 0 50
Rload RFOUT 0 50

xdut RFIN RFOUT VCC VDD VSS DISA DISB VDET VREF combined_pa

.control
set nodes = ( xdut.xcore.xreference.base xdut.xcore.xreference.ptat xdut.xcore.xreference.ctat )
set nodes = ( $nodes xdut.xcore.xreference.kick xdut.xcore.xreference.zero )
set nodes = ( $nodes xdut.xcore.xdetector.db xdut.xcore.xdetector.rb xdut.xcore.xdetector.vb )
set nodes = ( $nodes xdut.xcore.xdetector.pb xdut.xcore.idet )
foreach stage a b
  set nodes = ( $nodes xdut.xcore.i{$stage} xdut.xcore.xstage{$stage}.br )
  foreach k 1 2 3 4 5 6 7 8 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10
    set nodes = ( $nodes xdut.xcore.xstage{$stage}.xq{$k}.t )
  end
  foreach k 1 2 3 4 5 6 7 8
    set nodes = ( $nodes xdut.xcore.xstage{$stage}.b{$k} )
  end
end

op
echo state both
print i(vcc)
foreach node $nodes
  print v($node)
end

alterparam disa=1
reset
op
echo state a_disabled
print i(vcc)
foreach node $nodes
  print v($node)
end

alterparam disa=0
alterparam disb=1
reset
op
echo state b_disabled
print i(vcc)
foreach node $nodes
  print v($node)
end
.endc
.end
