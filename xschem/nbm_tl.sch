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
T {Stacked loop: VSG(MA) + VSG(MB) = VSG(MY) + VSG(MX), every loop source in its own n-well} -600 -720 0 0 0.4 0.4 {}
T {Loop devices share L = 0.75u, so W sets the size ratio. S(MA) S(MB) = S(MX) S(MY) = 56 x 336.} -600 -680 0 0 0.3 0.3 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=EN}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=IX}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=IREF}
C {opin.sym} -600 -450 0 0 {name=p6 lab=IY}
C {opin.sym} -600 -420 0 0 {name=p7 lab=IYD}
C {opin.sym} -600 -390 0 0 {name=p8 lab=IREFC}

T {Reference side} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA l=0.75u w=42u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.03p ad=7.98p ps=54.16u pd=46.56u}
C {lab_pin.sym} 20 30 2 0 {name=l1 lab=ref_source}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref_source}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {W/L 56: diode, VSG > 4 UT at fast hot} -100 50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MB l=0.75u w=252u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=48.93p ad=47.88p ps=286.96u pd=279.36u}
C {lab_pin.sym} 380 30 2 0 {name=l5 lab=ref_drain}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=loop_gate}
C {lab_pin.sym} 380 -30 2 0 {name=l7 lab=ref_source}
C {lab_pin.sym} 380 0 2 0 {name=l8 lab=ref_source}
T {W/L 336: keeps S(MA) S(MB) = S(MX) S(MY)} 260 50 0 0 0.2 0.2 {}

T {Input and output side} 720 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MX l=0.75u w=42u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.03p ad=7.98p ps=54.16u pd=46.56u}
C {lab_pin.sym} 740 30 2 0 {name=l9 lab=IX}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=loop_gate}
C {lab_pin.sym} 740 -30 2 0 {name=l11 lab=x_source}
C {lab_pin.sym} 740 0 2 0 {name=l12 lab=x_source}
T {W/L 56: IC 0.024 at 255 nA, slow cold} 620 50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MY l=0.75u w=252u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=48.93p ad=47.88p ps=286.96u pd=279.36u}
C {lab_pin.sym} 1100 30 2 0 {name=l13 lab=y_drain}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=x_source}
C {lab_pin.sym} 1100 -30 2 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1100 0 2 0 {name=l16 lab=VDD}
T {W/L 336: IC 0.01 at 625 nA, slow cold} 980 50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MYD l=0.75u w=252u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=48.93p ad=47.88p ps=286.96u pd=279.36u}
C {lab_pin.sym} 1460 30 2 0 {name=l17 lab=yd_drain}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=x_source}
C {lab_pin.sym} 1460 -30 2 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1460 0 2 0 {name=l20 lab=VDD}
T {copy of MY for IYD} 1340 50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MAC l=0.75u w=42u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.03p ad=7.98p ps=54.16u pd=46.56u}
C {lab_pin.sym} 1820 30 2 0 {name=l21 lab=refc_drain}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=ref_source}
C {lab_pin.sym} 1820 -30 2 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1820 0 2 0 {name=l24 lab=VDD}
T {copy of MA for IREFC} 1700 50 0 0 0.2 0.2 {}

