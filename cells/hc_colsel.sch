v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column select: a0 low picks the even column (sel0), high the odd one (sel1). Each mux gate line has its own driver.} -200 -560 0 0 0.3 0.3 {}
T {a0_b = !a0, a0_t = a0} -200 -480 0 0 0.2 0.2 {}
T {line drivers, each 16 mux gates (about 16 fF) and 5 fF of wire} 360 -480 0 0 0.2 0.2 {}
T {1.00/0.13: drives
three inverter
inputs} 122 -250 0 0 0.2 0.2 {}
T {0.50/0.13:
as MPA} 122 75 0 0 0.2 0.2 {}
T {1.00/0.13: drives
two inverter
inputs} 1322 -250 0 0 0.2 0.2 {}
T {0.50/0.13:
as MPT} 1322 75 0 0 0.2 0.2 {}
T {2.00/0.13:
sel1 = a0, settled
within step 0} 522 -245 0 0 0.2 0.2 {}
T {1.00/0.13:
as MPS1} 522 75 0 0 0.2 0.2 {}
T {2.00/0.13:
sel0_b = a0} 922 -245 0 0 0.2 0.2 {}
T {1.00/0.13:
as MPS0B} 922 75 0 0 0.2 0.2 {}
T {2.00/0.13:
sel0 = !a0} 1722 -245 0 0 0.2 0.2 {}
T {1.00/0.13:
as MPS0} 1722 75 0 0 0.2 0.2 {}
T {2.00/0.13:
sel1_b = !a0} 2122 -245 0 0 0.2 0.2 {}
T {1.00/0.13:
as MPS1B} 2122 75 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -40 0 0 {name=p1 lab=a0}
C {devices/opin.sym} 2400 320 0 0 {name=p2 lab=sel0}
C {devices/opin.sym} 2400 350 0 0 {name=p3 lab=sel0_b}
C {devices/opin.sym} 2400 380 0 0 {name=p4 lab=sel1}
C {devices/opin.sym} 2400 290 0 0 {name=p5 lab=sel1_b}
C {devices/iopin.sym} -200 -300 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 240 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNA l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPT l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNT l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPS1 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNS1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPS0B l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNS0B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MPS0 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MNS0 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MPS1B l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MNS1B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 20 -230 20 -300 {}
N 20 130 20 240 {}
N 20 -170 20 70 {}
N 20 -200 110 -200 {}
N 110 -200 110 -300 {}
N 20 100 110 100 {}
N 110 100 110 240 {}
N -20 -200 -40 -200 {}
N -40 -200 -40 100 {}
N -40 100 -20 100 {}
N 420 -230 420 -300 {}
N 420 130 420 240 {}
N 420 -170 420 70 {}
N 420 -200 510 -200 {}
N 510 -200 510 -300 {}
N 420 100 510 100 {}
N 510 100 510 240 {}
N 380 -200 360 -200 {}
N 360 -200 360 100 {}
N 360 100 380 100 {}
N 820 -230 820 -300 {}
N 820 130 820 240 {}
N 820 -170 820 70 {}
N 820 -200 910 -200 {}
N 910 -200 910 -300 {}
N 820 100 910 100 {}
N 910 100 910 240 {}
N 780 -200 760 -200 {}
N 760 -200 760 100 {}
N 760 100 780 100 {}
N 1220 -230 1220 -300 {}
N 1220 130 1220 240 {}
N 1220 -170 1220 70 {}
N 1220 -200 1310 -200 {}
N 1310 -200 1310 -300 {}
N 1220 100 1310 100 {}
N 1310 100 1310 240 {}
N 1180 -200 1160 -200 {}
N 1160 -200 1160 100 {}
N 1160 100 1180 100 {}
N 1620 -230 1620 -300 {}
N 1620 130 1620 240 {}
N 1620 -170 1620 70 {}
N 1620 -200 1710 -200 {}
N 1710 -200 1710 -300 {}
N 1620 100 1710 100 {}
N 1710 100 1710 240 {}
N 1580 -200 1560 -200 {}
N 1560 -200 1560 100 {}
N 1560 100 1580 100 {}
N 2020 -230 2020 -300 {}
N 2020 130 2020 240 {}
N 2020 -170 2020 70 {}
N 2020 -200 2110 -200 {}
N 2110 -200 2110 -300 {}
N 2020 100 2110 100 {}
N 2110 100 2110 240 {}
N 1980 -200 1960 -200 {}
N 1960 -200 1960 100 {}
N 1960 100 1980 100 {}
N -200 -40 -40 -40 {}
N 20 -40 270 -40 {}
N 270 -40 270 -380 {}
N 270 -380 1160 -380 {}
N 1220 -40 1470 -40 {}
N 1470 -40 1470 -380 {}
N 1470 -380 1960 -380 {}
N 360 -380 360 -200 {}
N 760 -380 760 -200 {}
N 1160 -380 1160 -200 {}
N 1560 -380 1560 -200 {}
N 1960 -380 1960 -200 {}
N 420 -40 670 -40 {}
N 670 -40 670 380 {}
N 670 380 2400 380 {}
N 820 -40 1070 -40 {}
N 1070 -40 1070 350 {}
N 1070 350 2400 350 {}
N 1620 -40 1870 -40 {}
N 1870 -40 1870 320 {}
N 1870 320 2400 320 {}
N 2020 -40 2270 -40 {}
N 2270 -40 2270 290 {}
N 2270 290 2400 290 {}
N -200 -300 2110 -300 {}
N -200 240 2110 240 {}
C {devices/lab_wire.sym} 330 -380 0 1 {name=l1 sig_type=std_logic lab=a0_b}
C {devices/lab_wire.sym} 1530 -380 0 1 {name=l2 sig_type=std_logic lab=a0_t}
