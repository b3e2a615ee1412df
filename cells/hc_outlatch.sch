v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output latch. Set and reset are NANDs with sense_en, so dout can only change while sense_en is high.} -160 -560 0 0 0.3 0.3 {}
T {0.50/0.13:
NAND pull-up} 350 -292 0 0 0.2 0.2 {}
T {0.50/0.13:
NAND pull-up} 457 -292 0 0 0.2 0.2 {}
T {0.50/0.13:
latch NAND} 790 -292 0 0 0.2 0.2 {}
T {0.50/0.13:
latch NAND} 897 -292 0 0 0.2 0.2 {}
T {0.50/0.13:
latch NAND} 1429 -292 0 0 0.2 0.2 {}
T {0.50/0.13:
latch NAND} 1322 -292 0 0 0.2 0.2 {}
T {0.50/0.13:
NAND pull-up} 1856.8 -292 0 0 0.2 0.2 {}
T {0.50/0.13:
NAND pull-up} 1749.8 -292 0 0 0.2 0.2 {}
T {0.80/0.13: latch
NAND stack} 730 -5 0 0 0.2 0.2 {}
T {0.80/0.13:
latch NAND
stack} 810 140 0 0 0.2 0.2 {}
T {0.80/0.13: latch
NAND stack} 1452.4 -5 0 0 0.2 0.2 {}
T {0.80/0.13:
latch NAND
stack} 1409 140 0 0 0.2 0.2 {}
T {0.80/0.13: NAND
stack, 2x for two
in series} 498 -5 0 0 0.2 0.2 {}
T {0.80/0.13:
NAND stack} 457 140 0 0 0.2 0.2 {}
T {0.80/0.13:
NAND stack} 1721 -5 0 0 0.2 0.2 {}
T {0.80/0.13:
NAND stack} 1762 140 0 0 0.2 0.2 {}
T {0.30/0.13:
as MPQ} 120 -230 0 0 0.2 0.2 {}
T {0.50/0.13:
as MNQ} 120 70 0 0 0.2 0.2 {}
T {0.30/0.13: weak, trips
near 0.4 V so the
common-mode dip of the
latch never sets it} 2015.8 -255 0 0 0.2 0.2 {}
T {0.50/0.13: strong side
of the skewed inverter} 2015.8 70 0 0 0.2 0.2 {}
T {2.00/0.13: 10 fF
output load in
60 ps at tt} 2560 -240 0 0 0.2 0.2 {}
T {1.00/0.13:
output pull-down} 2560 70 0 0 0.2 0.2 {}
T {sense node inverter} -60 330 0 0 0.2 0.2 {}
T {set_b = !(sense_en & set)} 300 330 0 0 0.2 0.2 {}
T {SR latch: hold = !(set_b & hold_b), hold_b = !(reset_b & hold)} 820 330 0 0 0.2 0.2 {}
T {reset_b = !(sense_en & reset)} 1680 330 0 0 0.2 0.2 {}
T {sense node inverter} 2050 330 0 0 0.2 0.2 {}
T {output inverter, dout = hold} 2380 330 0 0 0.2 0.2 {}
C {devices/ipin.sym} -160 -420 0 0 {name=p1 lab=q}
C {devices/ipin.sym} -160 -80 0 0 {name=p2 lab=q_b}
C {devices/ipin.sym} -160 -380 0 0 {name=p3 lab=sense_en}
C {devices/opin.sym} 2640 -80 0 0 {name=p4 lab=dout}
C {devices/iopin.sym} -160 -300 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -160 240 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2270 -200 0 1 {name=MPQ l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2270 100 0 1 {name=MNQ l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPQB l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNQB l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -200 0 1 {name=MPS1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=MPS2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 470 -20 0 1 {name=MNS1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.136p ps=2.28u pd=1.14u}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 100 0 0 {name=MNS2 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.272p ps=1.14u pd=2.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=MPR1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -200 0 1 {name=MPR2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1810 -20 0 0 {name=MNR1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.136p ps=2.28u pd=1.14u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 100 0 1 {name=MNR2 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.272p ps=1.14u pd=2.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -200 0 0 {name=MPH1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -200 0 1 {name=MPH2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 -20 0 0 {name=MNH1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.136p ps=2.28u pd=1.14u}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 100 0 1 {name=MNH2 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.272p ps=1.14u pd=2.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -200 0 1 {name=MPH3 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -200 0 0 {name=MPH4 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 -20 0 1 {name=MNH3 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.136p ps=2.28u pd=1.14u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1370 100 0 0 {name=MNH4 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.272p ps=1.14u pd=2.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -200 0 0 {name=MPD l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 100 0 0 {name=MND l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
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
N 340 -230 340 -300 {}
N 560 -230 560 -300 {}
N 340 -200 560 -200 {}
N 450 -200 450 -300 {}
N 450 130 450 240 {}
N 450 10 450 70 {}
N 450 100 540 100 {}
N 540 100 540 240 {}
N 450 -20 360 -20 {}
N 360 -20 360 240 {}
N 340 -170 340 -130 {}
N 340 -130 560 -130 {}
N 560 -130 560 -170 {}
N 450 -130 450 -50 {}
N 300 -200 280 -200 {}
N 280 -200 280 100 {}
N 280 100 410 100 {}
N 600 -200 620 -200 {}
N 620 -200 620 -20 {}
N 620 -20 490 -20 {}
N 780 -230 780 -300 {}
N 1000 -230 1000 -300 {}
N 780 -200 1000 -200 {}
N 890 -200 890 -300 {}
N 890 130 890 240 {}
N 890 10 890 70 {}
N 890 -20 980 -20 {}
N 980 -20 980 240 {}
N 890 100 800 100 {}
N 800 100 800 240 {}
N 780 -170 780 -130 {}
N 780 -130 1000 -130 {}
N 1000 -130 1000 -170 {}
N 890 -130 890 -50 {}
N 740 -200 720 -200 {}
N 720 -200 720 -20 {}
N 720 -20 850 -20 {}
N 1040 -200 1060 -200 {}
N 1060 -200 1060 100 {}
N 1060 100 930 100 {}
N 1500 -230 1500 -300 {}
N 1280 -230 1280 -300 {}
N 1500 -200 1280 -200 {}
N 1390 -200 1390 -300 {}
N 1390 130 1390 240 {}
N 1390 10 1390 70 {}
N 1390 -20 1300 -20 {}
N 1300 -20 1300 240 {}
N 1390 100 1480 100 {}
N 1480 100 1480 240 {}
N 1500 -170 1500 -130 {}
N 1500 -130 1280 -130 {}
N 1280 -130 1280 -170 {}
N 1390 -130 1390 -50 {}
N 1540 -200 1560 -200 {}
N 1560 -200 1560 -20 {}
N 1560 -20 1430 -20 {}
N 1240 -200 1220 -200 {}
N 1220 -200 1220 100 {}
N 1220 100 1350 100 {}
N 1940 -230 1940 -300 {}
N 1720 -230 1720 -300 {}
N 1940 -200 1720 -200 {}
N 1830 -200 1830 -300 {}
N 1830 130 1830 240 {}
N 1830 10 1830 70 {}
N 1830 100 1740 100 {}
N 1740 100 1740 240 {}
N 1830 -20 1920 -20 {}
N 1920 -20 1920 240 {}
N 1940 -170 1940 -130 {}
N 1940 -130 1720 -130 {}
N 1720 -130 1720 -170 {}
N 1830 -130 1830 -50 {}
N 1980 -200 2000 -200 {}
N 2000 -200 2000 100 {}
N 2000 100 1870 100 {}
N 1680 -200 1660 -200 {}
N 1660 -200 1660 -20 {}
N 1660 -20 1790 -20 {}
N 2250 -230 2250 -300 {}
N 2250 130 2250 240 {}
N 2250 -170 2250 70 {}
N 2250 -200 2160 -200 {}
N 2160 -200 2160 -300 {}
N 2250 100 2160 100 {}
N 2160 100 2160 240 {}
N 2290 -200 2310 -200 {}
N 2310 -200 2310 100 {}
N 2310 100 2290 100 {}
N 2460 -230 2460 -300 {}
N 2460 130 2460 240 {}
N 2460 -170 2460 70 {}
N 2460 -200 2550 -200 {}
N 2550 -200 2550 -300 {}
N 2460 100 2550 100 {}
N 2550 100 2550 240 {}
N 2420 -200 2400 -200 {}
N 2400 -200 2400 100 {}
N 2400 100 2420 100 {}
N -160 -300 2550 -300 {}
N -160 240 2550 240 {}
N -160 -80 -40 -80 {}
N 20 -80 280 -80 {}
N 450 -90 720 -90 {}
N 2250 -80 2000 -80 {}
N 1830 -90 1560 -90 {}
N -160 -380 1660 -380 {}
N 620 -380 620 -200 {}
N 1660 -380 1660 -200 {}
N -160 -420 2310 -420 {}
N 2310 -420 2310 -200 {}
N 890 -90 1080 -90 {}
N 1080 -90 1200 -10 {}
N 1200 -10 1220 -10 {}
N 1390 -90 1200 -90 {}
N 1200 -90 1080 -10 {}
N 1080 -10 1060 -10 {}
N 1080 -10 1080 300 {}
N 1080 300 2400 300 {}
N 2400 300 2400 100 {}
N 2460 -80 2640 -80 {}
C {devices/lab_wire.sym} 140 -80 0 0 {name=l1 sig_type=std_logic lab=set}
C {devices/lab_wire.sym} 720 -90 0 0 {name=l2 sig_type=std_logic lab=set_b}
C {devices/lab_wire.sym} 2220 -80 0 0 {name=l3 sig_type=std_logic lab=reset}
C {devices/lab_wire.sym} 1590 -90 0 1 {name=l4 sig_type=std_logic lab=reset_b}
C {devices/lab_wire.sym} 1050 -90 0 0 {name=l5 sig_type=std_logic lab=hold}
C {devices/lab_wire.sym} 1230 -90 0 1 {name=l6 sig_type=std_logic lab=hold_b}
C {devices/lab_wire.sym} 450 40 0 0 {name=l7 sig_type=std_logic lab=sx}
C {devices/lab_wire.sym} 890 40 0 0 {name=l8 sig_type=std_logic lab=hx}
C {devices/lab_wire.sym} 1390 40 0 0 {name=l9 sig_type=std_logic lab=hy}
C {devices/lab_wire.sym} 1830 40 0 0 {name=l10 sig_type=std_logic lab=rx}
