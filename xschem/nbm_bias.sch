v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
nbm_bias.sch
Trim array and delay cell bias lines
==========================================================} -1000 -1900 0 0 0.4 0.4 {}
C {iopin.sym} -1000 -1500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -1460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -1420 0 0 {name=p3 lab=EN}
C {ipin.sym} -1000 -1380 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -1000 -1340 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -1000 -1300 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -1000 -1260 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} -1000 -1220 0 0 {name=p8 lab=TRIM4}
C {ipin.sym} -1000 -1180 0 0 {name=p9 lab=TRIM5}
C {iopin.sym} -1000 -1140 0 0 {name=p10 lab=IREFC}
C {opin.sym} -1000 -1100 0 0 {name=p11 lab=VBP}
C {opin.sym} -1000 -1060 0 0 {name=p12 lab=VBPC}
C {opin.sym} -1000 -1020 0 0 {name=p13 lab=VBT}
T {----------------------------------------------------------
Enable inverter
----------------------------------------------------------} -700 -1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -1000 0 0 {name=Menable_p l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -580 -1030 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 -970 0 0 {name=l2 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} -620 -1000 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} -580 -1000 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -800 0 0 {name=Menable_n l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -580 -830 0 0 {name=l5 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} -620 -800 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} -580 -770 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -800 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {L 10u: leakage with EN low at fast hot} -560 -760 0 0 0.2 0.2 {}
T {----------------------------------------------------------
Input, follower and unit gate
----------------------------------------------------------
At fast hot a 1 nA unit needs a VGS of only about 60 mV,
so a unit wired as a diode would sit in triode.
The follower lifts IREFC above the unit gate, which keeps the
input devices saturated, and IREFC also biases every cascode.
Only the 100 nA reference charges IREFC, so the cascode fingers
are short to keep its gate load small. The follower runs at
several times IREF so that the large unit gate stays a fast pole
and the loop settles within 20 us of EN at every corner.} -400 -1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -1000 0 0 {name=Minput_top l=5u w=15.3u ng=102 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.952p ad=2.907p ps=54.96u pd=54.06u}
C {lab_pin.sym} -280 -1030 0 0 {name=l9 sig_type=std_logic lab=IREFC}
C {lab_pin.sym} -320 -1000 0 0 {name=l10 sig_type=std_logic lab=IREFC}
C {lab_pin.sym} -280 -970 0 0 {name=l11 sig_type=std_logic lab=INPUT_MID}
C {lab_pin.sym} -280 -1000 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -800 0 0 {name=Minput_bottom l=50u w=20.4u ng=102 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.936p ad=3.876p ps=60.16u pd=59.16u}
C {lab_pin.sym} -280 -830 0 0 {name=l13 sig_type=std_logic lab=INPUT_MID}
C {lab_pin.sym} -320 -800 0 0 {name=l14 sig_type=std_logic lab=UNIT_GATE}
C {lab_pin.sym} -280 -770 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -800 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {102 units of 0.2u/50u: W/L 1/250 keeps VGS above 0
at fast hot, 10 um2 a unit for matching
cascode 0.15u/5u a unit in every branch} -260 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1200 0 0 {name=Mfollower_switch l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -1230 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -1170 0 0 {name=l18 sig_type=std_logic lab=FOLLOWER}
C {lab_pin.sym} -20 -1200 0 0 {name=l19 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 20 -1200 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=Mfollower l=12u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.428p ad=1.428p ps=9.08u pd=9.08u}
C {lab_pin.sym} 20 -1030 0 0 {name=l21 sig_type=std_logic lab=FOLLOWER}
C {lab_pin.sym} -20 -1000 0 0 {name=l22 sig_type=std_logic lab=IREFC}
C {lab_pin.sym} 20 -970 0 0 {name=l23 sig_type=std_logic lab=UNIT_GATE}
C {lab_pin.sym} 20 -1000 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {W/L 0.35: IREFC near 0.54 V at slow cold,
unit cascodes keep 10 UT at fast hot} 40 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=Msink l=5u w=50u ng=250 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.56p ad=9.5p ps=146u pd=145u}
C {lab_pin.sym} 20 -830 0 0 {name=l25 sig_type=std_logic lab=UNIT_GATE}
C {lab_pin.sym} -20 -800 0 0 {name=l26 sig_type=std_logic lab=UNIT_GATE}
C {lab_pin.sym} 20 -770 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -800 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {250 fingers of 0.2u/5u: 0.5 to 1 uA of
follower current, for phase margin.
Unit finger width, so it tracks the units.} 40 -760 0 0 0.2 0.2 {}
T {----------------------------------------------------------
Fixed 71 units
----------------------------------------------------------} 280 -1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1000 0 0 {name=Mfixed_top l=5u w=10.65u ng=71 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.046p ad=2.046p ps=38.08u pd=38.08u}
C {lab_pin.sym} 320 -1030 0 0 {name=l29 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 280 -1000 0 0 {name=l30 sig_type=std_logic lab=IREFC}
C {lab_pin.sym} 320 -970 0 0 {name=l31 sig_type=std_logic lab=FIXED_MID}
C {lab_pin.sym} 320 -1000 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -800 0 0 {name=Mfixed_bottom l=50u w=14.2u ng=71 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.728p ad=2.728p ps=41.68u pd=41.68u}
C {lab_pin.sym} 320 -830 0 0 {name=l33 sig_type=std_logic lab=FIXED_MID}
C {lab_pin.sym} 280 -800 0 0 {name=l34 sig_type=std_logic lab=UNIT_GATE}
C {lab_pin.sym} 320 -770 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -800 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {----------------------------------------------------------
Binary branches
----------------------------------------------------------
Each bit steers its branch into SUM or DUMP through an NMOS and a
PMOS on the same TRIM line, so no inverter is needed and the unit
devices never change their operating point. Multiples are fingers
of the unit, so each branch keeps the mismatch of its whole area.} 580 -1800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1400 0 0 {name=Mbit0_dump l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 -1430 0 0 {name=l37 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 620 -1370 0 0 {name=l38 sig_type=std_logic lab=BRANCH0}
C {lab_pin.sym} 580 -1400 0 0 {name=l39 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 620 -1400 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1200 0 0 {name=Mbit0_sum l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 -1230 0 0 {name=l41 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 580 -1200 0 0 {name=l42 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 620 -1170 0 0 {name=l43 sig_type=std_logic lab=BRANCH0}
C {lab_pin.sym} 620 -1200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1000 0 0 {name=Mbit0_top l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 -1030 0 0 {name=l45 sig_type=std_logic lab=BRANCH0}
C {lab_pin.sym} 580 -1000 0 0 {name=l46 sig_type=std_logic lab=IREFC}
C {lab_pin.sym} 620 -970 0 0 {name=l47 sig_type=std_logic lab=MID0}
C {lab_pin.sym} 620 -1000 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -800 0 0 {name=Mbit0_bottom l=50u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 620 -830 0 0 {name=l49 sig_type=std_logic lab=MID0}
C {lab_pin.sym} 580 -800 0 0 {name=l50 sig_type=std_logic lab=UNIT_GATE}
C {lab_pin.sym} 620 -770 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -800 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {1 unit} 640 -760 0 0 0.2 0.2 {}
T {L 2u: low off leakage at fast hot} 640 -1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1400 0 0 {name=Mbit1_dump l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 920 -1430 0 0 {name=l53 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 920 -1370 0 0 {name=l54 sig_type=std_logic lab=BRANCH1}
C {lab_pin.sym} 880 -1400 0 0 {name=l55 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 920 -1400 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1200 0 0 {name=Mbit1_sum l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 -1230 0 0 {name=l57 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 880 -1200 0 0 {name=l58 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 920 -1170 0 0 {name=l59 sig_type=std_logic lab=BRANCH1}
C {lab_pin.sym} 920 -1200 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1000 0 0 {name=Mbit1_top l=5u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.057p ps=1.96u pd=1.06u}
C {lab_pin.sym} 920 -1030 0 0 {name=l61 sig_type=std_logic lab=BRANCH1}
C {lab_pin.sym} 880 -1000 0 0 {name=l62 sig_type=std_logic lab=IREFC}
C {lab_pin.sym} 920 -970 0 0 {name=l63 sig_type=std_logic lab=MID1}
C {lab_pin.sym} 920 -1000 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -800 0 0 {name=Mbit1_bottom l=50u w=0.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.076p ps=2.16u pd=1.16u}
C {lab_pin.sym} 920 -830 0 0 {name=l65 sig_type=std_logic lab=MID1}
C {lab_pin.sym} 880 -800 0 0 {name=l66 sig_type=std_logic lab=UNIT_GATE}
C {lab_pin.sym} 920 -770 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -800 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {2 units} 940 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1400 0 0 {name=Mbit2_dump l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 -1430 0 0 {name=l69 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1220 -1370 0 0 {name=l70 sig_type=std_logic lab=BRANCH2}
C {lab_pin.sym} 1180 -1400 0 0 {name=l71 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1220 -1400 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1200 0 0 {name=Mbit2_sum l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 -1230 0 0 {name=l73 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1180 -1200 0 0 {name=l74 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1220 -1170 0 0 {name=l75 sig_type=std_logic lab=BRANCH2}
C {lab_pin.sym} 1220 -1200 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1000 0 0 {name=Mbit2_top l=5u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.159p ad=0.114p ps=3.02u pd=2.12u}
C {lab_pin.sym} 1220 -1030 0 0 {name=l77 sig_type=std_logic lab=BRANCH2}
C {lab_pin.sym} 1180 -1000 0 0 {name=l78 sig_type=std_logic lab=IREFC}
C {lab_pin.sym} 1220 -970 0 0 {name=l79 sig_type=std_logic lab=MID2}
C {lab_pin.sym} 1220 -1000 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -800 0 0 {name=Mbit2_bottom l=50u w=0.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.212p ad=0.152p ps=3.32u pd=2.32u}
C {lab_pin.sym} 1220 -830 0 0 {name=l81 sig_type=std_logic lab=MID2}
C {lab_pin.sym} 1180 -800 0 0 {name=l82 sig_type=std_logic lab=UNIT_GATE}
C {lab_pin.sym} 1220 -770 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -800 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {4 units} 1240 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -1400 0 0 {name=Mbit3_dump l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 -1430 0 0 {name=l85 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1520 -1370 0 0 {name=l86 sig_type=std_logic lab=BRANCH3}
C {lab_pin.sym} 1480 -1400 0 0 {name=l87 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1520 -1400 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1200 0 0 {name=Mbit3_sum l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 -1230 0 0 {name=l89 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1480 -1200 0 0 {name=l90 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1520 -1170 0 0 {name=l91 sig_type=std_logic lab=BRANCH3}
C {lab_pin.sym} 1520 -1200 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1000 0 0 {name=Mbit3_top l=5u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.273p ad=0.228p ps=5.14u pd=4.24u}
C {lab_pin.sym} 1520 -1030 0 0 {name=l93 sig_type=std_logic lab=BRANCH3}
C {lab_pin.sym} 1480 -1000 0 0 {name=l94 sig_type=std_logic lab=IREFC}
C {lab_pin.sym} 1520 -970 0 0 {name=l95 sig_type=std_logic lab=MID3}
C {lab_pin.sym} 1520 -1000 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -800 0 0 {name=Mbit3_bottom l=50u w=1.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.364p ad=0.304p ps=5.64u pd=4.64u}
C {lab_pin.sym} 1520 -830 0 0 {name=l97 sig_type=std_logic lab=MID3}
C {lab_pin.sym} 1480 -800 0 0 {name=l98 sig_type=std_logic lab=UNIT_GATE}
C {lab_pin.sym} 1520 -770 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -800 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {8 units} 1540 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1400 0 0 {name=Mbit4_dump l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1820 -1430 0 0 {name=l101 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1820 -1370 0 0 {name=l102 sig_type=std_logic lab=BRANCH4}
C {lab_pin.sym} 1780 -1400 0 0 {name=l103 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1820 -1400 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -1200 0 0 {name=Mbit4_sum l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1820 -1230 0 0 {name=l105 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1780 -1200 0 0 {name=l106 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1820 -1170 0 0 {name=l107 sig_type=std_logic lab=BRANCH4}
C {lab_pin.sym} 1820 -1200 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -1000 0 0 {name=Mbit4_top l=5u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.501p ad=0.456p ps=9.38u pd=8.48u}
C {lab_pin.sym} 1820 -1030 0 0 {name=l109 sig_type=std_logic lab=BRANCH4}
C {lab_pin.sym} 1780 -1000 0 0 {name=l110 sig_type=std_logic lab=IREFC}
C {lab_pin.sym} 1820 -970 0 0 {name=l111 sig_type=std_logic lab=MID4}
C {lab_pin.sym} 1820 -1000 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -800 0 0 {name=Mbit4_bottom l=50u w=3.2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.668p ad=0.608p ps=10.28u pd=9.28u}
C {lab_pin.sym} 1820 -830 0 0 {name=l113 sig_type=std_logic lab=MID4}
C {lab_pin.sym} 1780 -800 0 0 {name=l114 sig_type=std_logic lab=UNIT_GATE}
C {lab_pin.sym} 1820 -770 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -800 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {16 units} 1840 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -1400 0 0 {name=Mbit5_dump l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2120 -1430 0 0 {name=l117 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2120 -1370 0 0 {name=l118 sig_type=std_logic lab=BRANCH5}
C {lab_pin.sym} 2080 -1400 0 0 {name=l119 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 2120 -1400 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -1200 0 0 {name=Mbit5_sum l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2120 -1230 0 0 {name=l121 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 2080 -1200 0 0 {name=l122 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 2120 -1170 0 0 {name=l123 sig_type=std_logic lab=BRANCH5}
C {lab_pin.sym} 2120 -1200 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -1000 0 0 {name=Mbit5_top l=5u w=4.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.957p ad=0.912p ps=17.86u pd=16.96u}
C {lab_pin.sym} 2120 -1030 0 0 {name=l125 sig_type=std_logic lab=BRANCH5}
C {lab_pin.sym} 2080 -1000 0 0 {name=l126 sig_type=std_logic lab=IREFC}
C {lab_pin.sym} 2120 -970 0 0 {name=l127 sig_type=std_logic lab=MID5}
C {lab_pin.sym} 2120 -1000 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -800 0 0 {name=Mbit5_bottom l=50u w=6.4u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.276p ad=1.216p ps=19.56u pd=18.56u}
C {lab_pin.sym} 2120 -830 0 0 {name=l129 sig_type=std_logic lab=MID5}
C {lab_pin.sym} 2080 -800 0 0 {name=l130 sig_type=std_logic lab=UNIT_GATE}
C {lab_pin.sym} 2120 -770 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -800 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {32 units} 2140 -760 0 0 0.2 0.2 {}
T {----------------------------------------------------------
Enable switches and output diode
----------------------------------------------------------
EN low opens SUM, DUMP, the follower and the replica branch with
PMOS or long NMOS switches, because the unit devices leak at
VGS = 0 at fast hot, and pulls VBP and VBPC to VDD.} 2580 -1800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -1400 0 0 {name=Mswitch_dump l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 -1430 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -1370 0 0 {name=l134 sig_type=std_logic lab=DUMP_SUPPLY}
C {lab_pin.sym} 2580 -1400 0 0 {name=l135 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 2620 -1400 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1600 0 0 {name=Mdump_diode l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 -1630 0 0 {name=l177 sig_type=std_logic lab=DUMP_SUPPLY}
C {lab_pin.sym} 2420 -1570 0 0 {name=l178 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2380 -1600 0 0 {name=l179 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2420 -1600 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {Holds DUMP one VSG below VDD, so an off
steering PMOS sees a negative VSG and its
leakage stays out of the branch that feeds SUM.} 2440 -1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -1200 0 0 {name=Mswitch_sum l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 -1230 0 0 {name=l137 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 -1170 0 0 {name=l138 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 2580 -1200 0 0 {name=l139 sig_type=std_logic lab=EN_N}
C {lab_pin.sym} 2620 -1200 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -1400 0 0 {name=Mdiode l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2920 -1430 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 -1370 0 0 {name=l142 sig_type=std_logic lab=DIODE_MID}
C {lab_pin.sym} 2880 -1400 0 0 {name=l143 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2920 -1400 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {one unit of the cell source} 2940 -1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -1200 0 0 {name=Mdiode_cascode l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2920 -1230 0 0 {name=l145 sig_type=std_logic lab=DIODE_MID}
C {lab_pin.sym} 2920 -1170 0 0 {name=l146 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2880 -1200 0 0 {name=l147 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2920 -1200 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {one unit of the cell cascode} 2940 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -1400 0 0 {name=Mpull_vbp l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3220 -1430 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -1370 0 0 {name=l150 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3180 -1400 0 0 {name=l151 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3220 -1400 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -1200 0 0 {name=Mpull_vbpc l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3220 -1230 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -1170 0 0 {name=l154 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 3180 -1200 0 0 {name=l155 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3220 -1200 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {L 1u: off leakage into VBP below 0.1 nA} 3240 -1460 0 0 0.2 0.2 {}
T {----------------------------------------------------------
VBPC generator
----------------------------------------------------------
A wide PMOS diode drops about 0.3 V at slow cold on top of a
replica of the cell cascode at the same current density, so the
cell source keeps that drop across it.} 3480 -1800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -1400 0 0 {name=Mshift l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 3520 -1430 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 -1370 0 0 {name=l158 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 3480 -1400 0 0 {name=l159 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 3520 -1400 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {W/L 40: deep weak inversion at 50 nA} 3540 -1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -1200 0 0 {name=Mreplica l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3520 -1230 0 0 {name=l161 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 3520 -1170 0 0 {name=l162 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 3480 -1200 0 0 {name=l163 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 3520 -1200 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {half the cascode unit at half its current} 3540 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -1000 0 0 {name=Mreplica_switch l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3520 -1030 0 0 {name=l165 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 3480 -1000 0 0 {name=l166 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3520 -970 0 0 {name=l167 sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 3520 -1000 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {L 10u: leakage with EN low} 3540 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -800 0 0 {name=Mreplica_top l=5u w=7.65u ng=51 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.476p ad=1.476p ps=27.48u pd=27.48u}
C {lab_pin.sym} 3520 -830 0 0 {name=l169 sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 3480 -800 0 0 {name=l170 sig_type=std_logic lab=IREFC}
C {lab_pin.sym} 3520 -770 0 0 {name=l171 sig_type=std_logic lab=REPLICA_MID}
C {lab_pin.sym} 3520 -800 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -600 0 0 {name=Mreplica_bottom l=50u w=10.2u ng=51 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.968p ad=1.968p ps=30.08u pd=30.08u}
C {lab_pin.sym} 3520 -630 0 0 {name=l173 sig_type=std_logic lab=REPLICA_MID}
C {lab_pin.sym} 3480 -600 0 0 {name=l174 sig_type=std_logic lab=UNIT_GATE}
C {lab_pin.sym} 3520 -570 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 -600 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {51 units, IREF/2} 3540 -560 0 0 0.2 0.2 {}
T {----------------------------------------------------------
Trip load bias
----------------------------------------------------------
VBT biases the trip loads of the cells, the release replica and the neuron,
so VBP and VBPC carry no switching load. The branch is not trimmed. Its
sink fingers are those of the follower sink, so the trip current rises
by about a quarter from 0 to 70 C.} 3880 -1800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -1400 0 0 {name=Mtrip_diode l=6u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 3920 -1430 0 0 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3880 -1400 0 0 {name=l182 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 3920 -1370 0 0 {name=l183 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 3920 -1400 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {a cell's trip load carries about 33 times its current} 3940 -1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -1200 0 0 {name=Mtrip_switch l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3920 -1230 0 0 {name=l185 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 3880 -1200 0 0 {name=l186 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3920 -1170 0 0 {name=l187 sig_type=std_logic lab=TRIP_BRANCH}
C {lab_pin.sym} 3920 -1200 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {L 10u: leakage with EN low} 3940 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -1000 0 0 {name=Mtrip_top l=5u w=4.35u ng=29 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.849p ad=0.849p ps=15.82u pd=15.82u}
C {lab_pin.sym} 3920 -1030 0 0 {name=l189 sig_type=std_logic lab=TRIP_BRANCH}
C {lab_pin.sym} 3880 -1000 0 0 {name=l190 sig_type=std_logic lab=IREFC}
C {lab_pin.sym} 3920 -970 0 0 {name=l191 sig_type=std_logic lab=TRIP_MID}
C {lab_pin.sym} 3920 -1000 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {cascode at IREFC, as on the units} 3940 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -800 0 0 {name=Mtrip_bottom l=5u w=5.8u ng=29 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.132p ad=1.132p ps=17.32u pd=17.32u}
C {lab_pin.sym} 3920 -830 0 0 {name=l193 sig_type=std_logic lab=TRIP_MID}
C {lab_pin.sym} 3880 -800 0 0 {name=l194 sig_type=std_logic lab=UNIT_GATE}
C {lab_pin.sym} 3920 -770 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3920 -800 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {29 fingers of the follower sink, about 100 nA at typical} 3940 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -1400 0 0 {name=Mpull_vbt l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4220 -1430 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 -1400 0 0 {name=l198 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4220 -1370 0 0 {name=l199 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 4220 -1400 0 0 {name=l200 sig_type=std_logic lab=VDD}
T {pulls VBT to VDD with EN low} 4240 -1460 0 0 0.2 0.2 {}
