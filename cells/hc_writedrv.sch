v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver. While write_en is high the NMOS pass pair pulls dlb low for din = 1 and dl low for din = 0.} -180 -480 0 0 0.3 0.3 {}
T {0.80/0.13: din
inverter, drives
the dlb side and
the second inverter} 122 -245 0 0 0.2 0.2 {}
T {1.50/0.13: sinks
the bitline charge
through the pass
device and the mux} 122 60 0 0 0.2 0.2 {}
T {0.80/0.13: true-
polarity inverter
for the dl side} 422 -240 0 0 0.2 0.2 {}
T {1.50/0.13:
as MN1} 422 75 0 0 0.2 0.2 {}
T {1.50/0.13: pass
device, in series
with the 1.00 um
mux NMOS} 742 -150 0 0 0.2 0.2 {}
T {1.50/0.13:
as MNPL} 1082 -130 0 0 0.2 0.2 {}
C {devices/ipin.sym} -180 -40 0 0 {name=p1 lab=din}
C {devices/ipin.sym} -180 -360 0 0 {name=p2 lab=write_en}
C {devices/iopin.sym} 640 -240 0 0 {name=p3 lab=dl}
C {devices/iopin.sym} 980 -240 0 0 {name=p4 lab=dlb}
C {devices/iopin.sym} -180 -300 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -180 240 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP2 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 0 {name=MNPL l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -100 0 0 {name=MNPR l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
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
N 320 -230 320 -300 {}
N 320 130 320 240 {}
N 320 -170 320 70 {}
N 320 -200 410 -200 {}
N 410 -200 410 -300 {}
N 320 100 410 100 {}
N 410 100 410 240 {}
N 280 -200 260 -200 {}
N 260 -200 260 100 {}
N 260 100 280 100 {}
N -180 -300 410 -300 {}
N -180 240 1070 240 {}
N -180 -40 -40 -40 {}
N 20 -40 260 -40 {}
N 260 20 980 20 {}
N 980 20 980 -70 {}
N 320 -20 640 -20 {}
N 640 -20 640 -70 {}
N -180 -360 920 -360 {}
N 920 -360 920 -100 {}
N 920 -100 940 -100 {}
N 580 -360 580 -100 {}
N 580 -100 600 -100 {}
N 640 -100 730 -100 {}
N 730 -100 730 240 {}
N 980 -100 1070 -100 {}
N 1070 -100 1070 240 {}
N 640 -130 640 -240 {}
N 980 -130 980 -240 {}
C {devices/lab_wire.sym} 150 -40 0 0 {name=l1 sig_type=std_logic lab=din_b}
C {devices/lab_wire.sym} 600 -20 0 0 {name=l2 sig_type=std_logic lab=din_t}
