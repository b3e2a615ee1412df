v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2:1 column mux, one transmission gate on each bitline. The PMOS half passes reads near VDD, the NMOS half passes write lows.} -400 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -340 0 0 {name=p1 lab=bl0}
C {devices/iopin.sym} -380 -320 0 0 {name=p2 lab=blb0}
C {devices/iopin.sym} -380 -300 0 0 {name=p3 lab=bl1}
C {devices/iopin.sym} -380 -280 0 0 {name=p4 lab=blb1}
C {devices/ipin.sym} -380 -260 0 0 {name=p5 lab=sel0}
C {devices/ipin.sym} -380 -240 0 0 {name=p6 lab=sel0_b}
C {devices/ipin.sym} -380 -220 0 0 {name=p7 lab=sel1}
C {devices/ipin.sym} -380 -200 0 0 {name=p8 lab=sel1_b}
C {devices/iopin.sym} -380 -180 0 0 {name=p9 lab=dl}
C {devices/iopin.sym} -380 -160 0 0 {name=p10 lab=dlb}
C {devices/iopin.sym} -380 -140 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -380 -120 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MN0 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1.00/0.13: write path, 17 fF bitline below 0.1 V in 300 ps at ss} 40 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=bl0}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=sel0}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=dl}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP0 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {0.80/0.13: read path near VDD} 340 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l5 lab=bl0}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=sel0_b}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l7 lab=dl}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MNB0 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1.00/0.13: as MN0} 40 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l9 lab=blb0}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l10 lab=sel0}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l11 lab=dlb}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -160 0 0 {name=MPB0 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {0.80/0.13: as MP0} 340 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -190 0 0 {name=l13 lab=blb0}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l14 lab=sel0_b}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l15 lab=dlb}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MN1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1.00/0.13: as MN0} 40 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l17 lab=bl1}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l18 lab=sel1}
C {devices/lab_pin.sym} 20 10 0 0 {name=l19 lab=dl}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -20 0 0 {name=MP1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {0.80/0.13: as MP0} 340 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l21 lab=bl1}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l22 lab=sel1_b}
C {devices/lab_pin.sym} 320 10 0 0 {name=l23 lab=dl}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNB1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1.00/0.13: as MN0} 40 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 90 0 0 {name=l25 lab=blb1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l26 lab=sel1}
C {devices/lab_pin.sym} 20 150 0 0 {name=l27 lab=dlb}
C {devices/lab_pin.sym} 20 120 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=MPB1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {0.80/0.13: as MP0} 340 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 90 0 0 {name=l29 lab=blb1}
C {devices/lab_pin.sym} 280 120 0 0 {name=l30 lab=sel1_b}
C {devices/lab_pin.sym} 320 150 0 0 {name=l31 lab=dlb}
C {devices/lab_pin.sym} 320 120 0 0 {name=l32 lab=vdd}
