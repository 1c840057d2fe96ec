v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
nbm_delay
Release delay, a cell with half the capacitor
============================================================} -300 -300 0 0 0.3 0.3 {}
T {Ports} -300 -80 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=VBP}
C {iopin.sym} -300 120 0 0 {name=p4 lab=SRC}
C {ipin.sym} -300 160 0 0 {name=p5 lab=NRST}
C {ipin.sym} -300 200 0 0 {name=p6 lab=LAUNCH}
C {ipin.sym} -300 240 0 0 {name=p7 lab=PREV}
C {ipin.sym} -300 280 0 0 {name=p8 lab=NEXT}
C {opin.sym} -300 320 0 0 {name=p9 lab=TAP}
T {Source switch and ramp capacitor} 0 -80 0 0 0.3 0.3 {}
T {The switch closes on PREV and opens on the trip node, ahead of TAP, so two ramps never share SRC.
SRC floats between cells and returns to the same level at every handoff, so its charge cancels.} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=Mswitch_prev l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=SRC}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=PREV}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=switch_middle}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VSS}
T {NMOS, because the ramp starts at ground} 150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 350 0 0 {name=Mswitch_trip l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 320 0 0 {name=l5 lab=switch_middle}
C {lab_pin.sym} 80 350 0 0 {name=l6 lab=trip}
C {lab_pin.sym} 120 380 0 0 {name=l7 lab=ramp}
C {lab_pin.sym} 120 350 0 0 {name=l8 lab=VSS}
T {W 0.3u: small load on the trip node} 150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=Cdelay model=cap_cmim w=2.9e-6 l=2.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l9 lab=ramp}
C {lab_pin.sym} 100 630 0 0 {name=l10 lab=VSS}
T {13 fF, half of the cell's 48 fF with the node's devices} 150 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 850 0 0 {name=Mclear l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 820 0 0 {name=l11 lab=ramp}
C {lab_pin.sym} 80 850 0 0 {name=l12 lab=NEXT}
C {lab_pin.sym} 120 880 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 120 850 0 0 {name=l14 lab=VSS}
T {clears the ramp once the next cell fires} 150 840 0 0 0.2 0.2 {}
T {Trip stage} 400 -80 0 0 0.3 0.3 {}
T {The fired state is the charge left on the ramp, which holds the trip node low until NEXT clears it.} 400 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=Mtrip l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 70 0 0 {name=l15 lab=trip}
C {lab_pin.sym} 380 100 0 0 {name=l16 lab=ramp}
C {lab_pin.sym} 420 130 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l18 lab=VSS}
T {2 um2: VT mismatch 2.8 mV, W/L 2: trip below 0.5 V at slow} 450 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 350 0 0 {name=Mload l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 420 320 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 380 350 0 0 {name=l20 lab=VBP}
C {lab_pin.sym} 420 380 0 0 {name=l21 lab=trip}
C {lab_pin.sym} 420 350 0 0 {name=l22 lab=VDD}
T {about 2.5 uA on VBP, narrow for a small trip node} 450 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mhold l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 570 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l24 lab=TAP}
C {lab_pin.sym} 420 630 0 0 {name=l25 lab=ramp}
C {lab_pin.sym} 420 600 0 0 {name=l26 lab=VSS}
T {Lift the fired ramp from TAP against leakage, because nbm_delay holds its state for a whole conversion.
TAP and not the trip node drives it, to keep the trip node small.} 400 680 0 0 0.2 0.2 {}
T {Tap driver} 700 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=Mtap_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 720 70 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l28 lab=trip}
C {lab_pin.sym} 720 130 0 0 {name=l29 lab=TAP}
C {lab_pin.sym} 720 100 0 0 {name=l30 lab=VDD}
T {small, as it loads the trip node} 750 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 350 0 0 {name=Mtap_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 720 320 0 0 {name=l31 lab=TAP}
C {lab_pin.sym} 680 350 0 0 {name=l32 lab=trip}
C {lab_pin.sym} 720 380 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 720 350 0 0 {name=l34 lab=VSS}
T {Launch value while NRST is low} 1000 -80 0 0 0.3 0.3 {}
T {The gate passes the tied level of LAUNCH onto the ramp during reset, so cell 0 is held fired and the others clear.} 1000 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=Mlaunch_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 70 0 0 {name=l35 lab=ramp}
C {lab_pin.sym} 980 100 0 0 {name=l36 lab=nrst_b}
C {lab_pin.sym} 1020 130 0 0 {name=l37 lab=LAUNCH}
C {lab_pin.sym} 1020 100 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=Mlaunch_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 320 0 0 {name=l39 lab=LAUNCH}
C {lab_pin.sym} 980 350 0 0 {name=l40 lab=NRST}
C {lab_pin.sym} 1020 380 0 0 {name=l41 lab=ramp}
C {lab_pin.sym} 1020 350 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=Mreset_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1320 70 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1280 100 0 0 {name=l44 lab=NRST}
C {lab_pin.sym} 1320 130 0 0 {name=l45 lab=nrst_b}
C {lab_pin.sym} 1320 100 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 350 0 0 {name=Mreset_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1320 320 0 0 {name=l47 lab=nrst_b}
C {lab_pin.sym} 1280 350 0 0 {name=l48 lab=NRST}
C {lab_pin.sym} 1320 380 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1320 350 0 0 {name=l50 lab=VSS}
T {Trip node held high in reset} 1600 -80 0 0 0.3 0.3 {}
T {With EN low the trip load on VBP is off, so a cleared cell's trip node would float into the TAP inverter. The pair holds it at VDD while NRST is low, except in the launch cell, whose fired ramp holds it low.} 1600 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=Mpark_reset l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 70 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1580 100 0 0 {name=l52 lab=NRST}
C {lab_pin.sym} 1620 130 0 0 {name=l53 lab=park_middle}
C {lab_pin.sym} 1620 100 0 0 {name=l54 lab=VDD}
T {minimum width, off while running} 1650 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 350 0 0 {name=Mpark_launch l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 320 0 0 {name=l55 lab=park_middle}
C {lab_pin.sym} 1580 350 0 0 {name=l56 lab=LAUNCH}
C {lab_pin.sym} 1620 380 0 0 {name=l57 lab=trip}
C {lab_pin.sym} 1620 350 0 0 {name=l58 lab=VDD}
T {blocks the pull-up in the launch cell} 1650 340 0 0 0.2 0.2 {}
