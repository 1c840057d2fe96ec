v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
nbm_tapbuf
Non-inverting tap buffer to the logic
============================================================} -300 -300 0 0 0.3 0.3 {}
T {Ports} -300 -80 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=IN}
C {opin.sym} -300 120 0 0 {name=p4 lab=OUT}
T {Input stage} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=Minput_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=middle}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDD}
T {small input, about 1 fF on the tap} 150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 350 0 0 {name=Minput_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 120 320 0 0 {name=l5 lab=middle}
C {lab_pin.sym} 80 350 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 120 380 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 350 0 0 {name=l8 lab=VSS}
T {Output stage} 400 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=Moutput_p l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 70 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l10 lab=middle}
C {lab_pin.sym} 420 130 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 420 100 0 0 {name=l12 lab=VDD}
T {23 fF load; 0.26 um long, which cuts its standby leakage at fast, 70 C from 2.5 to about 0.5 nA} 450 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=Moutput_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 320 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 380 350 0 0 {name=l14 lab=middle}
C {lab_pin.sym} 420 380 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 350 0 0 {name=l16 lab=VSS}
