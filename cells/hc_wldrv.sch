v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline driver: NAND3 of the two active-high predecode lines and wl_en, then the wordline inverter} -200 -440 0 0 0.3 0.3 {}
T {0.50/0.13: pulls
wlb up when wl_en
falls, ends the
wordline pulse} 120 -250 0 0 0.2 0.2 {}
T {0.50/0.13:
as MPA} 400 -235 0 0 0.2 0.2 {}
T {0.50/0.13: NAND3 pull-up,
only loads the
predecode line} 700 -245 0 0 0.2 0.2 {}
T {1.20/0.13: NAND3 stack,
wl_en nearest the output
for the fastest rise} 700 -85 0 0 0.2 0.2 {}
T {1.20/0.13: NAND3 stack} 700 50 0 0 0.2 0.2 {}
T {1.20/0.13: NAND3 stack} 700 170 0 0 0.2 0.2 {}
T {2.40/0.13: 32 access gates
and 9 fF of Metal3 to 90%
in 150 ps at ss} 1082 -245 0 0 0.2 0.2 {}
T {0.50/0.13: holds the wordline low from the
kept supply while the sequencer is cleared, so
the wordline neither floats in sleep nor rises
with the rail at wake} 1482 205 0 0 0.2 0.2 {}
T {1.00/0.13: wordline off
well before precharge
returns} 1082 155 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 180 0 0 {name=p1 lab=pa}
C {devices/ipin.sym} -200 60 0 0 {name=p2 lab=pb}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=wl_en}
C {devices/opin.sym} 1260 0 0 0 {name=p4 lab=wl}
C {devices/iopin.sym} -200 -320 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 300 0 1 {name=p6 lab=vss}
C {devices/ipin.sym} -200 400 0 0 {name=p7 lab=clear}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -220 0 0 {name=MPA l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -220 0 0 {name=MPB l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MPE l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -60 0 0 {name=MNE l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.204p ps=3.08u pd=1.54u}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=MNB l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.54u pd=1.54u}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 180 0 0 {name=MNA l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.408p ps=1.54u pd=3.08u}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -220 0 0 {name=MPW l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 180 0 0 {name=MNW l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 20 -250 20 -320 {}
N 20 -220 110 -220 {}
N 110 -220 110 -320 {}
N 300 -250 300 -320 {}
N 300 -220 390 -220 {}
N 390 -220 390 -320 {}
N 580 -250 580 -320 {}
N 580 -220 670 -220 {}
N 670 -220 670 -320 {}
N 20 -190 20 -150 {}
N 20 -150 580 -150 {}
N 580 -150 580 -190 {}
N 300 -190 300 -150 {}
N 580 -60 670 -60 {}
N 580 60 670 60 {}
N 580 180 670 180 {}
N 580 -150 580 -90 {}
N 580 -30 580 30 {}
N 580 90 580 150 {}
N 580 210 580 300 {}
N 670 -60 670 300 {}
N -200 -60 540 -60 {}
N -200 60 540 60 {}
N -200 180 540 180 {}
N -40 -60 -40 -220 {}
N -40 -220 -20 -220 {}
N 240 60 240 -220 {}
N 240 -220 260 -220 {}
N 520 180 520 -220 {}
N 520 -220 540 -220 {}
N 980 -250 980 -320 {}
N 980 210 980 300 {}
N 980 -190 980 150 {}
N 980 -220 1070 -220 {}
N 1070 -220 1070 -320 {}
N 980 180 1070 180 {}
N 1070 180 1070 300 {}
N 940 -220 920 -220 {}
N 920 -220 920 180 {}
N 920 180 940 180 {}
N 580 -150 920 -150 {}
N 980 0 1260 0 {}
N -200 -320 1070 -320 {}
N -200 300 1070 300 {}
C {devices/lab_wire.sym} 580 0 0 0 {name=l1 sig_type=std_logic lab=nx1}
C {devices/lab_wire.sym} 580 120 0 0 {name=l2 sig_type=std_logic lab=nx2}
C {devices/lab_wire.sym} 730 -150 0 0 {name=l3 sig_type=std_logic lab=wlb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 180 0 0 {name=MNC l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1260 0 1420 0 {}
N 1420 0 1420 150 {}
N 1420 210 1420 300 {}
N 1070 300 1420 300 {}
N 1420 180 1460 180 {}
N 1460 180 1460 300 {}
N 1420 300 1460 300 {}
N -200 400 1340 400 {}
N 1340 400 1340 180 {}
N 1340 180 1380 180 {}
