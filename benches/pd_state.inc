* tt, 1.1 GHz: the settled state of a run by hand; the bench writes its own in each run folder
* settled bias, dco and receiver; the front end starts at its logic levels
.param ip_current=0.00131626555 logic_current=4.28264395e-08
.ic v(ckv)=0.000160485018 v(code_high)=1.8 v(code_low)=0 v(fref)=1.79894705 v(ibias)=0.754812076 v(phase)=0.9172777 v(ref_in)=-0.248856922 v(vdd)=1.79897811
.ic v(vdd_logic)=1.79999997 v(vip_r)=1.79868373 v(vlogic_r)=1.79999996 v(xbias.enb)=-2.55514344e-05 v(xbias.st)=0.00363583252 v(xbias.va)=1.3885217 v(xbias.vb)=1.3884109 v(xbias.vd)=1.11675424
.ic v(xbias.ve)=1.39254217 v(xbias.vf)=1.38752565 v(xbias.vg)=1.10511165 v(xbias.vh)=0.629762795 v(xbias.vj)=0.289045135 v(xbias.vk)=0.660125319 v(xbias.vm)=0.0433504598 v(xbias.vn)=0.727468072
.ic v(xbias.vnc)=0.99980603 v(xbias.vo)=0.289895 v(xbias.vp)=0.736010065 v(xbias.vpc)=0.768499323 v(xbias.vs)=0.131403894 v(xbias.vx)=0.3025561 v(xbias.xra.x0.rb)=0.124161239 v(xbias.xrp.x0.rb)=0.0417021843
.ic v(xdco.b1_0)=0.0108467307 v(xdco.b1_1)=1.43268536 v(xdco.b1_2)=0.0108323778 v(xdco.b1_3)=1.43268968 v(xdco.b1_4)=1.43269324 v(xdco.b2_0)=-0.00528668337 v(xdco.b2_1)=-0.343254345 v(xdco.b2_2)=-0.00522827373
.ic v(xdco.b2_3)=-0.34325605 v(xdco.b2_4)=-0.343259422 v(xdco.b3_0)=0.0518512284 v(xdco.b3_1)=0.276388815 v(xdco.b3_2)=0.0518841902 v(xdco.b3_3)=0.276405667 v(xdco.b3_4)=0.276425933 v(xdco.ckvb)=1.81672282
.ic v(xdco.fb0)=1.8001448 v(xdco.fb1)=1.80017455 v(xdco.fb2)=1.80017394 v(xdco.fb3)=1.80001024 v(xdco.fb4)=1.79959351 v(xdco.fb5)=1.79915718 v(xdco.fb6)=1.79892847 v(xdco.fb7)=-0.000999080248
.ic v(xdco.n1)=1.5129675 v(xdco.n2)=0.0170970657 v(xdco.n3)=0.294350807 v(xdco.vf0)=1.79312264 v(xdco.vf1)=1.79312842 v(xdco.vf2)=1.7931346 v(xdco.vf3)=1.79313022 v(xdco.vf4)=1.79310819
.ic v(xdco.vf5)=1.79308122 v(xdco.vf6)=1.79306824 v(xdco.vf7)=1.51363478 v(xdco.vr)=1.50916942 v(xdco.vsd)=1.79338693 v(xdco.vsh)=1.79308579 v(xrefrx.a)=0.62809971 v(xrefrx.lowb)=1.79933111
.ic v(xrefrx.mnf)=0.00128345312 v(xrefrx.mph)=1.79793432 v(xrefrx.qnf)=-2.22405941e-05 v(xrefrx.qph)=1.79896675 v(xrefrx.xrfb.x0.t1)=0.628984302 v(xrefrx.xrfb.x0.t2)=1.79101408 v(xrefrx.y)=1.79189868 v(xrefrx.z)=-3.41017674e-05
