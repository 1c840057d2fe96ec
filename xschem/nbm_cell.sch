v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
nbm_cell
Spiking delay cell with handshake reset
============================================================} -300 -300 0 0 0.3 0.3 {}
T {Ports} -300 -80 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=VBT}
C {iopin.sym} -300 120 0 0 {name=p4 lab=SRC}
C {ipin.sym} -300 160 0 0 {name=p5 lab=NRST}
C {ipin.sym} -300 200 0 0 {name=p6 lab=NRST_B}
C {ipin.sym} -300 240 0 0 {name=p7 lab=LAUNCH}
C {ipin.sym} -300 280 0 0 {name=p8 lab=ARM}
C {ipin.sym} -300 320 0 0 {name=p9 lab=PREV}
C {ipin.sym} -300 360 0 0 {name=p10 lab=NEXT}
C {opin.sym} -300 400 0 0 {name=p11 lab=TAP}
T {VBT biases the trip load only. LAUNCH and ARM set the ramp and the trip node in reset:
VDD and VSS in the launch cell, VSS and VDD in the others.} -300 460 0 0 0.2 0.2 {}
T {Source switches and ramp capacitor} 0 -80 0 0 0.3 0.3 {}
T {PREV closes the SRC side and charge_enable the ramp side. charge_enable falls one gate after TAP rises,
so the source is released on the regenerated decision and not on a node slewing from VDD.} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=Mswitch_prev l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=SRC}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=PREV}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=switch_middle}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VSS}
T {L 0.5u: lower VT, passes IC at slow 1.08 V} 150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 350 0 0 {name=Mswitch_trip l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 120 320 0 0 {name=l5 lab=switch_middle}
C {lab_pin.sym} 80 350 0 0 {name=l6 lab=charge_enable}
C {lab_pin.sym} 120 380 0 0 {name=l7 lab=ramp}
C {lab_pin.sym} 120 350 0 0 {name=l8 lab=VSS}
T {L 0.25u for slow headroom; 0.45u wide, so that at slow and 1.08 V the ramp keeps its slope up to the decision and the overshoot moves less with VDD} 150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=Cdelay model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l9 lab=ramp}
C {lab_pin.sym} 100 630 0 0 {name=l10 lab=VSS}
T {27 fF; with the drawn wiring (6.3 fF on the ramp, 28 fF on each tap) the extracted ring's cell delay is 18.8 ns at typical, near the 18.3 ns of the former 4.9 um unit} 150 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 850 0 0 {name=Mclear l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 820 0 0 {name=l11 lab=ramp}
C {lab_pin.sym} 80 850 0 0 {name=l12 lab=NEXT}
C {lab_pin.sym} 120 880 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 120 850 0 0 {name=l14 lab=VSS}
T {clears the ramp once the next cell fires} 150 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1100 0 0 {name=Mramp_reset l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 1070 0 0 {name=l15 lab=ramp}
C {lab_pin.sym} 80 1100 0 0 {name=l16 lab=NRST_B}
C {lab_pin.sym} 120 1130 0 0 {name=l17 lab=LAUNCH}
C {lab_pin.sym} 120 1100 0 0 {name=l18 lab=VSS}
T {ramp to LAUNCH in reset; sized as Mclear, so that its release leaves the ramp where Mclear leaves it in later loops} 150 1090 0 0 0.2 0.2 {}
T {Trip stage} 500 -80 0 0 0.3 0.3 {}
T {The static trip point is the ramp at which Mtrip takes the load current, a VSS-referred level.
Once TAP rises, Mcut opens the load, so the trip node falls regeneratively and a fired cell draws no current.} 500 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Mtrip l=0.3u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.095p ps=2.36u pd=1.26u}
C {lab_pin.sym} 620 70 0 0 {name=l19 lab=trip}
C {lab_pin.sym} 580 100 0 0 {name=l20 lab=ramp}
C {lab_pin.sym} 620 130 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l22 lab=VSS}
T {2 fingers of 0.25u/0.3u, as in the neuron: VTR 0.42 V at typical, gate under 2 fF, 4% of CD} 650 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 350 0 0 {name=Mload l=0.5u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.304p ps=4.56u pd=2.36u}
C {lab_pin.sym} 620 320 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 580 350 0 0 {name=l24 lab=VBT}
C {lab_pin.sym} 620 380 0 0 {name=l25 lab=load_middle}
C {lab_pin.sym} 620 350 0 0 {name=l26 lab=VDD}
T {2 fingers of 0.8u/0.5u, as in the neuron: about 3.3 uA at typical, a quarter more at 70 C} 650 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mcut l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 570 0 0 {name=l27 lab=load_middle}
C {lab_pin.sym} 580 600 0 0 {name=l28 lab=TAP}
C {lab_pin.sym} 620 630 0 0 {name=l29 lab=trip}
C {lab_pin.sym} 620 600 0 0 {name=l30 lab=VDD}
T {minimum, a switch and a small load on the trip node} 650 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 850 0 0 {name=Mpark l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 820 0 0 {name=l31 lab=ARM}
C {lab_pin.sym} 580 850 0 0 {name=l32 lab=NRST}
C {lab_pin.sym} 620 880 0 0 {name=l33 lab=trip}
C {lab_pin.sym} 620 850 0 0 {name=l34 lab=VDD}
T {trip node to ARM in reset, so a cell never floats with the load off} 650 840 0 0 0.2 0.2 {}
T {Tap driver and switch drive} 1100 -80 0 0 0.3 0.3 {}
T {Mrearm overrides Mtap_p when the next cell fires, so TAP falls, the load returns and the trip node rises.
charge_enable is NOT TAP while running. In reset it stays high in a waiting cell, so its switch_middle
stays on the cleared ramp and the release moves no charge into it, and it is low in the cell after
the launch cell, whose PREV is high, so SRC is held apart from that cell's cleared ramp.} 1100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=Mtap_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 70 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l36 lab=trip}
C {lab_pin.sym} 1220 130 0 0 {name=l37 lab=TAP}
C {lab_pin.sym} 1220 100 0 0 {name=l38 lab=VDD}
T {drives TAP, about 15 fF} 1250 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=Mtap_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 320 0 0 {name=l39 lab=TAP}
C {lab_pin.sym} 1180 350 0 0 {name=l40 lab=trip}
C {lab_pin.sym} 1220 380 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1220 350 0 0 {name=l42 lab=VSS}
T {minimum, TAP falls through Mrearm} 1250 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mrearm l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 570 0 0 {name=l43 lab=TAP}
C {lab_pin.sym} 1180 600 0 0 {name=l44 lab=NEXT}
C {lab_pin.sym} 1220 630 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l46 lab=VSS}
T {about three times Mtap_p at slow cold} 1250 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=Mrun l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1720 70 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1680 100 0 0 {name=l48 lab=NRST_B}
C {lab_pin.sym} 1720 130 0 0 {name=l49 lab=enable_supply}
C {lab_pin.sym} 1720 100 0 0 {name=l50 lab=VDD}
T {supplies the switch drive while running} 1750 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=Mwait l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2220 70 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 2180 100 0 0 {name=l52 lab=PREV}
C {lab_pin.sym} 2220 130 0 0 {name=l53 lab=enable_supply}
C {lab_pin.sym} 2220 100 0 0 {name=l54 lab=VDD}
T {and while PREV is low, in reset too} 2250 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 350 0 0 {name=Menable_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1720 320 0 0 {name=l55 lab=enable_supply}
C {lab_pin.sym} 1680 350 0 0 {name=l56 lab=TAP}
C {lab_pin.sym} 1720 380 0 0 {name=l57 lab=charge_enable}
C {lab_pin.sym} 1720 350 0 0 {name=l58 lab=VDD}
T {closes the switch at the handoff} 1750 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=Menable_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1720 570 0 0 {name=l59 lab=charge_enable}
C {lab_pin.sym} 1680 600 0 0 {name=l60 lab=TAP}
C {lab_pin.sym} 1720 630 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1720 600 0 0 {name=l62 lab=VSS}
T {opens the switch one gate after TAP rises} 1750 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 850 0 0 {name=Menable_prev l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1720 820 0 0 {name=l63 lab=charge_enable}
C {lab_pin.sym} 1680 850 0 0 {name=l64 lab=PREV}
C {lab_pin.sym} 1720 880 0 0 {name=l65 lab=reset_middle}
C {lab_pin.sym} 1720 850 0 0 {name=l66 lab=VSS}
T {with Menable_reset, holds the switch open in reset} 1750 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1100 0 0 {name=Menable_reset l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1720 1070 0 0 {name=l67 lab=reset_middle}
C {lab_pin.sym} 1680 1100 0 0 {name=l68 lab=NRST_B}
C {lab_pin.sym} 1720 1130 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1720 1100 0 0 {name=l70 lab=VSS}
T {only where PREV is high in reset, the cell after the launch cell} 1750 1090 0 0 0.2 0.2 {}
