* tt, 1.1 GHz: the settled state of a run by hand; the bench writes its own in each run folder
* settled bias, dco and receiver; the front end starts at its logic levels
.param ip_current=0.00129959348 logic_current=1.83185533e-09
.ic v(ckv)=1.25320098 v(code_high)=1.8 v(code_low)=0 v(fref)=1.79887059 v(ibias)=0.686857796 v(phase)=0.691489365 v(ref_in)=-0.465773428 v(vdd)=1.7987503
.ic v(vdd_logic)=1.79999993 v(vip_r)=1.79870041 v(vlogic_r)=1.8 v(xbias.enb)=-8.29072436e-06 v(xbias.st)=0.00369330917 v(xbias.va)=1.38833717 v(xbias.vb)=1.38822348 v(xbias.vd)=1.11652066
.ic v(xbias.ve)=1.39235328 v(xbias.vf)=1.38733846 v(xbias.vg)=1.10512338 v(xbias.vh)=0.629765036 v(xbias.vj)=0.28900934 v(xbias.vk)=0.66011244 v(xbias.vm)=0.0432970177 v(xbias.vn)=0.727455815
.ic v(xbias.vnc)=0.999765841 v(xbias.vo)=0.289265138 v(xbias.vp)=0.735789447 v(xbias.vpc)=0.768332344 v(xbias.vs)=0.131395541 v(xbias.vx)=0.302537888 v(xbias.xra.x0.rb)=0.124149178 v(xbias.xrp.x0.rb)=0.0416507741
.ic v(xdco.b1_0)=0.0154116868 v(xdco.b1_1)=0.0161427939 v(xdco.b1_2)=-0.00687720629 v(xdco.b1_3)=0.0164419899 v(xdco.b1_4)=0.016491098 v(xdco.b2_0)=0.415701801 v(xdco.b2_1)=0.434440671 v(xdco.b2_2)=0.051451953
.ic v(xdco.b2_3)=0.442361362 v(xdco.b2_4)=0.443725337 v(xdco.b3_0)=1.15820197 v(xdco.b3_1)=1.2084468 v(xdco.b3_2)=0.00346961435 v(xdco.b3_3)=1.23060723 v(xdco.b3_4)=1.23438101 v(xdco.bypassb)=-1.46555718e-05
.ic v(xdco.ckvb)=0.00535874108 v(xdco.d1)=1.79656533 v(xdco.d2)=-9.96833489e-05 v(xdco.d3)=0.702875701 v(xdco.i0)=1.7995657 v(xdco.i1)=-3.52297235e-05 v(xdco.i2)=-3.54788757e-05 v(xdco.i3)=-4.90443094e-05
.ic v(xdco.i4)=-1.99155461e-05 v(xdco.i5)=-1.71845417e-05 v(xdco.i6)=-3.02236685e-05 v(xdco.i7)=1.79950406 v(xdco.n1)=0.0180745549 v(xdco.n2)=0.484317988 v(xdco.n3)=1.33972543 v(xdco.pm)=0.87544457
.ic v(xdco.pulse)=0.000269649645 v(xdco.pulseb)=1.81463736 v(xdco.sa0)=2.08220359e-05 v(xdco.sa1)=1.79184984 v(xdco.sa2)=1.79197849 v(xdco.sa3)=1.79201925 v(xdco.sa4)=1.7920788 v(xdco.sa5)=1.79212922
.ic v(xdco.sa6)=1.79213089 v(xdco.sa7)=0.000163885022 v(xdco.sb0)=1.79128544 v(xdco.sb1)=-3.79293548e-06 v(xdco.sb2)=-7.75065296e-06 v(xdco.sb3)=-1.16549945e-05 v(xdco.sb4)=-1.15260267e-05 v(xdco.sb5)=-1.01321666e-05
.ic v(xdco.sb6)=-8.36927827e-06 v(xdco.sb7)=1.79176786 v(xdco.vg)=0.686813781 v(xdco.vr)=1.34326844 v(xdco.vsd)=1.79316897 v(xdco.vsf)=1.79609972 v(xdco.vsh)=1.79491105 v(xdco.x0)=1.81271347
.ic v(xdco.x1)=-0.040412777 v(xdco.x2)=-0.0415591629 v(xdco.x3)=-0.0623172561 v(xdco.x4)=-0.0738082027 v(xdco.x5)=-0.0799562774 v(xdco.x6)=-0.0832710064 v(xdco.x7)=1.78124197 v(xdco.xr0.x0.t1)=1.7995667
.ic v(xdco.xr0.x0.t2)=1.81271247 v(xdco.xr1.x0.t1)=-3.82914234e-05 v(xdco.xr1.x0.t2)=-0.0404097153 v(xdco.xr2.x0.t1)=-3.86274816e-05 v(xdco.xr2.x0.t2)=-0.0415560143 v(xdco.xr3.x0.t1)=-5.37658538e-05 v(xdco.xr3.x0.t2)=-0.0623125346 v(xdco.xr4.x0.t1)=-2.55105772e-05
.ic v(xdco.xr4.x0.t2)=-0.0738026077 v(xdco.xr5.x0.t1)=-2.32459409e-05 v(xdco.xr5.x0.t2)=-0.079950216 v(xdco.xr6.x0.t1)=-3.6535408e-05 v(xdco.xr6.x0.t2)=-0.0832646947 v(xdco.xr7.x0.t1)=1.79950268 v(xdco.xr7.x0.t2)=1.78124336 v(xdco.xrf.x0.t1)=0.686857763
.ic v(xdco.xrf.x0.t2)=0.686813815 v(xdco.y0)=-6.4911156e-06 v(xdco.y1)=1.79878953 v(xdco.y2)=1.79878869 v(xdco.y3)=1.79879197 v(xdco.y4)=1.79879143 v(xdco.y5)=1.79878569 v(xdco.y6)=1.79878352
.ic v(xdco.y7)=-5.61806694e-05 v(xrefrx.a)=0.418522988 v(xrefrx.lowb)=1.79917278 v(xrefrx.mnf)=-1.45955965e-05 v(xrefrx.mph)=1.79751309 v(xrefrx.qnf)=1.02844168e-05 v(xrefrx.qph)=1.7987557 v(xrefrx.xrfb.x0.t1)=0.419569388
.ic v(xrefrx.xrfb.x0.t2)=1.79408055 v(xrefrx.y)=1.79512695 v(xrefrx.z)=-5.3215525e-05
