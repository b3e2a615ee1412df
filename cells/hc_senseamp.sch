v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch-type sense amplifier. The isolation PMOS pair opens while sense_en or write_en is high, so writes never reach the latch.} -400 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -400 0 0 {name=p1 lab=dl}
C {devices/iopin.sym} -380 -380 0 0 {name=p2 lab=dlb}
C {devices/ipin.sym} -380 -360 0 0 {name=p3 lab=sense_en}
C {devices/ipin.sym} -380 -340 0 0 {name=p4 lab=write_en}
C {devices/opin.sym} -380 -320 0 0 {name=p5 lab=q}
C {devices/opin.sym} -380 -300 0 0 {name=p6 lab=q_b}
C {devices/iopin.sym} -380 -280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -380 -260 0 0 {name=p8 lab=vss}
T {isolation control: iso = sense_en | write_en} -100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MPO1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.17p ps=2.68u pd=1.34u}
T {1.00/0.13: NOR stack, 2x for two in series} 40 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l2 lab=sense_en}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l3 lab=norx}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MPO2 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.34p ps=1.34u pd=2.68u}
T {1.00/0.13: NOR stack} 40 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l5 lab=norx}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l6 lab=write_en}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l7 lab=nor}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -380 0 0 {name=MNO1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: NOR pull-down} 340 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -410 0 0 {name=l9 lab=nor}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l10 lab=sense_en}
C {devices/lab_pin.sym} 320 -350 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 -380 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -260 0 0 {name=MNO2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: NOR pull-down} 340 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l13 lab=nor}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l14 lab=write_en}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -380 0 0 {name=MPI l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1.00/0.13: drives both isolation gates} 640 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -410 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 -380 0 0 {name=l18 lab=nor}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l19 lab=iso}
C {devices/lab_pin.sym} 620 -380 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -260 0 0 {name=MNI l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: inverter pull-down} 640 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -290 0 0 {name=l21 lab=iso}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l22 lab=nor}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l24 lab=vss}
T {isolation} -100 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPISOL l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1.00/0.13: passes the data-line split onto the latch before sensing} 40 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l25 lab=dl}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l26 lab=iso}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l27 lab=q}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MPISOR l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1.00/0.13: mirror of MPISOL} 340 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l29 lab=dlb}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l30 lab=iso}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l31 lab=q_b}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l32 lab=vdd}
T {latch} -100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MPLL l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: latch load, restores the high side} 40 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 90 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 120 0 0 {name=l34 lab=q_b}
C {devices/lab_pin.sym} 20 150 0 0 {name=l35 lab=q}
C {devices/lab_pin.sym} 20 120 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=MPLR l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: mirror of MPLL} 340 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 90 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 280 120 0 0 {name=l38 lab=q}
C {devices/lab_pin.sym} 320 150 0 0 {name=l39 lab=q_b}
C {devices/lab_pin.sym} 320 120 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNLL l=0.13u w=1.10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.187p ad=0.374p ps=1.44u pd=2.88u}
T {1.10/0.13: input pair, area set by the 15 mV offset budget} 40 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 230 0 0 {name=l41 lab=q}
C {devices/lab_pin.sym} -20 260 0 0 {name=l42 lab=q_b}
C {devices/lab_pin.sym} 20 290 0 0 {name=l43 lab=tail}
C {devices/lab_pin.sym} 20 260 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MNLR l=0.13u w=1.10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.187p ad=0.374p ps=1.44u pd=2.88u}
T {1.10/0.13: mirror of MNLL} 340 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 230 0 0 {name=l45 lab=q_b}
C {devices/lab_pin.sym} 280 260 0 0 {name=l46 lab=q}
C {devices/lab_pin.sym} 320 290 0 0 {name=l47 lab=tail}
C {devices/lab_pin.sym} 320 260 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 400 0 0 {name=MNT l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {2.00/0.13: tail, resolves 50 mV within 150 ps at ss} 190 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 170 370 0 0 {name=l49 lab=tail}
C {devices/lab_pin.sym} 130 400 0 0 {name=l50 lab=sense_en}
C {devices/lab_pin.sym} 170 430 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 170 400 0 0 {name=l52 lab=vss}
