v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
nbm_neuron
Integrate-and-fire neuron with mirror discharge
============================================================} -300 -300 0 0 0.3 0.3 {}
T {Ports} -300 -80 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=VBP}
C {ipin.sym} -300 120 0 0 {name=p4 lab=VBPC}
C {ipin.sym} -300 160 0 0 {name=p5 lab=NRST}
C {iopin.sym} -300 200 0 0 {name=p6 lab=IY}
C {iopin.sym} -300 240 0 0 {name=p7 lab=IYD}
C {opin.sym} -300 280 0 0 {name=p8 lab=FIRE}
T {VBPC is not used here. The port keeps the neuron's bias pins the same as the cells'.} -300 340 0 0 0.2 0.2 {}
T {Ramp capacitor and reset} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=Cneuron model=cap_cmim w=4.9e-6 l=4.9e-6 m=14 spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=IY}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=VSS}
T {14 cell units, set by the whole-circuit code at 128 nA; m shares one draw of 0.2% sigma} 150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 350 0 0 {name=Mreset l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 320 0 0 {name=l3 lab=IY}
C {lab_pin.sym} 80 350 0 0 {name=l4 lab=nrst_b}
C {lab_pin.sym} 120 380 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 120 350 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=Mrst_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 120 570 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 80 600 0 0 {name=l8 lab=NRST}
C {lab_pin.sym} 120 630 0 0 {name=l9 lab=nrst_b}
C {lab_pin.sym} 120 600 0 0 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 850 0 0 {name=Mrst_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 120 820 0 0 {name=l11 lab=nrst_b}
C {lab_pin.sym} 80 850 0 0 {name=l12 lab=NRST}
C {lab_pin.sym} 120 880 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 120 850 0 0 {name=l14 lab=VSS}
T {Trip stage, as in nbm_cell} 400 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=Mtrip l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 70 0 0 {name=l15 lab=trip}
C {lab_pin.sym} 380 100 0 0 {name=l16 lab=IY}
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
T {about 2.5 uA on VBP, the cell's load} 450 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Minv_p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 570 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l24 lab=trip}
C {lab_pin.sym} 420 630 0 0 {name=l25 lab=trip_b}
C {lab_pin.sym} 420 600 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 850 0 0 {name=Minv_n l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 820 0 0 {name=l27 lab=trip_b}
C {lab_pin.sym} 380 850 0 0 {name=l28 lab=trip}
C {lab_pin.sym} 420 880 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 420 850 0 0 {name=l30 lab=VSS}
T {L 0.5u: crowbar under 5 uA on the slow trip node} 450 840 0 0 0.2 0.2 {}
T {Output and feedback} 700 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=Mbuffer1_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 720 70 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l32 lab=trip_b}
C {lab_pin.sym} 720 130 0 0 {name=l33 lab=fire_b}
C {lab_pin.sym} 720 100 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 350 0 0 {name=Mbuffer1_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 720 320 0 0 {name=l35 lab=fire_b}
C {lab_pin.sym} 680 350 0 0 {name=l36 lab=trip_b}
C {lab_pin.sym} 720 380 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 720 350 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=Mbuffer2_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 720 570 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 680 600 0 0 {name=l40 lab=fire_b}
C {lab_pin.sym} 720 630 0 0 {name=l41 lab=FIRE}
C {lab_pin.sym} 720 600 0 0 {name=l42 lab=VDD}
T {drives Cfeedback and the logic}
T {L 0.5u: limits crowbar on trip_b} 750 90 0 0 0.2 0.2 {} 750 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 850 0 0 {name=Mbuffer2_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 720 820 0 0 {name=l43 lab=FIRE}
C {lab_pin.sym} 680 850 0 0 {name=l44 lab=fire_b}
C {lab_pin.sym} 720 880 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 720 850 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=Cfeedback model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l47 lab=FIRE}
C {lab_pin.sym} 1000 130 0 0 {name=l48 lab=IY}
T {20 fF: a 40 mV kick for a clean edge and the hysteresis of the free-running cycle} 1050 90 0 0 0.2 0.2 {}
T {Discharge mirror} 1000 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 350 0 0 {name=Mdiode l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1020 320 0 0 {name=l49 lab=IYD}
C {lab_pin.sym} 980 350 0 0 {name=l50 lab=IYD}
C {lab_pin.sym} 1020 380 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 350 0 0 {name=l52 lab=VSS}
T {W/L 1/8: IYD pin within 0.2 to 0.6 V} 1050 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=Mmirror l=4u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1020 570 0 0 {name=l53 lab=mirror_drain}
C {lab_pin.sym} 980 600 0 0 {name=l54 lab=IYD}
C {lab_pin.sym} 1020 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l56 lab=VSS}
T {sinks 2 IY, so the net discharge equals the charge; m=2 shares one draw, which only moves the duty cycle} 1050 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 850 0 0 {name=Mdischarge l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 820 0 0 {name=l57 lab=IY}
C {lab_pin.sym} 980 850 0 0 {name=l58 lab=FIRE}
C {lab_pin.sym} 1020 880 0 0 {name=l59 lab=mirror_drain}
C {lab_pin.sym} 1020 850 0 0 {name=l60 lab=VSS}
