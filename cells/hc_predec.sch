v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2:4 predecoder, NAND2 then inverter, so p0 to p3 are active high (p1 = !a1 & a0)} -400 -440 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -380 0 0 {name=p1 lab=a0}
C {devices/ipin.sym} -380 -360 0 0 {name=p2 lab=a1}
C {devices/opin.sym} -380 -340 0 0 {name=p3 lab=p0}
C {devices/opin.sym} -380 -320 0 0 {name=p4 lab=p1}
C {devices/opin.sym} -380 -300 0 0 {name=p5 lab=p2}
C {devices/opin.sym} -380 -280 0 0 {name=p6 lab=p3}
C {devices/iopin.sym} -380 -260 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -380 -240 0 0 {name=p8 lab=vss}
T {address complements} -100 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MPI0 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {0.80/0.13: two NAND2 inputs} 40 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l2 lab=a0}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l3 lab=a0_b}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MNI0 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
T {0.40/0.13: as MPI0} 40 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l5 lab=a0_b}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l6 lab=a0}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -360 0 0 {name=MPI1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {0.80/0.13: as MPI0} 340 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -390 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l10 lab=a1}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l11 lab=a1_b}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -240 0 0 {name=MNI1 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
T {0.40/0.13: as MPI0} 340 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l13 lab=a1_b}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l14 lab=a1}
C {devices/lab_pin.sym} 320 -210 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l16 lab=vss}
T {NAND2 gates: 0.50/0.13 pull-ups and a 0.80/0.13 series pull-down, equal rise and fall into the line inverter} -100 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPN0A l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l18 lab=a0_b}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l19 lab=n0}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -60 0 0 {name=MPN0B l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 170 -90 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 130 -60 0 0 {name=l22 lab=a1_b}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l23 lab=n0}
C {devices/lab_pin.sym} 170 -60 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNN0A l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.272p ps=1.14u pd=2.28u}
C {devices/lab_pin.sym} 20 30 0 0 {name=l25 lab=n0}
C {devices/lab_pin.sym} -20 60 0 0 {name=l26 lab=a0_b}
C {devices/lab_pin.sym} 20 90 0 0 {name=l27 lab=x0}
C {devices/lab_pin.sym} 20 60 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 60 0 0 {name=MNN0B l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.136p ps=2.28u pd=1.14u}
C {devices/lab_pin.sym} 170 30 0 0 {name=l29 lab=x0}
C {devices/lab_pin.sym} 130 60 0 0 {name=l30 lab=a1_b}
C {devices/lab_pin.sym} 170 90 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 170 60 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MPN1A l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l34 lab=a0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l35 lab=n1}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -60 0 0 {name=MPN1B l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 470 -90 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 430 -60 0 0 {name=l38 lab=a1_b}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l39 lab=n1}
C {devices/lab_pin.sym} 470 -60 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MNN1A l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.272p ps=1.14u pd=2.28u}
C {devices/lab_pin.sym} 320 30 0 0 {name=l41 lab=n1}
C {devices/lab_pin.sym} 280 60 0 0 {name=l42 lab=a0}
C {devices/lab_pin.sym} 320 90 0 0 {name=l43 lab=x1}
C {devices/lab_pin.sym} 320 60 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 60 0 0 {name=MNN1B l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.136p ps=2.28u pd=1.14u}
C {devices/lab_pin.sym} 470 30 0 0 {name=l45 lab=x1}
C {devices/lab_pin.sym} 430 60 0 0 {name=l46 lab=a1_b}
C {devices/lab_pin.sym} 470 90 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 470 60 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MPN2A l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l50 lab=a0_b}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l51 lab=n2}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -60 0 0 {name=MPN2B l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 770 -90 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 730 -60 0 0 {name=l54 lab=a1}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l55 lab=n2}
C {devices/lab_pin.sym} 770 -60 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MNN2A l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.272p ps=1.14u pd=2.28u}
C {devices/lab_pin.sym} 620 30 0 0 {name=l57 lab=n2}
C {devices/lab_pin.sym} 580 60 0 0 {name=l58 lab=a0_b}
C {devices/lab_pin.sym} 620 90 0 0 {name=l59 lab=x2}
C {devices/lab_pin.sym} 620 60 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 60 0 0 {name=MNN2B l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.136p ps=2.28u pd=1.14u}
C {devices/lab_pin.sym} 770 30 0 0 {name=l61 lab=x2}
C {devices/lab_pin.sym} 730 60 0 0 {name=l62 lab=a1}
C {devices/lab_pin.sym} 770 90 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 770 60 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -60 0 0 {name=MPN3A l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l66 lab=a0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l67 lab=n3}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -60 0 0 {name=MPN3B l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1070 -90 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1030 -60 0 0 {name=l70 lab=a1}
C {devices/lab_pin.sym} 1070 -30 0 0 {name=l71 lab=n3}
C {devices/lab_pin.sym} 1070 -60 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MNN3A l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.272p ps=1.14u pd=2.28u}
C {devices/lab_pin.sym} 920 30 0 0 {name=l73 lab=n3}
C {devices/lab_pin.sym} 880 60 0 0 {name=l74 lab=a0}
C {devices/lab_pin.sym} 920 90 0 0 {name=l75 lab=x3}
C {devices/lab_pin.sym} 920 60 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 60 0 0 {name=MNN3B l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.136p ps=2.28u pd=1.14u}
C {devices/lab_pin.sym} 1070 30 0 0 {name=l77 lab=x3}
C {devices/lab_pin.sym} 1030 60 0 0 {name=l78 lab=a1}
C {devices/lab_pin.sym} 1070 90 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1070 60 0 0 {name=l80 lab=vss}
T {line inverters: 1.20/0.13 pull-ups and 0.60/0.13 pull-downs for four NAND3 inputs and 2 fF of wire} -100 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPP0 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 20 230 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l82 lab=n0}
C {devices/lab_pin.sym} 20 290 0 0 {name=l83 lab=p0}
C {devices/lab_pin.sym} 20 260 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MNP0 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 20 350 0 0 {name=l85 lab=p0}
C {devices/lab_pin.sym} -20 380 0 0 {name=l86 lab=n0}
C {devices/lab_pin.sym} 20 410 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 380 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MPP1 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 320 230 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 280 260 0 0 {name=l90 lab=n1}
C {devices/lab_pin.sym} 320 290 0 0 {name=l91 lab=p1}
C {devices/lab_pin.sym} 320 260 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=MNP1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 320 350 0 0 {name=l93 lab=p1}
C {devices/lab_pin.sym} 280 380 0 0 {name=l94 lab=n1}
C {devices/lab_pin.sym} 320 410 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 320 380 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MPP2 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 620 230 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 580 260 0 0 {name=l98 lab=n2}
C {devices/lab_pin.sym} 620 290 0 0 {name=l99 lab=p2}
C {devices/lab_pin.sym} 620 260 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 380 0 0 {name=MNP2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 620 350 0 0 {name=l101 lab=p2}
C {devices/lab_pin.sym} 580 380 0 0 {name=l102 lab=n2}
C {devices/lab_pin.sym} 620 410 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 620 380 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=MPP3 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 920 230 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 880 260 0 0 {name=l106 lab=n3}
C {devices/lab_pin.sym} 920 290 0 0 {name=l107 lab=p3}
C {devices/lab_pin.sym} 920 260 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 380 0 0 {name=MNP3 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 920 350 0 0 {name=l109 lab=p3}
C {devices/lab_pin.sym} 880 380 0 0 {name=l110 lab=n3}
C {devices/lab_pin.sym} 920 410 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 920 380 0 0 {name=l112 lab=vss}
