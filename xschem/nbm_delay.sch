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
C {ipin.sym} -300 120 0 0 {name=p4 lab=VBPC}
C {ipin.sym} -300 160 0 0 {name=p5 lab=NRST}
C {ipin.sym} -300 200 0 0 {name=p6 lab=LAUNCH}
C {ipin.sym} -300 240 0 0 {name=p7 lab=PREV}
C {ipin.sym} -300 280 0 0 {name=p8 lab=NEXT}
C {opin.sym} -300 320 0 0 {name=p9 lab=TAP}
T {Ramp source and capacitor} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=Msource l=4u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.2p ad=1.9p ps=16.4u pd=13.8u}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=source_drain}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDD}
T {ten bias units, IC = 10 ISUM} 150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 350 0 0 {name=Mcascode l=0.5u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.2p ad=1.9p ps=16.4u pd=13.8u}
C {lab_pin.sym} 120 320 0 0 {name=l5 lab=source_drain}
C {lab_pin.sym} 80 350 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 120 380 0 0 {name=l7 lab=cascode_drain}
C {lab_pin.sym} 120 350 0 0 {name=l8 lab=VDD}
T {cascode of the bias contract} 150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=Mswitch l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 570 0 0 {name=l9 lab=cascode_drain}
C {lab_pin.sym} 80 600 0 0 {name=l10 lab=enable}
C {lab_pin.sym} 120 630 0 0 {name=l11 lab=ramp}
C {lab_pin.sym} 120 600 0 0 {name=l12 lab=VSS}
T {NMOS, because the ramp starts at ground; W 1u for its drop at the trip} 150 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 850 0 0 {name=Cdelay model=cap_cmim w=2.05e-6 l=2.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 820 0 0 {name=l13 lab=ramp}
C {lab_pin.sym} 100 880 0 0 {name=l14 lab=VSS}
T {6.6 fF: TAP rises half a cell delay after NRST (release check, typical)} 150 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mclear l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 570 0 0 {name=l15 lab=ramp}
C {lab_pin.sym} 380 600 0 0 {name=l16 lab=clear}
C {lab_pin.sym} 420 630 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l18 lab=VSS}
T {outruns Mfeedback on clear} 450 590 0 0 0.2 0.2 {}
T {Enable, PREV and NRST} 400 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=Mnand_p1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 70 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l20 lab=PREV}
C {lab_pin.sym} 420 130 0 0 {name=l21 lab=enable_b}
C {lab_pin.sym} 420 100 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 350 0 0 {name=Mnand_p2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 320 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 380 350 0 0 {name=l24 lab=NRST}
C {lab_pin.sym} 420 380 0 0 {name=l25 lab=enable_b}
C {lab_pin.sym} 420 350 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=Mnand_n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 720 70 0 0 {name=l27 lab=enable_b}
C {lab_pin.sym} 680 100 0 0 {name=l28 lab=PREV}
C {lab_pin.sym} 720 130 0 0 {name=l29 lab=nand_mid}
C {lab_pin.sym} 720 100 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 350 0 0 {name=Mnand_n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 720 320 0 0 {name=l31 lab=nand_mid}
C {lab_pin.sym} 680 350 0 0 {name=l32 lab=NRST}
C {lab_pin.sym} 720 380 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 720 350 0 0 {name=l34 lab=VSS}
T {Trip stage} 700 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=Mtrip l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 570 0 0 {name=l35 lab=trip}
C {lab_pin.sym} 680 600 0 0 {name=l36 lab=ramp}
C {lab_pin.sym} 720 630 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 720 600 0 0 {name=l38 lab=VSS}
T {2 um2: VT mismatch 2.8 mV, L 2u: low DIBL} 750 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=Mload l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 70 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 980 100 0 0 {name=l40 lab=VBP}
C {lab_pin.sym} 1020 130 0 0 {name=l41 lab=trip}
C {lab_pin.sym} 1020 100 0 0 {name=l42 lab=VDD}
T {one bias unit, 98 nA} 1050 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=Mfeedback l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 320 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 980 350 0 0 {name=l44 lab=trip}
C {lab_pin.sym} 1020 380 0 0 {name=l45 lab=ramp}
C {lab_pin.sym} 1020 350 0 0 {name=l46 lab=VDD}
T {positive feedback, weak against Mclear} 1050 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Mrecover l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 570 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l48 lab=PREV}
C {lab_pin.sym} 1020 630 0 0 {name=l49 lab=trip}
C {lab_pin.sym} 1020 600 0 0 {name=l50 lab=VDD}
T {Restore the trip node at once when PREV falls, because the 98 nA load would take about 20 ns.} 1000 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=Minv_p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1320 70 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1280 100 0 0 {name=l52 lab=trip}
C {lab_pin.sym} 1320 130 0 0 {name=l53 lab=trip_b}
C {lab_pin.sym} 1320 100 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 350 0 0 {name=Minv_n l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1320 320 0 0 {name=l55 lab=trip_b}
C {lab_pin.sym} 1280 350 0 0 {name=l56 lab=trip}
C {lab_pin.sym} 1320 380 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1320 350 0 0 {name=l58 lab=VSS}
T {L 0.5u: limits crowbar on a slow trip node} 1350 340 0 0 0.2 0.2 {}
T {Fired latch} 1300 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=Mset l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1320 570 0 0 {name=l59 lab=fired_b}
C {lab_pin.sym} 1280 600 0 0 {name=l60 lab=trip_b}
C {lab_pin.sym} 1320 630 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1320 600 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=Mreset l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 70 0 0 {name=l63 lab=TAP}
C {lab_pin.sym} 1580 100 0 0 {name=l64 lab=NEXT}
C {lab_pin.sym} 1620 130 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=l66 lab=VSS}
T {outruns Mdrive_p} 1650 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 350 0 0 {name=Mdrive_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1620 320 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1580 350 0 0 {name=l68 lab=fired_b}
C {lab_pin.sym} 1620 380 0 0 {name=l69 lab=TAP}
C {lab_pin.sym} 1620 350 0 0 {name=l70 lab=VDD}
T {drives the tap load} 1650 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=Mdrive_n l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 570 0 0 {name=l71 lab=TAP}
C {lab_pin.sym} 1580 600 0 0 {name=l72 lab=fired_b}
C {lab_pin.sym} 1620 630 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l74 lab=VSS}
T {weak hold, loses to Mlaunch_p} 1650 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=Mkeep_p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1920 70 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1880 100 0 0 {name=l76 lab=TAP}
C {lab_pin.sym} 1920 130 0 0 {name=l77 lab=fired_b}
C {lab_pin.sym} 1920 100 0 0 {name=l78 lab=VDD}
T {weak keeper, loses to Mset} 1950 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 350 0 0 {name=Mkeep_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1920 320 0 0 {name=l79 lab=fired_b}
C {lab_pin.sym} 1880 350 0 0 {name=l80 lab=TAP}
C {lab_pin.sym} 1920 380 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1920 350 0 0 {name=l82 lab=VSS}
T {Launch value while NRST is low} 1900 480 0 0 0.3 0.3 {}
T {The gate passes the tied level of LAUNCH onto TAP during reset, so cell 0 holds the pulse and the others clear.} 1900 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=Mlaunch_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1920 570 0 0 {name=l83 lab=TAP}
C {lab_pin.sym} 1880 600 0 0 {name=l84 lab=nrst_b}
C {lab_pin.sym} 1920 630 0 0 {name=l85 lab=LAUNCH}
C {lab_pin.sym} 1920 600 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=Mlaunch_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2220 70 0 0 {name=l87 lab=LAUNCH}
C {lab_pin.sym} 2180 100 0 0 {name=l88 lab=NRST}
C {lab_pin.sym} 2220 130 0 0 {name=l89 lab=TAP}
C {lab_pin.sym} 2220 100 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 350 0 0 {name=Mrst_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2220 320 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 2180 350 0 0 {name=l92 lab=NRST}
C {lab_pin.sym} 2220 380 0 0 {name=l93 lab=nrst_b}
C {lab_pin.sym} 2220 350 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=Mrst_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2220 570 0 0 {name=l95 lab=nrst_b}
C {lab_pin.sym} 2180 600 0 0 {name=l96 lab=NRST}
C {lab_pin.sym} 2220 630 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 2220 600 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 850 0 0 {name=Mdump l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 820 0 0 {name=l99 lab=cascode_drain}
C {lab_pin.sym} 380 850 0 0 {name=l100 lab=enable_b}
C {lab_pin.sym} 420 880 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 420 850 0 0 {name=l102 lab=VSS}
T {The source runs at all times and is steered to VSS while the cell is idle. A source switched off in between
leaves about 20 fC on the cascode nodes, which lands in Cdelay at the next start.} 400 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 850 0 0 {name=Menable_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 720 820 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 680 850 0 0 {name=l104 lab=enable_b}
C {lab_pin.sym} 720 880 0 0 {name=l105 lab=enable}
C {lab_pin.sym} 720 850 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 850 0 0 {name=Menable_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 820 0 0 {name=l107 lab=enable}
C {lab_pin.sym} 980 850 0 0 {name=l108 lab=enable_b}
C {lab_pin.sym} 1020 880 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1020 850 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 850 0 0 {name=Mclear_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1320 820 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1280 850 0 0 {name=l112 lab=enable}
C {lab_pin.sym} 1320 880 0 0 {name=l113 lab=clear}
C {lab_pin.sym} 1320 850 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 850 0 0 {name=Mclear_n l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 820 0 0 {name=l115 lab=clear}
C {lab_pin.sym} 1580 850 0 0 {name=l116 lab=enable}
C {lab_pin.sym} 1620 880 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1620 850 0 0 {name=l118 lab=VSS}
T {Release the clear a few hundred ps after the switch closes, so the switch's channel charge goes to ground.
L 1u on Mclear_n sets that delay.} 1300 940 0 0 0.2 0.2 {}
