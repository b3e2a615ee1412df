v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2:4 predecoder, NAND2 then inverter, so p0 to p3 are active high (p1 = !a1 & a0)} -200 -640 0 0 0.3 0.3 {}
T {address complements} 0 -560 0 0 0.2 0.2 {}
T {0.80/0.13: two
NAND2 inputs} 122 -245 0 0 0.2 0.2 {}
T {0.40/0.13:
as MPI0} 122 55 0 0 0.2 0.2 {}
T {0.80/0.13:
as MPI0} 542 -245 0 0 0.2 0.2 {}
T {0.40/0.13:
as MPI0} 542 55 0 0 0.2 0.2 {}
T {NAND2 gates: 0.50/0.13 pull-ups and a 0.80/0.13 series pull-down,
equal rise and fall into the line inverter} 720 -560 0 0 0.2 0.2 {}
T {line inverters: 1.20/0.13 pull-ups and 0.60/0.13 pull-downs
for four NAND3 inputs and 2 fF of wire} 3260 -560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -380 0 0 {name=p1 lab=a0}
C {devices/ipin.sym} -200 -440 0 0 {name=p2 lab=a1}
C {devices/opin.sym} 3650 380 0 0 {name=p3 lab=p0}
C {devices/opin.sym} 3650 350 0 0 {name=p4 lab=p1}
C {devices/opin.sym} 3650 320 0 0 {name=p5 lab=p2}
C {devices/opin.sym} 3650 290 0 0 {name=p6 lab=p3}
C {devices/iopin.sym} -200 -320 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 240 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MPI0 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNI0 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -220 0 0 {name=MPI1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 80 0 0 {name=MNI1 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -220 0 0 {name=MPN0A l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -220 0 1 {name=MPN0B l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 -40 0 0 {name=MNN0A l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.272p ps=1.14u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 80 0 1 {name=MNN0B l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.136p ps=2.28u pd=1.14u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -220 0 0 {name=MPN1A l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -220 0 1 {name=MPN1B l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 -40 0 0 {name=MNN1A l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.272p ps=1.14u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1630 80 0 1 {name=MNN1B l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.136p ps=2.28u pd=1.14u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -220 0 0 {name=MPN2A l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -220 0 1 {name=MPN2B l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 -40 0 0 {name=MNN2A l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.272p ps=1.14u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 80 0 1 {name=MNN2B l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.136p ps=2.28u pd=1.14u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 -220 0 0 {name=MPN3A l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -220 0 1 {name=MPN3B l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3030 -40 0 0 {name=MNN3A l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.272p ps=1.14u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3070 80 0 1 {name=MNN3B l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.136p ps=2.28u pd=1.14u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -220 0 0 {name=MPP0 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 80 0 0 {name=MNP0 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -220 0 0 {name=MPP1 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 80 0 0 {name=MNP1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -220 0 0 {name=MPP2 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 80 0 0 {name=MNP2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 -220 0 0 {name=MPP3 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 80 0 0 {name=MNP3 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 20 -250 20 -320 {}
N 20 110 20 240 {}
N 20 -190 20 50 {}
N 20 -220 110 -220 {}
N 110 -220 110 -320 {}
N 20 80 110 80 {}
N 110 80 110 240 {}
N -20 -220 -40 -220 {}
N -40 -220 -40 80 {}
N -40 80 -20 80 {}
N 440 -250 440 -320 {}
N 440 110 440 240 {}
N 440 -190 440 50 {}
N 440 -220 530 -220 {}
N 530 -220 530 -320 {}
N 440 80 530 80 {}
N 530 80 530 240 {}
N 400 -220 380 -220 {}
N 380 -220 380 80 {}
N 380 80 400 80 {}
N -40 -380 -40 -220 {}
N 380 -440 380 -220 {}
N 20 -110 250 -110 {}
N 250 -110 250 -410 {}
N 440 -110 670 -110 {}
N 670 -110 670 -470 {}
N 780 -250 780 -320 {}
N 1000 -250 1000 -320 {}
N 780 -220 1000 -220 {}
N 890 -220 890 -320 {}
N 890 110 890 240 {}
N 890 -10 890 50 {}
N 890 -40 980 -40 {}
N 980 -40 980 240 {}
N 890 80 800 80 {}
N 800 80 800 240 {}
N 780 -190 780 -150 {}
N 780 -150 1000 -150 {}
N 1000 -150 1000 -190 {}
N 890 -150 890 -70 {}
N 740 -220 720 -220 {}
N 720 -220 720 -40 {}
N 720 -40 850 -40 {}
N 1040 -220 1060 -220 {}
N 1060 -220 1060 80 {}
N 1060 80 930 80 {}
N 720 -410 720 -220 {}
N 1060 -470 1060 -220 {}
N 1200 -250 1200 -320 {}
N 1200 110 1200 240 {}
N 1200 -190 1200 50 {}
N 1200 -220 1290 -220 {}
N 1290 -220 1290 -320 {}
N 1200 80 1290 80 {}
N 1290 80 1290 240 {}
N 1160 -220 1140 -220 {}
N 1140 -220 1140 80 {}
N 1140 80 1160 80 {}
N 890 -110 1140 -110 {}
N 1200 -110 1320 -110 {}
N 1320 -110 1320 380 {}
N 1500 -250 1500 -320 {}
N 1720 -250 1720 -320 {}
N 1500 -220 1720 -220 {}
N 1610 -220 1610 -320 {}
N 1610 110 1610 240 {}
N 1610 -10 1610 50 {}
N 1610 -40 1700 -40 {}
N 1700 -40 1700 240 {}
N 1610 80 1520 80 {}
N 1520 80 1520 240 {}
N 1500 -190 1500 -150 {}
N 1500 -150 1720 -150 {}
N 1720 -150 1720 -190 {}
N 1610 -150 1610 -70 {}
N 1460 -220 1440 -220 {}
N 1440 -220 1440 -40 {}
N 1440 -40 1570 -40 {}
N 1760 -220 1780 -220 {}
N 1780 -220 1780 80 {}
N 1780 80 1650 80 {}
N 1440 -380 1440 -220 {}
N 1780 -470 1780 -220 {}
N 1920 -250 1920 -320 {}
N 1920 110 1920 240 {}
N 1920 -190 1920 50 {}
N 1920 -220 2010 -220 {}
N 2010 -220 2010 -320 {}
N 1920 80 2010 80 {}
N 2010 80 2010 240 {}
N 1880 -220 1860 -220 {}
N 1860 -220 1860 80 {}
N 1860 80 1880 80 {}
N 1610 -110 1860 -110 {}
N 1920 -110 2040 -110 {}
N 2040 -110 2040 350 {}
N 2220 -250 2220 -320 {}
N 2440 -250 2440 -320 {}
N 2220 -220 2440 -220 {}
N 2330 -220 2330 -320 {}
N 2330 110 2330 240 {}
N 2330 -10 2330 50 {}
N 2330 -40 2420 -40 {}
N 2420 -40 2420 240 {}
N 2330 80 2240 80 {}
N 2240 80 2240 240 {}
N 2220 -190 2220 -150 {}
N 2220 -150 2440 -150 {}
N 2440 -150 2440 -190 {}
N 2330 -150 2330 -70 {}
N 2180 -220 2160 -220 {}
N 2160 -220 2160 -40 {}
N 2160 -40 2290 -40 {}
N 2480 -220 2500 -220 {}
N 2500 -220 2500 80 {}
N 2500 80 2370 80 {}
N 2160 -410 2160 -220 {}
N 2500 -440 2500 -220 {}
N 2640 -250 2640 -320 {}
N 2640 110 2640 240 {}
N 2640 -190 2640 50 {}
N 2640 -220 2730 -220 {}
N 2730 -220 2730 -320 {}
N 2640 80 2730 80 {}
N 2730 80 2730 240 {}
N 2600 -220 2580 -220 {}
N 2580 -220 2580 80 {}
N 2580 80 2600 80 {}
N 2330 -110 2580 -110 {}
N 2640 -110 2760 -110 {}
N 2760 -110 2760 320 {}
N 2940 -250 2940 -320 {}
N 3160 -250 3160 -320 {}
N 2940 -220 3160 -220 {}
N 3050 -220 3050 -320 {}
N 3050 110 3050 240 {}
N 3050 -10 3050 50 {}
N 3050 -40 3140 -40 {}
N 3140 -40 3140 240 {}
N 3050 80 2960 80 {}
N 2960 80 2960 240 {}
N 2940 -190 2940 -150 {}
N 2940 -150 3160 -150 {}
N 3160 -150 3160 -190 {}
N 3050 -150 3050 -70 {}
N 2900 -220 2880 -220 {}
N 2880 -220 2880 -40 {}
N 2880 -40 3010 -40 {}
N 3200 -220 3220 -220 {}
N 3220 -220 3220 80 {}
N 3220 80 3090 80 {}
N 2880 -380 2880 -220 {}
N 3220 -440 3220 -220 {}
N 3360 -250 3360 -320 {}
N 3360 110 3360 240 {}
N 3360 -190 3360 50 {}
N 3360 -220 3450 -220 {}
N 3450 -220 3450 -320 {}
N 3360 80 3450 80 {}
N 3450 80 3450 240 {}
N 3320 -220 3300 -220 {}
N 3300 -220 3300 80 {}
N 3300 80 3320 80 {}
N 3050 -110 3300 -110 {}
N 3360 -110 3480 -110 {}
N 3480 -110 3480 290 {}
N -200 -380 2880 -380 {}
N 250 -410 2160 -410 {}
N -200 -440 3220 -440 {}
N 670 -470 1780 -470 {}
N 3480 290 3650 290 {}
N 2760 320 3650 320 {}
N 2040 350 3650 350 {}
N 1320 380 3650 380 {}
N -200 -320 3450 -320 {}
N -200 240 3450 240 {}
C {devices/lab_wire.sym} 890 20 0 0 {name=l1 sig_type=std_logic lab=x0}
C {devices/lab_wire.sym} 1130 -110 0 0 {name=l2 sig_type=std_logic lab=n0}
C {devices/lab_wire.sym} 1610 20 0 0 {name=l3 sig_type=std_logic lab=x1}
C {devices/lab_wire.sym} 1850 -110 0 0 {name=l4 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 2330 20 0 0 {name=l5 sig_type=std_logic lab=x2}
C {devices/lab_wire.sym} 2570 -110 0 0 {name=l6 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} 3050 20 0 0 {name=l7 sig_type=std_logic lab=x3}
C {devices/lab_wire.sym} 3290 -110 0 0 {name=l8 sig_type=std_logic lab=n3}
C {devices/lab_wire.sym} 310 -410 0 1 {name=l9 sig_type=std_logic lab=a0_b}
C {devices/lab_wire.sym} 730 -470 0 1 {name=l10 sig_type=std_logic lab=a1_b}
