v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2:1 column mux, one transmission gate on each bitline. The PMOS half passes reads near VDD, the NMOS half passes write lows.} -260 -420 0 0 0.3 0.3 {}
T {1.00/0.13: write path,
17 fF bitline below
0.1 V in 300 ps at ss} -100 -215 0 0 0.2 0.2 {}
T {0.80/0.13: read path
near VDD} 100 -210 0 0 0.2 0.2 {}
T {1.00/0.13:
as MN0} 360 -210 0 0 0.2 0.2 {}
T {0.80/0.13:
as MP0} 530 -210 0 0 0.2 0.2 {}
T {1.00/0.13:
as MN0} 780 -210 0 0 0.2 0.2 {}
T {0.80/0.13:
as MP0} 950 -210 0 0 0.2 0.2 {}
T {1.00/0.13:
as MN0} 1200 -210 0 0 0.2 0.2 {}
T {0.80/0.13:
as MP0} 1370 -210 0 0 0.2 0.2 {}
C {devices/iopin.sym} 80 -230 0 0 {name=p1 lab=bl0}
C {devices/iopin.sym} 920 -230 0 0 {name=p2 lab=blb0}
C {devices/iopin.sym} 500 -230 0 0 {name=p3 lab=bl1}
C {devices/iopin.sym} 1340 -230 0 0 {name=p4 lab=blb1}
C {devices/ipin.sym} -260 100 0 0 {name=p5 lab=sel0}
C {devices/ipin.sym} -260 130 0 0 {name=p6 lab=sel0_b}
C {devices/ipin.sym} -260 160 0 0 {name=p7 lab=sel1}
C {devices/ipin.sym} -260 190 0 0 {name=p8 lab=sel1_b}
C {devices/iopin.sym} 1560 30 0 0 {name=p9 lab=dl}
C {devices/iopin.sym} 1560 0 0 0 {name=p10 lab=dlb}
C {devices/iopin.sym} -260 -300 0 1 {name=p11 lab=vdd}
C {devices/iopin.sym} -260 260 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 1 {name=MN0 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=MP0 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -100 0 1 {name=MNB0 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MPB0 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -100 0 1 {name=MN1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -100 0 0 {name=MP1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -100 0 1 {name=MNB1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -100 0 0 {name=MPB1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
N -20 -130 -20 -160 {}
N -20 -160 180 -160 {}
N 180 -160 180 -130 {}
N -20 -70 -20 -40 {}
N -20 -40 180 -40 {}
N 180 -40 180 -70 {}
N 80 -160 80 -230 {}
N 80 -40 80 30 {}
N -20 -100 -110 -100 {}
N -110 -100 -110 260 {}
N 180 -100 270 -100 {}
N 270 -100 270 -300 {}
N 40 100 40 -100 {}
N 40 -100 20 -100 {}
N 120 130 120 -100 {}
N 120 -100 140 -100 {}
N 400 -130 400 -160 {}
N 400 -160 600 -160 {}
N 600 -160 600 -130 {}
N 400 -70 400 -40 {}
N 400 -40 600 -40 {}
N 600 -40 600 -70 {}
N 500 -160 500 -230 {}
N 500 -40 500 30 {}
N 400 -100 310 -100 {}
N 310 -100 310 260 {}
N 600 -100 690 -100 {}
N 690 -100 690 -300 {}
N 460 160 460 -100 {}
N 460 -100 440 -100 {}
N 540 190 540 -100 {}
N 540 -100 560 -100 {}
N 820 -130 820 -160 {}
N 820 -160 1020 -160 {}
N 1020 -160 1020 -130 {}
N 820 -70 820 -40 {}
N 820 -40 1020 -40 {}
N 1020 -40 1020 -70 {}
N 920 -160 920 -230 {}
N 920 -40 920 0 {}
N 820 -100 730 -100 {}
N 730 -100 730 260 {}
N 1020 -100 1110 -100 {}
N 1110 -100 1110 -300 {}
N 880 100 880 -100 {}
N 880 -100 860 -100 {}
N 960 130 960 -100 {}
N 960 -100 980 -100 {}
N 1240 -130 1240 -160 {}
N 1240 -160 1440 -160 {}
N 1440 -160 1440 -130 {}
N 1240 -70 1240 -40 {}
N 1240 -40 1440 -40 {}
N 1440 -40 1440 -70 {}
N 1340 -160 1340 -230 {}
N 1340 -40 1340 0 {}
N 1240 -100 1150 -100 {}
N 1150 -100 1150 260 {}
N 1440 -100 1530 -100 {}
N 1530 -100 1530 -300 {}
N 1300 160 1300 -100 {}
N 1300 -100 1280 -100 {}
N 1380 190 1380 -100 {}
N 1380 -100 1400 -100 {}
N 80 30 1560 30 {}
N 920 0 1560 0 {}
N -260 100 880 100 {}
N -260 130 960 130 {}
N -260 160 1300 160 {}
N -260 190 1380 190 {}
N -260 -300 1530 -300 {}
N -260 260 1150 260 {}
