* Written by make offset-nodesets, which runs benches/offset_record.sp at tt on the schematic
.nodeset v(bypass_h)=8.25775e-10
.nodeset v(charge_h)=6.60737e-10
.nodeset v(en_h)=3.3
.nodeset v(enb_h)=6.62468e-10
.nodeset v(inn)=0.6
.nodeset v(inp)=0.6
.nodeset v(iref)=2.42638
.nodeset v(outn)=0.575928
.nodeset v(outp)=0.575928
.nodeset v(vreg)=1.13428
.nodeset v(xdummies.a0_off)=1.13428
.nodeset v(xdummies.a0_on)=1.18579e-07
.nodeset v(xdummies.a1_off)=4.20192e-08
.nodeset v(xdummies.a1_on)=1.13428
.nodeset v(xdummies.at0_off)=4.18463e-08
.nodeset v(xdummies.at0_on)=1.13428
.nodeset v(xdummies.at1_off)=1.13428
.nodeset v(xdummies.at1_on)=2.42645e-07
.nodeset v(xdummies.at2_off)=1.13428
.nodeset v(xdummies.at2_on)=2.42645e-07
.nodeset v(xdummies.b0_off)=1.13428
.nodeset v(xdummies.b0_on)=1.18579e-07
.nodeset v(xdummies.b1_off)=1.13428
.nodeset v(xdummies.b1_on)=1.59934e-07
.nodeset v(xdummies.bt0_off)=4.18463e-08
.nodeset v(xdummies.bt0_on)=1.13428
.nodeset v(xdummies.bt1_off)=1.13428
.nodeset v(xdummies.bt1_on)=2.42645e-07
.nodeset v(xdummies.bt2_off)=1.13428
.nodeset v(xdummies.bt2_on)=2.42645e-07
.nodeset v(xdummies.dummy_na0)=0.575731
.nodeset v(xdummies.dummy_na1)=3.27197e-07
.nodeset v(xdummies.dummy_nb0)=0.575731
.nodeset v(xdummies.dummy_nb1)=0.575731
.nodeset v(xdummies.dummy_nt0a)=6.47745e-07
.nodeset v(xdummies.dummy_nt0b)=6.47745e-07
.nodeset v(xdummies.dummy_nt1a)=0.575731
.nodeset v(xdummies.dummy_nt1b)=0.575731
.nodeset v(xdummies.dummy_nt2a)=0.575731
.nodeset v(xdummies.dummy_nt2b)=0.575731
.nodeset v(xdummies.dummy_pa0)=0.575731
.nodeset v(xdummies.dummy_pa1)=3.27197e-07
.nodeset v(xdummies.dummy_pb0)=0.575731
.nodeset v(xdummies.dummy_pb1)=0.575731
.nodeset v(xdummies.dummy_pt0a)=6.47745e-07
.nodeset v(xdummies.dummy_pt0b)=6.47745e-07
.nodeset v(xdummies.dummy_pt1a)=0.575731
.nodeset v(xdummies.dummy_pt1b)=0.575731
.nodeset v(xdummies.dummy_pt2a)=0.575731
.nodeset v(xdummies.dummy_pt2b)=0.575731
.nodeset v(xdummies.xna0.sn)=0.00454563
.nodeset v(xdummies.xna0.sp)=1.12729
.nodeset v(xdummies.xna1.sn)=0.000265452
.nodeset v(xdummies.xna1.sp)=0.236907
.nodeset v(xdummies.xnb0.sn)=0.00454563
.nodeset v(xdummies.xnb0.sp)=1.12729
.nodeset v(xdummies.xnb1_.sn)=0.00454564
.nodeset v(xdummies.xnb1_.sp)=1.12729
.nodeset v(xdummies.xnt0_.sn)=0.000348543
.nodeset v(xdummies.xnt0_.sp)=0.236909
.nodeset v(xdummies.xnt0a.sn)=0.000348543
.nodeset v(xdummies.xnt0a.sp)=0.236909
.nodeset v(xdummies.xnt1_.sn)=0.00454564
.nodeset v(xdummies.xnt1_.sp)=1.12729
.nodeset v(xdummies.xnt1a.sn)=0.00454564
.nodeset v(xdummies.xnt1a.sp)=1.12729
.nodeset v(xdummies.xnt2_.sn)=0.00454564
.nodeset v(xdummies.xnt2_.sp)=1.12729
.nodeset v(xdummies.xnt2a.sn)=0.00454564
.nodeset v(xdummies.xnt2a.sp)=1.12729
.nodeset v(xdummies.xpa0.sn)=0.00454563
.nodeset v(xdummies.xpa0.sp)=1.12729
.nodeset v(xdummies.xpa1.sn)=0.000265452
.nodeset v(xdummies.xpa1.sp)=0.236907
.nodeset v(xdummies.xpb0.sn)=0.00454563
.nodeset v(xdummies.xpb0.sp)=1.12729
.nodeset v(xdummies.xpb1_.sn)=0.00454564
.nodeset v(xdummies.xpb1_.sp)=1.12729
.nodeset v(xdummies.xpt0_.sn)=0.000348543
.nodeset v(xdummies.xpt0_.sp)=0.236909
.nodeset v(xdummies.xpt0a.sn)=0.000348543
.nodeset v(xdummies.xpt0a.sp)=0.236909
.nodeset v(xdummies.xpt1_.sn)=0.00454564
.nodeset v(xdummies.xpt1_.sp)=1.12729
.nodeset v(xdummies.xpt1a.sn)=0.00454564
.nodeset v(xdummies.xpt1a.sp)=1.12729
.nodeset v(xdummies.xpt2_.sn)=0.00454564
.nodeset v(xdummies.xpt2_.sp)=1.12729
.nodeset v(xdummies.xpt2a.sn)=0.00454564
.nodeset v(xdummies.xpt2a.sp)=1.12729
.nodeset v(xinput.bias)=0.575729
.nodeset v(xinput.xb.sn)=0.00454551
.nodeset v(xinput.xb.sp)=1.12729
.nodeset v(xinput.xcn.1)=0.6
.nodeset v(xinput.xcp.1)=0.6
.nodeset v(xinput.xrn.dt)=0
.nodeset v(xinput.xrp.dt)=0
.nodeset v(xn)=0.575612
.nodeset v(xp)=0.575612
.nodeset v(xpost.b0_en)=1.75461e-07
.nodeset v(xpost.b0_enb)=1.13428
.nodeset v(xpost.b1_en)=2.73832e-07
.nodeset v(xpost.b1_enb)=1.13428
.nodeset v(xpost.bt0_en)=1.13428
.nodeset v(xpost.bt0_enb)=1.9342e-07
.nodeset v(xpost.bt1_en)=4.70582e-07
.nodeset v(xpost.bt1_enb)=1.13428
.nodeset v(xpost.bt2_en)=4.70582e-07
.nodeset v(xpost.bt2_enb)=1.13428
.nodeset v(xpost.cmo)=0.575861
.nodeset v(xpost.lpn)=0.57582
.nodeset v(xpost.lpp)=0.57582
.nodeset v(xpost.xcc.1)=0.575861
.nodeset v(xpost.xcm.sn)=0.00455281
.nodeset v(xpost.xcm.sp)=1.1273
.nodeset v(xpost.xnb0.sn)=0.382464
.nodeset v(xpost.xnb0.sp)=0.742808
.nodeset v(xpost.xnb1_.sn)=0.382464
.nodeset v(xpost.xnb1_.sp)=0.742809
.nodeset v(xpost.xnc.1)=0.57582
.nodeset v(xpost.xnd.sn)=0.00455054
.nodeset v(xpost.xnd.sp)=1.1273
.nodeset v(xpost.xnf.sn)=0.0045411
.nodeset v(xpost.xnf.sp)=1.12728
.nodeset v(xpost.xnl.sn)=0.00454078
.nodeset v(xpost.xnl.sp)=1.12728
.nodeset v(xpost.xnr.dt)=0
.nodeset v(xpost.xns.sn)=0.00455086
.nodeset v(xpost.xns.sp)=1.1273
.nodeset v(xpost.xnt0_.sn)=0.00454078
.nodeset v(xpost.xnt0_.sp)=1.12728
.nodeset v(xpost.xnt1_.sn)=0.382463
.nodeset v(xpost.xnt1_.sp)=0.742809
.nodeset v(xpost.xnt2_.sn)=0.382463
.nodeset v(xpost.xnt2_.sp)=0.742809
.nodeset v(xpost.xpb0.sn)=0.382464
.nodeset v(xpost.xpb0.sp)=0.742808
.nodeset v(xpost.xpb1_.sn)=0.382464
.nodeset v(xpost.xpb1_.sp)=0.742809
.nodeset v(xpost.xpc.1)=0.57582
.nodeset v(xpost.xpd.sn)=0.00455054
.nodeset v(xpost.xpd.sp)=1.1273
.nodeset v(xpost.xpf.sn)=0.0045411
.nodeset v(xpost.xpf.sp)=1.12728
.nodeset v(xpost.xpl.sn)=0.00454078
.nodeset v(xpost.xpl.sp)=1.12728
.nodeset v(xpost.xpr.dt)=0
.nodeset v(xpost.xps.sn)=0.00455086
.nodeset v(xpost.xps.sp)=1.1273
.nodeset v(xpost.xpt0_.sn)=0.00454078
.nodeset v(xpost.xpt0_.sp)=1.12728
.nodeset v(xpost.xpt1_.sn)=0.382463
.nodeset v(xpost.xpt1_.sp)=0.742809
.nodeset v(xpost.xpt2_.sn)=0.382463
.nodeset v(xpost.xpt2_.sp)=0.742809
.nodeset v(xpre.a0_en)=1.76735e-07
.nodeset v(xpre.a0_enb)=1.13428
.nodeset v(xpre.a1_en)=1.13428
.nodeset v(xpre.a1_enb)=1.17858e-07
.nodeset v(xpre.at0_en)=1.13428
.nodeset v(xpre.at0_enb)=1.9359e-07
.nodeset v(xpre.at1_en)=4.75678e-07
.nodeset v(xpre.at1_enb)=1.13428
.nodeset v(xpre.at2_en)=4.75678e-07
.nodeset v(xpre.at2_enb)=1.13428
.nodeset v(xpre.cm)=0.575646
.nodeset v(xpre.lpn)=0.575936
.nodeset v(xpre.lpp)=0.575936
.nodeset v(xpre.xcc.1)=0.575646
.nodeset v(xpre.xcm.sn)=0.00454094
.nodeset v(xpre.xcm.sp)=1.12728
.nodeset v(xpre.xna0.sn)=0.382094
.nodeset v(xpre.xna0.sp)=0.734898
.nodeset v(xpre.xna1.sn)=0.00453911
.nodeset v(xpre.xna1.sp)=1.12728
.nodeset v(xpre.xnc.1)=0.575936
.nodeset v(xpre.xnd.sn)=0.00455697
.nodeset v(xpre.xnd.sp)=1.1273
.nodeset v(xpre.xnf.sn)=0.00453911
.nodeset v(xpre.xnf.sp)=1.12728
.nodeset v(xpre.xnl.sn)=0.00454
.nodeset v(xpre.xnl.sp)=1.12728
.nodeset v(xpre.xnr.dt)=0
.nodeset v(xpre.xns.sn)=0.00455608
.nodeset v(xpre.xns.sp)=1.1273
.nodeset v(xpre.xnt0a.sn)=0.00453911
.nodeset v(xpre.xnt0a.sp)=1.12728
.nodeset v(xpre.xnt1a.sn)=0.382094
.nodeset v(xpre.xnt1a.sp)=0.734901
.nodeset v(xpre.xnt2a.sn)=0.382094
.nodeset v(xpre.xnt2a.sp)=0.734901
.nodeset v(xpre.xpa0.sn)=0.382094
.nodeset v(xpre.xpa0.sp)=0.734898
.nodeset v(xpre.xpa1.sn)=0.00453911
.nodeset v(xpre.xpa1.sp)=1.12728
.nodeset v(xpre.xpc.1)=0.575936
.nodeset v(xpre.xpd.sn)=0.00455697
.nodeset v(xpre.xpd.sp)=1.1273
.nodeset v(xpre.xpf.sn)=0.00453911
.nodeset v(xpre.xpf.sp)=1.12728
.nodeset v(xpre.xpl.sn)=0.00454
.nodeset v(xpre.xpl.sp)=1.12728
.nodeset v(xpre.xpr.dt)=0
.nodeset v(xpre.xps.sn)=0.00455608
.nodeset v(xpre.xps.sp)=1.1273
.nodeset v(xpre.xpt0a.sn)=0.00453911
.nodeset v(xpre.xpt0a.sp)=1.12728
.nodeset v(xpre.xpt1a.sn)=0.382094
.nodeset v(xpre.xpt1a.sp)=0.734901
.nodeset v(xpre.xpt2a.sn)=0.382094
.nodeset v(xpre.xpt2a.sp)=0.734901
.nodeset v(xrail.cg)=2.14216
.nodeset v(xrail.chargeb)=3.3
.nodeset v(xrail.chd)=1.13428
.nodeset v(xrail.chg)=2.96435
.nodeset v(xrail.cz)=0.8334
.nodeset v(xrail.na)=1.17257
.nodeset v(xrail.out1)=0.8334
.nodeset v(xrail.park)=0.837637
.nodeset v(xrail.pg)=2.00452
.nodeset v(xrail.pgate)=2.00452
.nodeset v(xrail.rep)=1.13325
.nodeset v(xrail.tail)=2.41975
.nodeset v(xrail.xc1.1)=0.8334
.nodeset v(xrail.xc2.1)=1.13428
.nodeset v(xrail.xr1.dt)=0
.nodeset v(xrail.xr2.dt)=0
.nodeset v(xrail.xu1.r1)=0.575234
.nodeset v(xrail.xu1.r10)=0.575234
.nodeset v(xrail.xu1.r11)=0.575234
.nodeset v(xrail.xu1.r12)=0.575234
.nodeset v(xrail.xu1.r13)=0.575234
.nodeset v(xrail.xu1.r14)=0.575234
.nodeset v(xrail.xu1.r15)=0.575234
.nodeset v(xrail.xu1.r16)=0.575234
.nodeset v(xrail.xu1.r2)=0.575234
.nodeset v(xrail.xu1.r3)=0.575234
.nodeset v(xrail.xu1.r4)=0.575234
.nodeset v(xrail.xu1.r5)=0.575234
.nodeset v(xrail.xu1.r6)=0.575234
.nodeset v(xrail.xu1.r7)=0.575234
.nodeset v(xrail.xu1.r8)=0.575234
.nodeset v(xrail.xu1.r9)=0.575234
.nodeset v(xrail.xu1.xu1.sn)=0.0045249
.nodeset v(xrail.xu1.xu1.sp)=1.12629
.nodeset v(xrail.xu1.xu10.sn)=0.0045249
.nodeset v(xrail.xu1.xu10.sp)=1.12629
.nodeset v(xrail.xu1.xu11.sn)=0.0045249
.nodeset v(xrail.xu1.xu11.sp)=1.12629
.nodeset v(xrail.xu1.xu12.sn)=0.0045249
.nodeset v(xrail.xu1.xu12.sp)=1.12629
.nodeset v(xrail.xu1.xu13.sn)=0.0045249
.nodeset v(xrail.xu1.xu13.sp)=1.12629
.nodeset v(xrail.xu1.xu14.sn)=0.0045249
.nodeset v(xrail.xu1.xu14.sp)=1.12629
.nodeset v(xrail.xu1.xu15.sn)=0.0045249
.nodeset v(xrail.xu1.xu15.sp)=1.12629
.nodeset v(xrail.xu1.xu16.sn)=0.0045249
.nodeset v(xrail.xu1.xu16.sp)=1.12629
.nodeset v(xrail.xu1.xu2.sn)=0.0045249
.nodeset v(xrail.xu1.xu2.sp)=1.12629
.nodeset v(xrail.xu1.xu3.sn)=0.0045249
.nodeset v(xrail.xu1.xu3.sp)=1.12629
.nodeset v(xrail.xu1.xu4.sn)=0.0045249
.nodeset v(xrail.xu1.xu4.sp)=1.12629
.nodeset v(xrail.xu1.xu5.sn)=0.0045249
.nodeset v(xrail.xu1.xu5.sp)=1.12629
.nodeset v(xrail.xu1.xu6.sn)=0.0045249
.nodeset v(xrail.xu1.xu6.sp)=1.12629
.nodeset v(xrail.xu1.xu7.sn)=0.0045249
.nodeset v(xrail.xu1.xu7.sp)=1.12629
.nodeset v(xrail.xu1.xu8.sn)=0.0045249
.nodeset v(xrail.xu1.xu8.sp)=1.12629
.nodeset v(xrail.xu1.xu9.sn)=0.0045249
.nodeset v(xrail.xu1.xu9.sp)=1.12629
.nodeset v(xrail.xu2.r1)=0.575234
.nodeset v(xrail.xu2.r10)=0.575234
.nodeset v(xrail.xu2.r11)=0.575234
.nodeset v(xrail.xu2.r12)=0.575234
.nodeset v(xrail.xu2.r13)=0.575234
.nodeset v(xrail.xu2.r14)=0.575234
.nodeset v(xrail.xu2.r15)=0.575234
.nodeset v(xrail.xu2.r16)=0.575234
.nodeset v(xrail.xu2.r2)=0.575234
.nodeset v(xrail.xu2.r3)=0.575234
.nodeset v(xrail.xu2.r4)=0.575234
.nodeset v(xrail.xu2.r5)=0.575234
.nodeset v(xrail.xu2.r6)=0.575234
.nodeset v(xrail.xu2.r7)=0.575234
.nodeset v(xrail.xu2.r8)=0.575234
.nodeset v(xrail.xu2.r9)=0.575234
.nodeset v(xrail.xu2.xu1.sn)=0.0045249
.nodeset v(xrail.xu2.xu1.sp)=1.12629
.nodeset v(xrail.xu2.xu10.sn)=0.0045249
.nodeset v(xrail.xu2.xu10.sp)=1.12629
.nodeset v(xrail.xu2.xu11.sn)=0.0045249
.nodeset v(xrail.xu2.xu11.sp)=1.12629
.nodeset v(xrail.xu2.xu12.sn)=0.0045249
.nodeset v(xrail.xu2.xu12.sp)=1.12629
.nodeset v(xrail.xu2.xu13.sn)=0.0045249
.nodeset v(xrail.xu2.xu13.sp)=1.12629
.nodeset v(xrail.xu2.xu14.sn)=0.0045249
.nodeset v(xrail.xu2.xu14.sp)=1.12629
.nodeset v(xrail.xu2.xu15.sn)=0.0045249
.nodeset v(xrail.xu2.xu15.sp)=1.12629
.nodeset v(xrail.xu2.xu16.sn)=0.0045249
.nodeset v(xrail.xu2.xu16.sp)=1.12629
.nodeset v(xrail.xu2.xu2.sn)=0.0045249
.nodeset v(xrail.xu2.xu2.sp)=1.12629
.nodeset v(xrail.xu2.xu3.sn)=0.0045249
.nodeset v(xrail.xu2.xu3.sp)=1.12629
.nodeset v(xrail.xu2.xu4.sn)=0.0045249
.nodeset v(xrail.xu2.xu4.sp)=1.12629
.nodeset v(xrail.xu2.xu5.sn)=0.0045249
.nodeset v(xrail.xu2.xu5.sp)=1.12629
.nodeset v(xrail.xu2.xu6.sn)=0.0045249
.nodeset v(xrail.xu2.xu6.sp)=1.12629
.nodeset v(xrail.xu2.xu7.sn)=0.0045249
.nodeset v(xrail.xu2.xu7.sp)=1.12629
.nodeset v(xrail.xu2.xu8.sn)=0.0045249
.nodeset v(xrail.xu2.xu8.sp)=1.12629
.nodeset v(xrail.xu2.xu9.sn)=0.0045249
.nodeset v(xrail.xu2.xu9.sp)=1.12629
.nodeset v(xrail.xu3.r1)=0.575234
.nodeset v(xrail.xu3.r10)=0.575234
.nodeset v(xrail.xu3.r11)=0.575234
.nodeset v(xrail.xu3.r12)=0.575234
.nodeset v(xrail.xu3.r13)=0.575234
.nodeset v(xrail.xu3.r14)=0.575234
.nodeset v(xrail.xu3.r15)=0.575234
.nodeset v(xrail.xu3.r16)=0.575234
.nodeset v(xrail.xu3.r2)=0.575234
.nodeset v(xrail.xu3.r3)=0.575234
.nodeset v(xrail.xu3.r4)=0.575234
.nodeset v(xrail.xu3.r5)=0.575234
.nodeset v(xrail.xu3.r6)=0.575234
.nodeset v(xrail.xu3.r7)=0.575234
.nodeset v(xrail.xu3.r8)=0.575234
.nodeset v(xrail.xu3.r9)=0.575234
.nodeset v(xrail.xu3.xu1.sn)=0.0045249
.nodeset v(xrail.xu3.xu1.sp)=1.12629
.nodeset v(xrail.xu3.xu10.sn)=0.0045249
.nodeset v(xrail.xu3.xu10.sp)=1.12629
.nodeset v(xrail.xu3.xu11.sn)=0.0045249
.nodeset v(xrail.xu3.xu11.sp)=1.12629
.nodeset v(xrail.xu3.xu12.sn)=0.0045249
.nodeset v(xrail.xu3.xu12.sp)=1.12629
.nodeset v(xrail.xu3.xu13.sn)=0.0045249
.nodeset v(xrail.xu3.xu13.sp)=1.12629
.nodeset v(xrail.xu3.xu14.sn)=0.0045249
.nodeset v(xrail.xu3.xu14.sp)=1.12629
.nodeset v(xrail.xu3.xu15.sn)=0.0045249
.nodeset v(xrail.xu3.xu15.sp)=1.12629
.nodeset v(xrail.xu3.xu16.sn)=0.0045249
.nodeset v(xrail.xu3.xu16.sp)=1.12629
.nodeset v(xrail.xu3.xu2.sn)=0.0045249
.nodeset v(xrail.xu3.xu2.sp)=1.12629
.nodeset v(xrail.xu3.xu3.sn)=0.0045249
.nodeset v(xrail.xu3.xu3.sp)=1.12629
.nodeset v(xrail.xu3.xu4.sn)=0.0045249
.nodeset v(xrail.xu3.xu4.sp)=1.12629
.nodeset v(xrail.xu3.xu5.sn)=0.0045249
.nodeset v(xrail.xu3.xu5.sp)=1.12629
.nodeset v(xrail.xu3.xu6.sn)=0.0045249
.nodeset v(xrail.xu3.xu6.sp)=1.12629
.nodeset v(xrail.xu3.xu7.sn)=0.0045249
.nodeset v(xrail.xu3.xu7.sp)=1.12629
.nodeset v(xrail.xu3.xu8.sn)=0.0045249
.nodeset v(xrail.xu3.xu8.sp)=1.12629
.nodeset v(xrail.xu3.xu9.sn)=0.0045249
.nodeset v(xrail.xu3.xu9.sp)=1.12629
.nodeset v(xrail.xu4.r1)=0.575234
.nodeset v(xrail.xu4.r10)=0.575234
.nodeset v(xrail.xu4.r11)=0.575234
.nodeset v(xrail.xu4.r12)=0.575234
.nodeset v(xrail.xu4.r13)=0.575234
.nodeset v(xrail.xu4.r14)=0.575234
.nodeset v(xrail.xu4.r15)=0.575234
.nodeset v(xrail.xu4.r16)=0.575234
.nodeset v(xrail.xu4.r2)=0.575234
.nodeset v(xrail.xu4.r3)=0.575234
.nodeset v(xrail.xu4.r4)=0.575234
.nodeset v(xrail.xu4.r5)=0.575234
.nodeset v(xrail.xu4.r6)=0.575234
.nodeset v(xrail.xu4.r7)=0.575234
.nodeset v(xrail.xu4.r8)=0.575234
.nodeset v(xrail.xu4.r9)=0.575234
.nodeset v(xrail.xu4.xu1.sn)=0.0045249
.nodeset v(xrail.xu4.xu1.sp)=1.12629
.nodeset v(xrail.xu4.xu10.sn)=0.0045249
.nodeset v(xrail.xu4.xu10.sp)=1.12629
.nodeset v(xrail.xu4.xu11.sn)=0.0045249
.nodeset v(xrail.xu4.xu11.sp)=1.12629
.nodeset v(xrail.xu4.xu12.sn)=0.0045249
.nodeset v(xrail.xu4.xu12.sp)=1.12629
.nodeset v(xrail.xu4.xu13.sn)=0.0045249
.nodeset v(xrail.xu4.xu13.sp)=1.12629
.nodeset v(xrail.xu4.xu14.sn)=0.0045249
.nodeset v(xrail.xu4.xu14.sp)=1.12629
.nodeset v(xrail.xu4.xu15.sn)=0.0045249
.nodeset v(xrail.xu4.xu15.sp)=1.12629
.nodeset v(xrail.xu4.xu16.sn)=0.0045249
.nodeset v(xrail.xu4.xu16.sp)=1.12629
.nodeset v(xrail.xu4.xu2.sn)=0.0045249
.nodeset v(xrail.xu4.xu2.sp)=1.12629
.nodeset v(xrail.xu4.xu3.sn)=0.0045249
.nodeset v(xrail.xu4.xu3.sp)=1.12629
.nodeset v(xrail.xu4.xu4.sn)=0.0045249
.nodeset v(xrail.xu4.xu4.sp)=1.12629
.nodeset v(xrail.xu4.xu5.sn)=0.0045249
.nodeset v(xrail.xu4.xu5.sp)=1.12629
.nodeset v(xrail.xu4.xu6.sn)=0.0045249
.nodeset v(xrail.xu4.xu6.sp)=1.12629
.nodeset v(xrail.xu4.xu7.sn)=0.0045249
.nodeset v(xrail.xu4.xu7.sp)=1.12629
.nodeset v(xrail.xu4.xu8.sn)=0.0045249
.nodeset v(xrail.xu4.xu8.sp)=1.12629
.nodeset v(xrail.xu4.xu9.sn)=0.0045249
.nodeset v(xrail.xu4.xu9.sp)=1.12629
.nodeset v(xref.n1)=0.717556
.nodeset v(xref.ns)=0.100791
.nodeset v(xref.p1)=2.50641
.nodeset v(xref.s5)=0.100496
.nodeset v(xref.su)=0.0172529
.nodeset v(xref.xr1.dt)=0
.nodeset v(xref.xr5.dt)=0
.nodeset v(xslicer.dnn)=1.13428
.nodeset v(xslicer.dnp)=1.13428
.nodeset v(xslicer.dpn)=7.44778e-07
.nodeset v(xslicer.dpp)=7.44778e-07
.nodeset v(xslicer.tailn)=0.451287
.nodeset v(xslicer.tailp)=0.715366
.nodeset v(yn)=0.575633
.nodeset v(yp)=0.575633
