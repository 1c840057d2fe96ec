v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* nbm_tl.sch
* Subthreshold PMOS translinear loop, IY = IREF^2/IX
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=EN}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=IX}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=IREF}
C {opin.sym} -600 -450 0 0 {name=p6 lab=IY}
C {opin.sym} -600 -420 0 0 {name=p7 lab=IYD}
C {opin.sym} -600 -390 0 0 {name=p8 lab=IREFC}
T {Stacked loop: VSG(MA) + VSG(MB) = VSG(MY) + VSG(MX), every loop source in its own n-well} -600 -800 0 0 0.4 0.4 {}
T {Loop devices share L = 0.75u, so W sets the size ratio. S(MA) S(MB) = S(MX) S(MY) = 56 x 336.} -600 -760 0 0 0.3 0.3 {}
T {The loop hangs from loop_top, which the follower MT holds 0.12 to 0.31 V below VDD. At fast 70 C and 255 nA the IY device MY has only 20 mV of VSG,
and without that drop the IX feeder MS would have no drain-source voltage left.} -600 -720 0 0 0.3 0.3 {}
T {Loop} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA l=0.75u w=42u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.33p ad=7.14p ps=53.76u pd=46.08u}
C {lab_pin.sym} 20 30 2 0 {name=l1 lab=ref_source}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref_source}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=loop_top}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=loop_top}
T {W/L 56: reference diode, IC 0.01 at slow cold} -100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MB l=0.75u w=252u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=44.03p ad=42.84p ps=284.2u pd=276.5u}
C {lab_pin.sym} 380 30 2 0 {name=l5 lab=IREF}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=loop_gate}
C {lab_pin.sym} 380 -30 2 0 {name=l7 lab=ref_source}
C {lab_pin.sym} 380 0 2 0 {name=l8 lab=ref_source}
T {W/L 336: S(MA) S(MB) = S(MX) S(MY)} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MX l=0.75u w=42u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.33p ad=7.14p ps=53.76u pd=46.08u}
C {lab_pin.sym} 740 30 2 0 {name=l9 lab=IX}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=loop_gate}
C {lab_pin.sym} 740 -30 2 0 {name=l11 lab=x_source}
C {lab_pin.sym} 740 0 2 0 {name=l12 lab=x_source}
T {W/L 56: IC 0.024 at 255 nA, slow cold} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MY l=0.75u w=252u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=44.03p ad=42.84p ps=284.2u pd=276.5u}
C {lab_pin.sym} 1100 30 2 0 {name=l13 lab=y_drain}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=x_source}
C {lab_pin.sym} 1100 -30 2 0 {name=l15 lab=loop_top}
C {lab_pin.sym} 1100 0 2 0 {name=l16 lab=loop_top}
T {W/L 336: IC 0.01 at 625 nA, slow cold} 980 50 0 0 0.2 0.2 {}
T {Output copies and cascodes} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MYD l=0.75u w=252u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=44.03p ad=42.84p ps=284.2u pd=276.5u}
C {lab_pin.sym} 20 430 2 0 {name=l17 lab=yd_drain}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=x_source}
C {lab_pin.sym} 20 370 2 0 {name=l19 lab=loop_top}
C {lab_pin.sym} 20 400 2 0 {name=l20 lab=loop_top}
T {copy of MY for IYD} -100 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 400 0 0 {name=MAC l=0.75u w=42u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.33p ad=7.14p ps=53.76u pd=46.08u}
C {lab_pin.sym} 380 430 2 0 {name=l21 lab=refc_drain}
C {lab_pin.sym} 340 400 0 0 {name=l22 lab=ref_source}
C {lab_pin.sym} 380 370 2 0 {name=l23 lab=loop_top}
C {lab_pin.sym} 380 400 2 0 {name=l24 lab=loop_top}
T {copy of MA for IREFC} 260 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MYC l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {lab_pin.sym} 740 430 2 0 {name=l25 lab=IY}
C {lab_pin.sym} 700 400 0 0 {name=l26 lab=cascode_bias}
C {lab_pin.sym} 740 370 2 0 {name=l27 lab=y_drain}
C {lab_pin.sym} 740 400 2 0 {name=l28 lab=y_drain}
T {W/L 20: small leakage when cut} 620 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 400 0 0 {name=MYDC l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {lab_pin.sym} 1100 430 2 0 {name=l29 lab=IYD}
C {lab_pin.sym} 1060 400 0 0 {name=l30 lab=cascode_bias}
C {lab_pin.sym} 1100 370 2 0 {name=l31 lab=yd_drain}
C {lab_pin.sym} 1100 400 2 0 {name=l32 lab=yd_drain}
T {as MYC} 980 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MACC l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {lab_pin.sym} 1460 430 2 0 {name=l33 lab=IREFC}
C {lab_pin.sym} 1420 400 0 0 {name=l34 lab=cascode_bias}
C {lab_pin.sym} 1460 370 2 0 {name=l35 lab=refc_drain}
C {lab_pin.sym} 1460 400 2 0 {name=l36 lab=refc_drain}
T {as MYC} 1340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPB l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 430 2 0 {name=l37 lab=cascode_bias}
C {lab_pin.sym} 1780 400 0 0 {name=l38 lab=cascode_bias}
C {lab_pin.sym} 1820 370 2 0 {name=l39 lab=loop_top}
C {lab_pin.sym} 1820 400 2 0 {name=l40 lab=loop_top}
T {W/L 1/20: 0.1 to 0.24 V across MY} 1700 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 400 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2180 370 2 0 {name=l41 lab=cascode_bias}
C {lab_pin.sym} 2140 400 0 0 {name=l42 lab=bias_n}
C {lab_pin.sym} 2180 430 2 0 {name=l43 lab=VSS}
C {lab_pin.sym} 2180 400 2 0 {name=l44 lab=VSS}
T {IREF/4 from bias_n} 2060 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 400 0 0 {name=CCB model=cap_cmim w=25.9e-6 l=25.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l183 lab=cascode_bias}
C {lab_pin.sym} 2520 430 0 0 {name=l184 lab=VSS}
T {1 pF: holds the cascode gate while the neuron ramp couples in through MYC; on VSS, so that MPB charges it from 0 V at EN} 2420 450 0 0 0.2 0.2 {}
T {Bias and loop top} 0 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MAB l=0.75u w=10.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.38p ad=2.38p ps=15.36u pd=15.36u}
C {lab_pin.sym} 20 830 2 0 {name=l45 lab=bias_n}
C {lab_pin.sym} -20 800 0 0 {name=l46 lab=ref_source}
C {lab_pin.sym} 20 770 2 0 {name=l47 lab=loop_top}
C {lab_pin.sym} 20 800 2 0 {name=l48 lab=loop_top}
T {3 of 12 fingers of MA: IREF/4} -100 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 800 0 0 {name=MN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 380 770 2 0 {name=l49 lab=bias_n}
C {lab_pin.sym} 340 800 0 0 {name=l50 lab=bias_n}
C {lab_pin.sym} 380 830 2 0 {name=l51 lab=VSS}
C {lab_pin.sym} 380 800 2 0 {name=l52 lab=VSS}
T {IREF/4 diode of every sink} 260 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MTS l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 740 830 2 0 {name=l53 lab=top_feed}
C {lab_pin.sym} 700 800 0 0 {name=l54 lab=en_bar}
C {lab_pin.sym} 740 770 2 0 {name=l55 lab=VDD}
C {lab_pin.sym} 740 800 2 0 {name=l56 lab=VDD}
T {header: MT leaks tens of nA when off at fast 70 C} 620 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=MT l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=13.6p ps=96.12u pd=85.44u}
C {lab_pin.sym} 1100 770 2 0 {name=l57 lab=top_feed}
C {lab_pin.sym} 1060 800 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 1100 830 2 0 {name=l59 lab=loop_top}
C {lab_pin.sym} 1100 800 2 0 {name=l60 lab=VSS}
T {W/L 160: loop_top 0.12 V below VDD at fast hot, 0.31 V at slow cold} 980 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 800 0 0 {name=MPS l=3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1460 830 2 0 {name=l61 lab=pin_level}
C {lab_pin.sym} 1420 800 0 0 {name=l62 lab=pin_level}
C {lab_pin.sym} 1460 770 2 0 {name=l63 lab=loop_top}
C {lab_pin.sym} 1460 800 2 0 {name=l64 lab=loop_top}
T {W/L 1/6: both pins about 0.42 V below loop_top at slow cold} 1340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MNS l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 770 2 0 {name=l65 lab=pin_level}
C {lab_pin.sym} 1780 800 0 0 {name=l66 lab=bias_n}
C {lab_pin.sym} 1820 830 2 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1820 800 2 0 {name=l68 lab=VSS}
T {IREF/4} 1700 850 0 0 0.2 0.2 {}
T {Reference servo} 0 1080 0 0 0.4 0.4 {}
T {The pair holds IREF at pin_level by steering its tail through the replica MR1, MR2, which sets loop_gate. The replica tracks MA and MB,
so the pair only trims the last tens of millivolts. CREF sets this servo's phase margin, and it is a MIM capacitor because a MOS capacitor's
gate current reaches 5 nA at fast 70 C and would add to IREF.} 2600 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 1170 2 0 {name=l69 lab=feed_source}
C {lab_pin.sym} -20 1200 0 0 {name=l70 lab=IREF}
C {lab_pin.sym} 20 1230 2 0 {name=l71 lab=ref_tail}
C {lab_pin.sym} 20 1200 2 0 {name=l72 lab=VSS}
T {W/L 1: low VGS keeps MNT saturated at slow cold} -100 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1200 0 0 {name=MN2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 380 1170 2 0 {name=l73 lab=loop_gate}
C {lab_pin.sym} 340 1200 0 0 {name=l74 lab=pin_level}
C {lab_pin.sym} 380 1230 2 0 {name=l75 lab=ref_tail}
C {lab_pin.sym} 380 1200 2 0 {name=l76 lab=VSS}
T {as MN1} 260 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MNT l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 740 1170 2 0 {name=l77 lab=ref_tail}
C {lab_pin.sym} 700 1200 0 0 {name=l78 lab=bias_n}
C {lab_pin.sym} 740 1230 2 0 {name=l79 lab=VSS}
C {lab_pin.sym} 740 1200 2 0 {name=l80 lab=VSS}
T {IREF tail} 620 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1200 0 0 {name=MR1 l=0.75u w=51u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.909p ad=8.67p ps=63.73u pd=55.76u}
C {lab_pin.sym} 1100 1230 2 0 {name=l81 lab=replica_mid}
C {lab_pin.sym} 1060 1200 0 0 {name=l82 lab=replica_mid}
C {lab_pin.sym} 1100 1170 2 0 {name=l83 lab=loop_top}
C {lab_pin.sym} 1100 1200 2 0 {name=l84 lab=loop_top}
T {replica of MA at IREF/2} 980 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=MR2 l=0.75u w=51u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.909p ad=8.67p ps=63.73u pd=55.76u}
C {lab_pin.sym} 1460 1230 2 0 {name=l85 lab=loop_gate}
C {lab_pin.sym} 1420 1200 0 0 {name=l86 lab=loop_gate}
C {lab_pin.sym} 1460 1170 2 0 {name=l87 lab=replica_mid}
C {lab_pin.sym} 1460 1200 2 0 {name=l88 lab=replica_mid}
T {replica of MB at IREF/2} 1340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=CREF model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l89 lab=IREF}
C {lab_pin.sym} 1800 1230 0 0 {name=l90 lab=VSS}
T {0.5 pF: phase margin of the reference servo} 1700 1250 0 0 0.2 0.2 {}
T {IX servo} 0 1480 0 0 0.4 0.4 {}
T {MS feeds x_source through the level shift MLS, so this servo is a flipped follower whose gain scales with IX, as the x_source pole does.
The slow pair MN1S, MN2S moves the bias of MLS until IX sits at pin_level. MDAMP and MXSINK carry no IX pin current, so the law is unchanged.} 2600 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MSS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1630 2 0 {name=l91 lab=feed_source}
C {lab_pin.sym} -20 1600 0 0 {name=l92 lab=en_bar}
C {lab_pin.sym} 20 1570 2 0 {name=l93 lab=VDD}
C {lab_pin.sym} 20 1600 2 0 {name=l94 lab=VDD}
T {cuts the IX servo and both pair supplies} -100 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1600 0 0 {name=MS l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 380 1630 2 0 {name=l95 lab=x_source}
C {lab_pin.sym} 340 1600 0 0 {name=l96 lab=shift_out}
C {lab_pin.sym} 380 1570 2 0 {name=l97 lab=feed_source}
C {lab_pin.sym} 380 1600 2 0 {name=l98 lab=VDD}
T {W/L 16: saturated at 1 uA with 0.14 V, small gate for phase margin} 260 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1600 0 0 {name=MLS l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 740 1630 2 0 {name=l99 lab=VSS}
C {lab_pin.sym} 700 1600 0 0 {name=l100 lab=IX}
C {lab_pin.sym} 740 1570 2 0 {name=l101 lab=shift_out}
C {lab_pin.sym} 740 1600 2 0 {name=l102 lab=shift_out}
T {level shift from IX to MS} 620 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1600 0 0 {name=MLB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1100 1630 2 0 {name=l103 lab=shift_out}
C {lab_pin.sym} 1060 1600 0 0 {name=l104 lab=shift_gate}
C {lab_pin.sym} 1100 1570 2 0 {name=l105 lab=feed_source}
C {lab_pin.sym} 1100 1600 2 0 {name=l106 lab=VDD}
T {twice MPLB: level shift bias} 980 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1600 0 0 {name=MPLB l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1460 1630 2 0 {name=l107 lab=shift_gate}
C {lab_pin.sym} 1420 1600 0 0 {name=l108 lab=shift_gate}
C {lab_pin.sym} 1460 1570 2 0 {name=l109 lab=feed_source}
C {lab_pin.sym} 1460 1600 2 0 {name=l110 lab=VDD}
T {mirror of MLB} 1340 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MCLB l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1820 1570 2 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1780 1600 0 0 {name=l112 lab=shift_gate}
C {lab_pin.sym} 1820 1630 2 0 {name=l113 lab=VSS}
C {lab_pin.sym} 1820 1600 2 0 {name=l114 lab=VSS}
T {slows the level shift loop, no voltage while disabled} 1700 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1600 0 0 {name=MN1S l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2180 1570 2 0 {name=l115 lab=shift_gate}
C {lab_pin.sym} 2140 1600 0 0 {name=l116 lab=IX}
C {lab_pin.sym} 2180 1630 2 0 {name=l117 lab=shift_tail}
C {lab_pin.sym} 2180 1600 2 0 {name=l118 lab=VSS}
T {slow pair: IX against pin_level} 2060 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1600 0 0 {name=MN2S l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2540 1570 2 0 {name=l119 lab=feed_source}
C {lab_pin.sym} 2500 1600 0 0 {name=l120 lab=pin_level}
C {lab_pin.sym} 2540 1630 2 0 {name=l121 lab=shift_tail}
C {lab_pin.sym} 2540 1600 2 0 {name=l122 lab=VSS}
T {as MN1S} 2420 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1600 0 0 {name=MNTS l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2900 1570 2 0 {name=l123 lab=shift_tail}
C {lab_pin.sym} 2860 1600 0 0 {name=l124 lab=bias_n}
C {lab_pin.sym} 2900 1630 2 0 {name=l125 lab=VSS}
C {lab_pin.sym} 2900 1600 2 0 {name=l126 lab=VSS}
T {IREF/4 tail} 2780 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 1600 0 0 {name=MDAMP l=0.75u w=126u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22.61p ad=21.42p ps=145.9u pd=138.2u}
C {lab_pin.sym} 3260 1630 2 0 {name=l127 lab=VSS}
C {lab_pin.sym} 3220 1600 0 0 {name=l128 lab=loop_gate}
C {lab_pin.sym} 3260 1570 2 0 {name=l129 lab=x_source}
C {lab_pin.sym} 3260 1600 2 0 {name=l130 lab=x_source}
T {W/L 168: x_source conductance 3 gm(MX)} 3140 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1600 0 0 {name=MXSINK l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3620 1570 2 0 {name=l131 lab=x_source}
C {lab_pin.sym} 3580 1600 0 0 {name=l132 lab=bias_n}
C {lab_pin.sym} 3620 1630 2 0 {name=l133 lab=VSS}
C {lab_pin.sym} 3620 1600 2 0 {name=l134 lab=VSS}
T {IREF/4 keeps MS on at 16 nA} 3500 1650 0 0 0.2 0.2 {}
T {Start-up} 0 1880 0 0 0.4 0.4 {}
T {While IREF is still far below pin_level, MSU1 raises start, which pulls loop_gate down and turns the level shift on, and MSU2 gives bias_n its
first current. Once IREF reaches pin_level both are off. Without them the loop can wait tens of us at slow cold with every bias starved.} 2600 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MSU1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 2030 2 0 {name=l135 lab=start}
C {lab_pin.sym} -20 2000 0 0 {name=l136 lab=IREF}
C {lab_pin.sym} 20 1970 2 0 {name=l137 lab=pin_level}
C {lab_pin.sym} 20 2000 2 0 {name=l138 lab=pin_level}
T {on while IREF is far below pin_level} -100 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2000 0 0 {name=MSUN l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 380 1970 2 0 {name=l139 lab=start}
C {lab_pin.sym} 340 2000 0 0 {name=l140 lab=bias_n}
C {lab_pin.sym} 380 2030 2 0 {name=l141 lab=VSS}
C {lab_pin.sym} 380 2000 2 0 {name=l142 lab=VSS}
T {weak: releases start once biased} 260 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2000 0 0 {name=MSU2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 740 2030 2 0 {name=l143 lab=bias_n}
C {lab_pin.sym} 700 2000 0 0 {name=l144 lab=IREF}
C {lab_pin.sym} 740 1970 2 0 {name=l145 lab=pin_level}
C {lab_pin.sym} 740 2000 2 0 {name=l146 lab=pin_level}
T {first bias current while IREF is low} 620 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2000 0 0 {name=MKS l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1100 1970 2 0 {name=l147 lab=loop_gate}
C {lab_pin.sym} 1060 2000 0 0 {name=l148 lab=start}
C {lab_pin.sym} 1100 2030 2 0 {name=l149 lab=VSS}
C {lab_pin.sym} 1100 2000 2 0 {name=l150 lab=VSS}
T {pulls loop_gate down at start} 980 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2000 0 0 {name=MKL l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1460 1970 2 0 {name=l151 lab=shift_gate}
C {lab_pin.sym} 1420 2000 0 0 {name=l152 lab=start}
C {lab_pin.sym} 1460 2030 2 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1460 2000 2 0 {name=l154 lab=VSS}
T {biases the level shift at start} 1340 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MSUD l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1820 1970 2 0 {name=l155 lab=start}
C {lab_pin.sym} 1780 2000 0 0 {name=l156 lab=en_bar}
C {lab_pin.sym} 1820 2030 2 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1820 2000 2 0 {name=l158 lab=VSS}
T {holds start low while disabled} 1700 2050 0 0 0.2 0.2 {}
T {Enable} 0 2280 0 0 0.4 0.4 {}
T {EN low turns off MT, MSS and every sink, so no branch carries current. loop_gate, cascode_bias and shift_gate are held low, not high,
so that the loop, the output cascodes and the level shift all start at once. No switch sits on a loop current, whose leakage would add to IX or IREF.} 2600 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 2430 2 0 {name=l159 lab=en_bar}
C {lab_pin.sym} -20 2400 0 0 {name=l160 lab=EN}
C {lab_pin.sym} 20 2370 2 0 {name=l161 lab=VDD}
C {lab_pin.sym} 20 2400 2 0 {name=l162 lab=VDD}
T {enable inverter} -100 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2400 0 0 {name=MIN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 380 2370 2 0 {name=l163 lab=en_bar}
C {lab_pin.sym} 340 2400 0 0 {name=l164 lab=EN}
C {lab_pin.sym} 380 2430 2 0 {name=l165 lab=VSS}
C {lab_pin.sym} 380 2400 2 0 {name=l166 lab=VSS}
T {long: low leakage while disabled} 260 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2400 0 0 {name=MDN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 740 2370 2 0 {name=l167 lab=bias_n}
C {lab_pin.sym} 700 2400 0 0 {name=l168 lab=en_bar}
C {lab_pin.sym} 740 2430 2 0 {name=l169 lab=VSS}
C {lab_pin.sym} 740 2400 2 0 {name=l170 lab=VSS}
T {cuts every sink} 620 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2400 0 0 {name=MPV l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1100 2370 2 0 {name=l171 lab=cascode_bias}
C {lab_pin.sym} 1060 2400 0 0 {name=l172 lab=en_bar}
C {lab_pin.sym} 1100 2430 2 0 {name=l173 lab=VSS}
C {lab_pin.sym} 1100 2400 2 0 {name=l174 lab=VSS}
T {cascode gate low for a fast start} 980 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2400 0 0 {name=MPG l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1460 2370 2 0 {name=l175 lab=loop_gate}
C {lab_pin.sym} 1420 2400 0 0 {name=l176 lab=en_bar}
C {lab_pin.sym} 1460 2430 2 0 {name=l177 lab=VSS}
C {lab_pin.sym} 1460 2400 2 0 {name=l178 lab=VSS}
T {loop_gate low for a fast start} 1340 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=MLG l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1820 2370 2 0 {name=l179 lab=shift_gate}
C {lab_pin.sym} 1780 2400 0 0 {name=l180 lab=en_bar}
C {lab_pin.sym} 1820 2430 2 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1820 2400 2 0 {name=l182 lab=VSS}
T {level shift bias on at start} 1700 2450 0 0 0.2 0.2 {}