T {Output cascodes} 1080 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 400 0 0 {name=MYC l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 1100 430 2 0 {name=l25 lab=IY}
C {lab_pin.sym} 1060 400 0 0 {name=l26 lab=cascode_bias}
C {lab_pin.sym} 1100 370 2 0 {name=l27 lab=y_drain}
C {lab_pin.sym} 1100 400 2 0 {name=l28 lab=y_drain}
T {W/L 20: small leakage when cut} 980 450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MYDC l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 1460 430 2 0 {name=l29 lab=IYD}
C {lab_pin.sym} 1420 400 0 0 {name=l30 lab=cascode_bias}
C {lab_pin.sym} 1460 370 2 0 {name=l31 lab=yd_drain}
C {lab_pin.sym} 1460 400 2 0 {name=l32 lab=yd_drain}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MACC l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 1820 430 2 0 {name=l33 lab=IREFC}
C {lab_pin.sym} 1780 400 0 0 {name=l34 lab=cascode_bias}
C {lab_pin.sym} 1820 370 2 0 {name=l35 lab=refc_drain}
C {lab_pin.sym} 1820 400 2 0 {name=l36 lab=refc_drain}

T {Servos} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MS l=1.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 740 430 2 0 {name=l37 lab=x_source}
C {lab_pin.sym} 700 400 0 0 {name=l38 lab=IX}
C {lab_pin.sym} 740 370 2 0 {name=l39 lab=feed_source}
C {lab_pin.sym} 740 400 2 0 {name=l40 lab=VDD}
T {flipped follower feeds x_source. W/L 1: feeds MX, MDAMP and MXSINK, stays out of deep triode at fast hot 255 nA} 620 450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 360 400 0 0 {name=MF l=0.75u w=42u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.03p ad=7.98p ps=54.16u pd=46.56u}
C {lab_pin.sym} 380 430 2 0 {name=l41 lab=follower_drain}
C {lab_pin.sym} 340 400 0 0 {name=l42 lab=ref_drain}
C {lab_pin.sym} 380 370 2 0 {name=l43 lab=loop_gate}
C {lab_pin.sym} 380 400 2 0 {name=l44 lab=loop_gate}
T {follower drives loop_gate from ref_drain. W/L 56: small level shift} 260 450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MAF l=0.75u w=42u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.03p ad=7.98p ps=54.16u pd=46.56u}
C {lab_pin.sym} 20 430 2 0 {name=l45 lab=loop_gate}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=ref_source}
C {lab_pin.sym} 20 370 2 0 {name=l47 lab=VDD}
C {lab_pin.sym} 20 400 2 0 {name=l48 lab=VDD}
T {follower bias, copy of IREF} -100 450 0 0 0.2 0.2 {}

