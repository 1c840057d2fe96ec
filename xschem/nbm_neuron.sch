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
C {ipin.sym} -300 80 0 0 {name=p3 lab=VBT}
C {ipin.sym} -300 120 0 0 {name=p4 lab=NRST}
C {iopin.sym} -300 160 0 0 {name=p5 lab=IY}
C {iopin.sym} -300 200 0 0 {name=p6 lab=IYD}
C {opin.sym} -300 240 0 0 {name=p7 lab=FIRE}
T {Ramp capacitor and reset} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=Cneuron model=cap_cmim w=4.9e-6 l=4.9e-6 m=11 spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=IY}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=VSS}
T {11 units of 4.9 um, set against the drawn cell's delay with its wiring; m shares one draw of 0.2% sigma} 150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 350 0 0 {name=Mreset l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 320 0 0 {name=l3 lab=IY}
C {lab_pin.sym} 80 350 0 0 {name=l4 lab=nrst_b}
C {lab_pin.sym} 120 380 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 120 350 0 0 {name=l6 lab=VSS}
T {clears CN in reset} 150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=Mreset_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 120 570 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 80 600 0 0 {name=l8 lab=NRST}
C {lab_pin.sym} 120 630 0 0 {name=l9 lab=nrst_b}
C {lab_pin.sym} 120 600 0 0 {name=l10 lab=VDD}
T {minimum reset inverter} 150 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 850 0 0 {name=Mreset_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 120 820 0 0 {name=l11 lab=nrst_b}
C {lab_pin.sym} 80 850 0 0 {name=l12 lab=NRST}
C {lab_pin.sym} 120 880 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 120 850 0 0 {name=l14 lab=VSS}
T {minimum} 150 840 0 0 0.2 0.2 {}
T {Trip stage, a copy of the cell's} 500 -80 0 0 0.3 0.3 {}
T {Mtrip, Mload, Mcut and Mfired_n are the cell's Mtrip, Mload, Mcut and Mtap_n, so the neuron
decides where the cell does on a slow ramp: Mcut opens the load as fired rises. Mfired_p is
weaker than the cell's Mtap_p, which drives a tap, to hold the crowbar down while the trip node crosses.
Mrefire is on only while FIRE is high. It lifts the trip node once the ramp has fallen
well below the trip point, so a free-running neuron re-arms.} 500 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Mtrip l=0.3u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.095p ps=2.36u pd=1.26u}
C {lab_pin.sym} 620 70 0 0 {name=l15 lab=trip}
C {lab_pin.sym} 580 100 0 0 {name=l16 lab=IY}
C {lab_pin.sym} 620 130 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l18 lab=VSS}
T {the cell's trip device} 650 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 350 0 0 {name=Mload l=0.5u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.304p ps=4.56u pd=2.36u}
C {lab_pin.sym} 620 320 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 580 350 0 0 {name=l20 lab=VBT}
C {lab_pin.sym} 620 380 0 0 {name=l21 lab=load_middle}
C {lab_pin.sym} 620 350 0 0 {name=l22 lab=VDD}
T {the cell's load, about 3.3 uA at typical} 650 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mcut l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 570 0 0 {name=l23 lab=load_middle}
C {lab_pin.sym} 580 600 0 0 {name=l24 lab=fired}
C {lab_pin.sym} 620 630 0 0 {name=l25 lab=trip}
C {lab_pin.sym} 620 600 0 0 {name=l26 lab=VDD}
T {the cell's Mcut} 650 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 850 0 0 {name=Mpark l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 820 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 580 850 0 0 {name=l28 lab=NRST}
C {lab_pin.sym} 620 880 0 0 {name=l29 lab=trip}
C {lab_pin.sym} 620 850 0 0 {name=l30 lab=VDD}
T {trip node high in reset, when the load may be off} 650 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=Mrefire l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 1070 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 580 1100 0 0 {name=l32 lab=fire_b}
C {lab_pin.sym} 620 1130 0 0 {name=l33 lab=trip}
C {lab_pin.sym} 620 1100 0 0 {name=l34 lab=VDD}
T {L 2u: weaker than Mtrip until the ramp is well below the trip point} 650 1090 0 0 0.2 0.2 {}
T {Output and feedback} 1100 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=Mfired_p l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 70 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l36 lab=trip}
C {lab_pin.sym} 1220 130 0 0 {name=l37 lab=fired}
C {lab_pin.sym} 1220 100 0 0 {name=l38 lab=VDD}
T {L 0.3u: crowbar on the slow trip node} 1250 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=Mfired_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 320 0 0 {name=l39 lab=fired}
C {lab_pin.sym} 1180 350 0 0 {name=l40 lab=trip}
C {lab_pin.sym} 1220 380 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1220 350 0 0 {name=l42 lab=VSS}
T {the cell's Mtap_n} 1250 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=Mbuffer1_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 570 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l44 lab=fired}
C {lab_pin.sym} 1220 630 0 0 {name=l45 lab=fire_b}
C {lab_pin.sym} 1220 600 0 0 {name=l46 lab=VDD}
T {minimum, fired moves fast once Mcut opens} 1250 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 850 0 0 {name=Mbuffer1_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 820 0 0 {name=l47 lab=fire_b}
C {lab_pin.sym} 1180 850 0 0 {name=l48 lab=fired}
C {lab_pin.sym} 1220 880 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1220 850 0 0 {name=l50 lab=VSS}
T {minimum} 1250 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=Mbuffer2_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1070 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1180 1100 0 0 {name=l52 lab=fire_b}
C {lab_pin.sym} 1220 1130 0 0 {name=l53 lab=FIRE}
C {lab_pin.sym} 1220 1100 0 0 {name=l54 lab=VDD}
T {drives Cfeedback and the logic} 1250 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1350 0 0 {name=Mbuffer2_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 1320 0 0 {name=l55 lab=FIRE}
C {lab_pin.sym} 1180 1350 0 0 {name=l56 lab=fire_b}
C {lab_pin.sym} 1220 1380 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1220 1350 0 0 {name=l58 lab=VSS}
T {pulls FIRE and the kick down} 1250 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 100 0 0 {name=Cfeedback model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 70 0 0 {name=l59 lab=FIRE}
C {lab_pin.sym} 1700 130 0 0 {name=l60 lab=IY}
T {20 fF: a 40 mV kick for the hysteresis of the free-running cycle} 1750 90 0 0 0.2 0.2 {}
T {Discharge mirror} 1700 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 350 0 0 {name=Mdiode l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 320 0 0 {name=l61 lab=IYD}
C {lab_pin.sym} 1780 350 0 0 {name=l62 lab=IYD}
C {lab_pin.sym} 1820 380 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1820 350 0 0 {name=l64 lab=VSS}
T {W/L 1/8: IYD pin within 0.2 to 0.6 V} 1850 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=Mmirror l=4u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.19p ps=3.36u pd=1.76u}
C {lab_pin.sym} 1820 570 0 0 {name=l65 lab=mirror_drain}
C {lab_pin.sym} 1780 600 0 0 {name=l66 lab=IYD}
C {lab_pin.sym} 1820 630 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l68 lab=VSS}
T {two diode units, 2 IY, so the net discharge equals the charge} 1850 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 850 0 0 {name=Mdischarge l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1820 820 0 0 {name=l69 lab=IY}
C {lab_pin.sym} 1780 850 0 0 {name=l70 lab=FIRE}
C {lab_pin.sym} 1820 880 0 0 {name=l71 lab=mirror_drain}
C {lab_pin.sym} 1820 850 0 0 {name=l72 lab=VSS}
T {switch, on while FIRE is high} 1850 840 0 0 0.2 0.2 {}
