v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column select: a0 low picks the even column (sel0), high the odd one (sel1). Each mux gate line has its own driver.} -400 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -360 0 0 {name=p1 lab=a0}
C {devices/opin.sym} -380 -340 0 0 {name=p2 lab=sel0}
C {devices/opin.sym} -380 -320 0 0 {name=p3 lab=sel0_b}
C {devices/opin.sym} -380 -300 0 0 {name=p4 lab=sel1}
C {devices/opin.sym} -380 -280 0 0 {name=p5 lab=sel1_b}
C {devices/iopin.sym} -380 -260 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -380 -240 0 0 {name=p7 lab=vss}
T {a0_b = !a0, a0_t = a0} -100 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MPA l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1.00/0.13: drives three inverter inputs} 40 -390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l2 lab=a0}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l3 lab=a0_b}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -220 0 0 {name=MNA l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: as MPA} 40 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l5 lab=a0_b}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l6 lab=a0}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -340 0 0 {name=MPT l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1.00/0.13: drives two inverter inputs} 340 -390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l10 lab=a0_b}
C {devices/lab_pin.sym} 320 -310 0 0 {name=l11 lab=a0_t}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -220 0 0 {name=MNT l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: as MPT} 340 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l13 lab=a0_t}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l14 lab=a0_b}
C {devices/lab_pin.sym} 320 -190 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l16 lab=vss}
T {line drivers, each 16 mux gates (about 16 fF) and 5 fF of wire} -100 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MPS1 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {2.00/0.13: sel1 = a0, settled within step 0} 40 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l18 lab=a0_b}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l19 lab=sel1}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNS1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1.00/0.13: as MPS1} 40 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 50 0 0 {name=l21 lab=sel1}
C {devices/lab_pin.sym} -20 80 0 0 {name=l22 lab=a0_b}
C {devices/lab_pin.sym} 20 110 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 80 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -40 0 0 {name=MPS0B l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {2.00/0.13: sel0_b = a0} 340 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l26 lab=a0_b}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l27 lab=sel0_b}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=MNS0B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1.00/0.13: as MPS0B} 340 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 50 0 0 {name=l29 lab=sel0_b}
C {devices/lab_pin.sym} 280 80 0 0 {name=l30 lab=a0_b}
C {devices/lab_pin.sym} 320 110 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 80 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -40 0 0 {name=MPS0 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {2.00/0.13: sel0 = !a0} 640 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l34 lab=a0_t}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l35 lab=sel0}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=MNS0 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1.00/0.13: as MPS0} 640 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 50 0 0 {name=l37 lab=sel0}
C {devices/lab_pin.sym} 580 80 0 0 {name=l38 lab=a0_t}
C {devices/lab_pin.sym} 620 110 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 80 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -40 0 0 {name=MPS1B l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {2.00/0.13: sel1_b = !a0} 940 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 880 -40 0 0 {name=l42 lab=a0_t}
C {devices/lab_pin.sym} 920 -10 0 0 {name=l43 lab=sel1_b}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 80 0 0 {name=MNS1B l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1.00/0.13: as MPS1B} 940 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 50 0 0 {name=l45 lab=sel1_b}
C {devices/lab_pin.sym} 880 80 0 0 {name=l46 lab=a0_t}
C {devices/lab_pin.sym} 920 110 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 80 0 0 {name=l48 lab=vss}