T {Bias} 0 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MAB l=0.75u w=10.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.52p ad=2.52p ps=15.44u pd=15.44u}
C {lab_pin.sym} 20 830 2 0 {name=l49 lab=bias_n}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=ref_source}
C {lab_pin.sym} 20 770 2 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 800 2 0 {name=l52 lab=VDD}
T {3 of 12 fingers: IREF/4} -100 850 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 360 800 0 0 {name=MN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 380 770 2 0 {name=l53 lab=bias_n}
C {lab_pin.sym} 340 800 0 0 {name=l54 lab=bias_n}
C {lab_pin.sym} 380 830 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 380 800 2 0 {name=l56 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MPB l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 740 830 2 0 {name=l57 lab=cascode_bias}
C {lab_pin.sym} 700 800 0 0 {name=l58 lab=cascode_bias}
C {lab_pin.sym} 740 770 2 0 {name=l59 lab=VDD}
C {lab_pin.sym} 740 800 2 0 {name=l60 lab=VDD}
T {W/L 1/20: 0.12 to 0.25 V across MY} 620 850 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1100 770 2 0 {name=l61 lab=cascode_bias}
C {lab_pin.sym} 1060 800 0 0 {name=l62 lab=bias_n}
C {lab_pin.sym} 1100 830 2 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1100 800 2 0 {name=l64 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=MK l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1460 770 2 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1420 800 0 0 {name=l66 lab=ref_drain}
C {lab_pin.sym} 1460 830 2 0 {name=l67 lab=loop_gate}
C {lab_pin.sym} 1460 800 2 0 {name=l68 lab=VSS}
T {Lifts loop_gate quickly after enable, because the follower bias alone takes tens of us on the loop gates. Off in operation.} 1340 850 0 0 0.2 0.2 {}

T {Enable} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MSR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 770 2 0 {name=l69 lab=ref_drain}
C {lab_pin.sym} 1780 800 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 1820 830 2 0 {name=l71 lab=IREF}
C {lab_pin.sym} 1820 800 2 0 {name=l72 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 360 1200 0 0 {name=MPA l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 380 1230 2 0 {name=l77 lab=ref_source}
C {lab_pin.sym} 340 1200 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 380 1170 2 0 {name=l79 lab=VDD}
C {lab_pin.sym} 380 1200 2 0 {name=l80 lab=VDD}
T {long and narrow: its off current adds to IREF in MA} 260 1250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MSS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 1230 2 0 {name=l81 lab=feed_source}
C {lab_pin.sym} 700 1200 0 0 {name=l82 lab=en_bar}
C {lab_pin.sym} 740 1170 2 0 {name=l83 lab=VDD}
C {lab_pin.sym} 740 1200 2 0 {name=l84 lab=VDD}
T {cuts MS, the only supply of x_source. IX needs no switch, and its pin starts low.} 620 1250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1200 0 0 {name=MPV l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1100 1230 2 0 {name=l85 lab=cascode_bias}
C {lab_pin.sym} 1060 1200 0 0 {name=l86 lab=EN}
C {lab_pin.sym} 1100 1170 2 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1100 1200 2 0 {name=l88 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=MPG l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1460 1230 2 0 {name=l89 lab=loop_gate}
C {lab_pin.sym} 1420 1200 0 0 {name=l90 lab=EN}
C {lab_pin.sym} 1460 1170 2 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1460 1200 2 0 {name=l92 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MDN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1820 1170 2 0 {name=l93 lab=bias_n}
C {lab_pin.sym} 1780 1200 0 0 {name=l94 lab=en_bar}
C {lab_pin.sym} 1820 1230 2 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1820 1200 2 0 {name=l96 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1630 2 0 {name=l97 lab=en_bar}
C {lab_pin.sym} -20 1600 0 0 {name=l98 lab=EN}
C {lab_pin.sym} 20 1570 2 0 {name=l99 lab=VDD}
C {lab_pin.sym} 20 1600 2 0 {name=l100 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 360 1600 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 380 1570 2 0 {name=l101 lab=en_bar}
C {lab_pin.sym} 340 1600 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 380 1630 2 0 {name=l103 lab=VSS}
C {lab_pin.sym} 380 1600 2 0 {name=l104 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=MSF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 1570 2 0 {name=l105 lab=follower_drain}
C {lab_pin.sym} 700 1600 0 0 {name=l106 lab=EN}
C {lab_pin.sym} 740 1630 2 0 {name=l107 lab=VSS}
C {lab_pin.sym} 740 1600 2 0 {name=l108 lab=VSS}
T {cuts the follower, which conducts while loop_gate is held high} 620 1650 0 0 0.2 0.2 {}
T {Servo damping} 2160 280 0 0 0.4 0.4 {}
T {x_source carries the large MY and MYD gates, and MX alone gives it a conductance of only gm(MX), which is too slow at 16 nA.
MDAMP adds a source conductance that scales with IX, and MXSINK raises the current and gm of MS. Neither current passes the IX pin, so the loop law is unchanged.} 2160 160 0 0 0.2 0.2 {}
T {W/L 168, three times MX: conductance about 3 gm(MX)} 2060 450 0 0 0.2 0.2 {}
T {IREF/4 from bias_n} 2060 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 400 0 0 {name=MDAMP l=0.75u w=126u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=24.99p ad=23.94p ps=147.3u pd=139.7u}
C {lab_pin.sym} 2180 430 2 0 {name=l109 lab=VSS}
C {lab_pin.sym} 2140 400 0 0 {name=l110 lab=loop_gate}
C {lab_pin.sym} 2180 370 2 0 {name=l111 lab=x_source}
C {lab_pin.sym} 2180 400 2 0 {name=l112 lab=x_source}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 800 0 0 {name=MXSINK l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2180 770 2 0 {name=l113 lab=x_source}
C {lab_pin.sym} 2140 800 0 0 {name=l114 lab=bias_n}
C {lab_pin.sym} 2180 830 2 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2180 800 2 0 {name=l116 lab=VSS}
