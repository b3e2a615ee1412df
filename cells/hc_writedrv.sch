v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver. While write_en is high the NMOS pass pair pulls dlb low for din = 1 and dl low for din = 0.} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -340 0 0 {name=p1 lab=din}
C {devices/ipin.sym} -380 -320 0 0 {name=p2 lab=write_en}
C {devices/iopin.sym} -380 -300 0 0 {name=p3 lab=dl}
C {devices/iopin.sym} -380 -280 0 0 {name=p4 lab=dlb}
C {devices/iopin.sym} -380 -260 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -380 -240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {0.80/0.13: din inverter, drives the dlb side and the second inverter} 40 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=din}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=din_b}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MN1 l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
T {1.50/0.13: sinks the bitline charge through the pass device and the mux} 40 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l5 lab=din_b}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l6 lab=din}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP2 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {0.80/0.13: true-polarity inverter for the dl side} 340 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 lab=din_b}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l11 lab=din_t}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=MN2 l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
T {1.50/0.13: as MN1} 340 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -190 0 0 {name=l13 lab=din_t}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l14 lab=din_b}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNPL l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
T {1.50/0.13: pass device, in series with the 1.00 um mux NMOS} 40 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 lab=dl}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=write_en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 lab=din_t}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNPR l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
T {1.50/0.13: as MNPL} 340 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l21 lab=dlb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l22 lab=write_en}
C {devices/lab_pin.sym} 320 30 0 0 {name=l23 lab=din_b}
C {devices/lab_pin.sym} 320 0 0 0 {name=l24 lab=vss}
