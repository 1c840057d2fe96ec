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
T {Dump while NRST is low} 400 -80 0 0 0.3 0.3 {}
T {The source never stops, because charge stored on a stopped source lands in the next ramp.
SRC is held near ground in reset, so the first cell starts from the level of its own ramp.} 400 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=Mdump l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 320 0 0 {name=l9 lab=SRC}
C {lab_pin.sym} 380 350 0 0 {name=l10 lab=nrst_b}
C {lab_pin.sym} 420 380 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 350 0 0 {name=l12 lab=VSS}
T {3 mV drop at IC} 450 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=Mreset_p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 720 70 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l14 lab=NRST}
C {lab_pin.sym} 720 130 0 0 {name=l15 lab=nrst_b}
C {lab_pin.sym} 720 100 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 350 0 0 {name=Mreset_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 720 320 0 0 {name=l17 lab=nrst_b}
C {lab_pin.sym} 680 350 0 0 {name=l18 lab=NRST}
C {lab_pin.sym} 720 380 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 720 350 0 0 {name=l20 lab=VSS}
