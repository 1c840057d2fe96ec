v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
nbm_source
Shared cascoded source of the delay cells
============================================================} -300 -300 0 0 0.3 0.3 {}
T {Ports} -300 -80 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=VBP}
C {ipin.sym} -300 120 0 0 {name=p4 lab=VBPC}
C {ipin.sym} -300 160 0 0 {name=p5 lab=NRST}
C {opin.sym} -300 200 0 0 {name=p6 lab=SRC}
C {opin.sym} -300 240 0 0 {name=p7 lab=NRST_B}
T {NRST_B drives the reset inputs of the cells on SRC.} -300 300 0 0 0.2 0.2 {}
T {Source and cascode} 0 -80 0 0 0.3 0.3 {}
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
C {lab_pin.sym} 120 380 0 0 {name=l7 lab=SRC}
C {lab_pin.sym} 120 350 0 0 {name=l8 lab=VDD}
T {cascode of the bias contract} 150 340 0 0 0.2 0.2 {}
T {Hold at the handoff level in reset} 500 -80 0 0 0.3 0.3 {}
T {The source never stops, because charge stored on a stopped source lands in the next ramp.
In reset IC flows into a diode that holds SRC near the level it has at a handoff, a trip point above VSS,
so the first cell after the release starts from the same SRC charge as every later one.} 500 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Mhold l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 620 70 0 0 {name=l9 lab=SRC}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=SRC}
C {lab_pin.sym} 620 130 0 0 {name=l11 lab=hold_middle}
C {lab_pin.sym} 620 100 0 0 {name=l12 lab=VSS}
T {L 2u: in reset SRC sits near its level at a handoff, about 40 mV above the trip point} 650 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=Mhold_switch l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 320 0 0 {name=l13 lab=hold_middle}
C {lab_pin.sym} 580 350 0 0 {name=l14 lab=NRST_B}
C {lab_pin.sym} 620 380 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 350 0 0 {name=l16 lab=VSS}
T {a few mV at IC} 650 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mreset_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 570 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l18 lab=NRST}
C {lab_pin.sym} 620 630 0 0 {name=l19 lab=NRST_B}
C {lab_pin.sym} 620 600 0 0 {name=l20 lab=VDD}
T {drives the reset gates of sixteen cells} 650 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 850 0 0 {name=Mreset_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 820 0 0 {name=l21 lab=NRST_B}
C {lab_pin.sym} 580 850 0 0 {name=l22 lab=NRST}
C {lab_pin.sym} 620 880 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 850 0 0 {name=l24 lab=VSS}
T {minimum} 650 840 0 0 0.2 0.2 {}
