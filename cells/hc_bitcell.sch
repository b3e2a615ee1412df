v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Thin (type 4) 6T cell, resized from the 6:4:3 start to 4:3:3 (doc/cell.rst)} -400 -420 0 0 0.3 0.3 {}
T {Junction areas: 0.34 um contacted diffusion, bitline and ground contacts shared with the mirrored row.} -400 -390 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -320 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -380 -300 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -380 -280 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} -380 -260 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -380 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=MPL l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0510p ad=0.1020p ps=0.640u pd=1.280u}
T {0.30/0.13: pull-up, a PMOS at the access width is about half as strong, so writes win} -260 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l2 lab=qb}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l3 lab=q}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -60 0 0 {name=MNL l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0680p ad=0.1360p ps=0.740u pd=1.480u}
T {0.40/0.13: driver, 1.33x access for read stability} -260 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l5 lab=q}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l6 lab=qb}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 80 0 0 {name=MAL l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.0510p ps=1.280u pd=0.640u}
T {0.30/0.13: access, the narrowest diffusion that takes a contact} -260 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 50 0 0 {name=l9 lab=bl}
C {devices/lab_pin.sym} -120 80 0 0 {name=l10 lab=wl}
C {devices/lab_pin.sym} -80 110 0 0 {name=l11 lab=q}
C {devices/lab_pin.sym} -80 80 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPR l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0510p ad=0.1020p ps=0.640u pd=1.280u}
T {0.30/0.13: pull-up, mirror of MPL} 240 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l14 lab=q}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l15 lab=qb}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=MNR l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0680p ad=0.1360p ps=0.740u pd=1.480u}
T {0.40/0.13: driver, mirror of MNL} 240 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l17 lab=qb}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l18 lab=q}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=MAR l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.0510p ps=1.280u pd=0.640u}
T {0.30/0.13: access, mirror of MAL} 240 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 50 0 0 {name=l21 lab=blb}
C {devices/lab_pin.sym} 180 80 0 0 {name=l22 lab=wl}
C {devices/lab_pin.sym} 220 110 0 0 {name=l23 lab=qb}
C {devices/lab_pin.sym} 220 80 0 0 {name=l24 lab=vss}
