v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch-type sense amplifier. The isolation PMOS pair opens while sense_en or write_en is high, so writes never reach the latch.} -120 -560 0 0 0.3 0.3 {}
T {isolation control: iso = sense_en | write_en} -20 -320 0 0 0.2 0.2 {}
T {Every PMOS sits in the n-well on vnw, the kept supply: the isolation and latch PMOS reach dl, q and q_b, which stay high through sleep} -120 -500 0 0 0.2 0.2 {}
T {1.00/0.13: NOR stack, 2x for two in series} 125 -200 0 0 0.2 0.2 {}
T {1.00/0.13: NOR stack} 125 -80 0 0 0.2 0.2 {}
T {0.50/0.13: NOR pull-down} 125 120 0 0 0.2 0.2 {}
T {0.50/0.13: NOR pull-down} 445 120 0 0 0.2 0.2 {}
T {1.00/0.13: drives both
isolation gates} 785 -165 0 0 0.2 0.2 {}
T {0.50/0.13: inverter
pull-down} 785 120 0 0 0.2 0.2 {}
T {1.00/0.13: passes the
data-line split onto the
latch before sensing} 865 -85 0 0 0.2 0.2 {}
T {1.00/0.13: mirror
of MPISOL} 1835 -120 0 0 0.2 0.2 {}
T {0.50/0.13: latch load,
restores the high side} 1275 -245 0 0 0.2 0.2 {}
T {0.50/0.13: mirror
of MPLL} 1415 -245 0 0 0.2 0.2 {}
T {1.10/0.13: input pair,
area set by the 15 mV
offset budget} 1165 205 0 0 0.2 0.2 {}
T {1.10/0.13: mirror
of MNLL} 1510 205 0 0 0.2 0.2 {}
T {2.00/0.13: tail,
resolves 50 mV within
150 ps at ss} 1505 285 0 0 0.2 0.2 {}
C {devices/iopin.sym} 1060 -320 0 0 {name=p1 lab=dl}
C {devices/iopin.sym} 1740 -320 0 0 {name=p2 lab=dlb}
C {devices/ipin.sym} -120 -180 0 0 {name=p3 lab=sense_en}
C {devices/ipin.sym} -120 -60 0 0 {name=p4 lab=write_en}
C {devices/opin.sym} 1920 40 0 0 {name=p5 lab=q}
C {devices/opin.sym} 1920 -40 0 0 {name=p6 lab=q_b}
C {devices/iopin.sym} -100 -260 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -100 360 0 1 {name=p8 lab=vss}
C {devices/iopin.sym} -100 -420 0 1 {name=p9 lab=vnw}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPO1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.17p ps=2.68u pd=1.34u}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPO2 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.34p ps=1.34u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNO1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 140 0 0 {name=MNO2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -140 0 0 {name=MPI l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 140 0 0 {name=MNI l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -100 0 0 {name=MPISOL l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -100 0 1 {name=MPISOR l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -140 0 1 {name=MPLL l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -140 0 0 {name=MPLR l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 140 0 1 {name=MNLL l=0.13u w=1.10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.187p ad=0.374p ps=1.44u pd=2.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 140 0 0 {name=MNLR l=0.13u w=1.10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.187p ad=0.374p ps=1.44u pd=2.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 280 0 0 {name=MNT l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N -100 -260 1650 -260 {}
N -100 360 1650 360 {}
N 20 -210 20 -260 {}
N 20 -150 20 -90 {}
N 20 -30 20 110 {}
N 20 170 20 360 {}
N 340 170 340 360 {}
N 20 -180 110 -180 {}
N 20 -60 110 -60 {}
N 110 -60 110 -180 {}
N 20 140 110 140 {}
N 110 140 110 360 {}
N 340 140 430 140 {}
N 430 140 430 360 {}
N 20 60 620 60 {}
N 340 110 340 60 {}
N -120 -180 -20 -180 {}
N -60 -180 -60 140 {}
N -60 140 -20 140 {}
N -120 -60 -20 -60 {}
N -40 -60 -40 90 {}
N -40 90 280 90 {}
N 280 90 280 140 {}
N 280 140 300 140 {}
N 680 -170 680 -260 {}
N 680 170 680 360 {}
N 680 -110 680 110 {}
N 640 -140 620 -140 {}
N 620 -140 620 140 {}
N 620 140 640 140 {}
N 680 -140 770 -140 {}
N 680 140 770 140 {}
N 770 140 770 360 {}
N 680 -100 1020 -100 {}
N 980 -100 980 -380 {}
N 980 -380 1820 -380 {}
N 1820 -380 1820 -100 {}
N 1820 -100 1780 -100 {}
N 1060 -100 1150 -100 {}
N 1740 -100 1650 -100 {}
N 1060 -320 1060 -130 {}
N 1740 -320 1740 -130 {}
N 1260 -170 1260 -260 {}
N 1260 -110 1260 110 {}
N 1260 -140 1150 -140 {}
N 1150 -100 1150 -140 {}
N 1260 140 1150 140 {}
N 1150 140 1150 360 {}
N 1300 -140 1320 -140 {}
N 1320 -140 1320 140 {}
N 1320 140 1300 140 {}
N 1060 -70 1060 -40 {}
N 1060 -40 1260 -40 {}
N 1260 -40 1340 -40 {}
N 1340 -40 1460 40 {}
N 1460 40 1480 40 {}
N 1540 -170 1540 -260 {}
N 1540 -110 1540 110 {}
N 1540 -140 1650 -140 {}
N 1650 -100 1650 -140 {}
N 1540 140 1650 140 {}
N 1650 140 1650 360 {}
N 1500 -140 1480 -140 {}
N 1480 -140 1480 140 {}
N 1480 140 1500 140 {}
N 1740 -70 1740 -40 {}
N 1740 -40 1540 -40 {}
N 1540 -40 1460 -40 {}
N 1460 -40 1340 40 {}
N 1340 40 1320 40 {}
N 1260 170 1260 200 {}
N 1260 200 1540 200 {}
N 1540 200 1540 170 {}
N 1400 250 1400 200 {}
N 1400 310 1400 360 {}
N 1400 280 1490 280 {}
N 1490 280 1490 360 {}
N 1480 40 1920 40 {}
N 1740 -40 1920 -40 {}
C {devices/lab_wire.sym} 20 -120 0 1 {name=l1 sig_type=std_logic lab=norx}
C {devices/lab_wire.sym} 200 60 0 0 {name=l2 sig_type=std_logic lab=nor}
C {devices/lab_wire.sym} 800 -100 0 0 {name=l3 sig_type=std_logic lab=iso}
C {devices/lab_wire.sym} 1500 200 0 1 {name=l4 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1360 280 0 0 {name=l5 sig_type=std_logic lab=sense_en}
C {devices/lab_pin.sym} 110 -180 0 1 {name=l6 sig_type=std_logic lab=vnw}
C {devices/lab_pin.sym} 770 -140 0 1 {name=l7 sig_type=std_logic lab=vnw}
C {devices/lab_pin.sym} 1150 -140 0 0 {name=l8 sig_type=std_logic lab=vnw}
C {devices/lab_pin.sym} 1650 -140 0 1 {name=l9 sig_type=std_logic lab=vnw}
