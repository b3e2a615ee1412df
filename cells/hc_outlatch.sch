v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output latch. Set and reset are NANDs with sense_en, so dout can only change while sense_en is high.} -400 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -460 0 0 {name=p1 lab=q}
C {devices/ipin.sym} -380 -440 0 0 {name=p2 lab=q_b}
C {devices/ipin.sym} -380 -420 0 0 {name=p3 lab=sense_en}
C {devices/opin.sym} -380 -400 0 0 {name=p4 lab=dout}
C {devices/iopin.sym} -380 -380 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -380 -360 0 0 {name=p6 lab=vss}
T {sense node inverters} -100 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MPQ l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {0.30/0.13: weak, trips near 0.4 V so the common-mode dip of the latch never sets it} 40 -490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l2 lab=q}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l3 lab=reset}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=MNQ l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: strong side of the skewed inverter} 40 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l5 lab=reset}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l6 lab=q}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -440 0 0 {name=MPQB l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {0.50/0.13: as MPQ} 340 -490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l10 lab=q_b}
C {devices/lab_pin.sym} 320 -410 0 0 {name=l11 lab=set}
C {devices/lab_pin.sym} 320 -440 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -320 0 0 {name=MNQB l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.30/0.13: as MNQ} 340 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -350 0 0 {name=l13 lab=set}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l14 lab=q_b}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -320 0 0 {name=l16 lab=vss}
T {set_b = !(sense_en & set)} -100 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MPS1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: NAND pull-up} 40 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l18 lab=sense_en}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l19 lab=set_b}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -160 0 0 {name=MPS2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: NAND pull-up} 340 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -190 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l22 lab=set}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l23 lab=set_b}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MNS1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.136p ps=2.28u pd=1.14u}
T {0.80/0.13: NAND stack, 2x for two in series} 40 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l25 lab=set_b}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l26 lab=sense_en}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l27 lab=sx}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=MNS2 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.272p ps=1.14u pd=2.28u}
T {0.80/0.13: NAND stack} 340 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l29 lab=sx}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l30 lab=set}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l32 lab=vss}
T {reset_b = !(sense_en & reset)} 600 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=MPR1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: NAND pull-up} 740 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -190 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l34 lab=sense_en}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l35 lab=reset_b}
C {devices/lab_pin.sym} 720 -160 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -160 0 0 {name=MPR2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: NAND pull-up} 1040 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -190 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l38 lab=reset}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l39 lab=reset_b}
C {devices/lab_pin.sym} 1020 -160 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 0 {name=MNR1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.136p ps=2.28u pd=1.14u}
T {0.80/0.13: NAND stack} 740 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l41 lab=reset_b}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l42 lab=sense_en}
C {devices/lab_pin.sym} 720 -10 0 0 {name=l43 lab=rx}
C {devices/lab_pin.sym} 720 -40 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -40 0 0 {name=MNR2 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.272p ps=1.14u pd=2.28u}
T {0.80/0.13: NAND stack} 1040 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l45 lab=rx}
C {devices/lab_pin.sym} 980 -40 0 0 {name=l46 lab=reset}
C {devices/lab_pin.sym} 1020 -10 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=l48 lab=vss}
T {SR latch: hold = !(set_b & hold_b), hold_b = !(reset_b & hold)} -100 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MPH1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: latch NAND} 40 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 130 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 160 0 0 {name=l50 lab=set_b}
C {devices/lab_pin.sym} 20 190 0 0 {name=l51 lab=hold}
C {devices/lab_pin.sym} 20 160 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=MPH2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: latch NAND} 340 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 130 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 280 160 0 0 {name=l54 lab=hold_b}
C {devices/lab_pin.sym} 320 190 0 0 {name=l55 lab=hold}
C {devices/lab_pin.sym} 320 160 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MNH1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.136p ps=2.28u pd=1.14u}
T {0.80/0.13: latch NAND stack} 40 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 250 0 0 {name=l57 lab=hold}
C {devices/lab_pin.sym} -20 280 0 0 {name=l58 lab=set_b}
C {devices/lab_pin.sym} 20 310 0 0 {name=l59 lab=hx}
C {devices/lab_pin.sym} 20 280 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 280 0 0 {name=MNH2 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.272p ps=1.14u pd=2.28u}
T {0.80/0.13: latch NAND stack} 340 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 250 0 0 {name=l61 lab=hx}
C {devices/lab_pin.sym} 280 280 0 0 {name=l62 lab=hold_b}
C {devices/lab_pin.sym} 320 310 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 320 280 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 160 0 0 {name=MPH3 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: latch NAND} 740 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 130 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 680 160 0 0 {name=l66 lab=reset_b}
C {devices/lab_pin.sym} 720 190 0 0 {name=l67 lab=hold_b}
C {devices/lab_pin.sym} 720 160 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=MPH4 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: latch NAND} 1040 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 980 160 0 0 {name=l70 lab=hold}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l71 lab=hold_b}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 280 0 0 {name=MNH3 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.136p ps=2.28u pd=1.14u}
T {0.80/0.13: latch NAND stack} 740 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 250 0 0 {name=l73 lab=hold_b}
C {devices/lab_pin.sym} 680 280 0 0 {name=l74 lab=reset_b}
C {devices/lab_pin.sym} 720 310 0 0 {name=l75 lab=hy}
C {devices/lab_pin.sym} 720 280 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 280 0 0 {name=MNH4 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.272p ps=1.14u pd=2.28u}
T {0.80/0.13: latch NAND stack} 1040 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l77 lab=hy}
C {devices/lab_pin.sym} 980 280 0 0 {name=l78 lab=hold}
C {devices/lab_pin.sym} 1020 310 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l80 lab=vss}
T {output inverter, dout = hold} -100 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MPD l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {2.00/0.13: 10 fF output load in 60 ps at tt} 40 410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 430 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -20 460 0 0 {name=l82 lab=hold_b}
C {devices/lab_pin.sym} 20 490 0 0 {name=l83 lab=dout}
C {devices/lab_pin.sym} 20 460 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=MND l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1.00/0.13: output pull-down} 40 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 550 0 0 {name=l85 lab=dout}
C {devices/lab_pin.sym} -20 580 0 0 {name=l86 lab=hold_b}
C {devices/lab_pin.sym} 20 610 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 580 0 0 {name=l88 lab=vss}
