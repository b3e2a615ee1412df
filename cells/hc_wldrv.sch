v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline driver: NAND3 of the two active-high predecode lines and wl_en, then the wordline inverter} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -340 0 0 {name=p1 lab=pa}
C {devices/ipin.sym} -380 -320 0 0 {name=p2 lab=pb}
C {devices/ipin.sym} -380 -300 0 0 {name=p3 lab=wl_en}
C {devices/opin.sym} -380 -280 0 0 {name=p4 lab=wl}
C {devices/iopin.sym} -380 -260 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -380 -240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPA l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: NAND3 pull-up, only loads the predecode line} 40 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=pa}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=wlb}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPB l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: as MPA} 340 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l7 lab=wlb}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPE l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: pulls wlb up when wl_en falls, ends the wordline pulse} 640 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=wl_en}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l11 lab=wlb}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MNE l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.204p ps=3.08u pd=1.54u}
T {1.20/0.13: NAND3 stack, wl_en nearest the output for the fastest rise} 40 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l13 lab=wlb}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l14 lab=wl_en}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l15 lab=nx1}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=MNB l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.54u pd=1.54u}
T {1.20/0.13: NAND3 stack} 340 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -190 0 0 {name=l17 lab=nx1}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l19 lab=nx2}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=MNA l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.408p ps=1.54u pd=3.08u}
T {1.20/0.13: NAND3 stack} 640 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l21 lab=nx2}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l22 lab=pa}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPW l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
T {2.40/0.13: 32 access gates and 9 fF of Metal3 to 90% in 150 ps at ss} 40 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 lab=wlb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l27 lab=wl}
C {devices/lab_pin.sym} 20 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNW l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1.00/0.13: wordline off well before precharge returns} 40 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 110 0 0 {name=l29 lab=wl}
C {devices/lab_pin.sym} -20 140 0 0 {name=l30 lab=wlb}
C {devices/lab_pin.sym} 20 170 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 140 0 0 {name=l32 lab=vss}
