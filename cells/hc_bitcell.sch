v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Thin (type 4) 6T cell, resized from the 6:4:3 start to 4:3:3 (see Bitcell, Choice)} -520 -420 0 0 0.3 0.3 {}
T {Junction areas: 0.34 um contacted diffusion, bitline and ground contacts shared with the mirrored row.} -520 -385 0 0 0.2 0.2 {}
T {0.30/0.13: pull-up, a PMOS at the
access width is much weaker
than the NMOS, so writes win} -465 -200 0 0 0.2 0.2 {}
T {0.40/0.13: driver, 1.33x access
for read stability} -465 150 0 0 0.2 0.2 {}
T {0.30/0.13: access, the narrowest
diffusion that takes a contact} -465 -85 0 0 0.2 0.2 {}
T {0.30/0.13: pull-up, mirror of MPL} 265 -200 0 0 0.2 0.2 {}
T {0.40/0.13: driver, mirror of MNL} 265 150 0 0 0.2 0.2 {}
T {0.30/0.13: access, mirror of MAL} 265 -85 0 0 0.2 0.2 {}
C {devices/iopin.sym} -520 80 0 1 {name=p1 lab=bl}
C {devices/iopin.sym} 520 80 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -520 -280 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} -290 -220 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -290 220 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -140 0 1 {name=MPL l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0510p ad=0.1020p ps=0.640u pd=1.280u}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 140 0 1 {name=MNL l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0680p ad=0.1360p ps=0.740u pd=1.480u}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 20 2 1 {name=MAL l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.0510p ps=1.280u pd=0.640u}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -140 0 0 {name=MPR l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0510p ad=0.1020p ps=0.640u pd=1.280u}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 140 0 0 {name=MNR l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0680p ad=0.1360p ps=0.740u pd=1.480u}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 20 2 0 {name=MAR l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1020p ad=0.0510p ps=1.280u pd=0.640u}
N -290 -220 250 -220 {}
N -290 220 250 220 {}
N -140 -170 -140 -220 {}
N -140 170 -140 220 {}
N -140 -110 -140 110 {}
N -140 -140 -250 -140 {}
N -250 -140 -250 -220 {}
N -140 140 -250 140 {}
N -250 20 -250 220 {}
N -400 20 -250 20 {}
N -100 -140 -80 -140 {}
N -80 -140 -80 140 {}
N -80 140 -100 140 {}
N -400 -10 -400 -40 {}
N -400 -40 -140 -40 {}
N -140 -40 -60 -40 {}
N -60 -40 60 40 {}
N 60 40 80 40 {}
N -400 50 -400 80 {}
N -400 80 -520 80 {}
N -480 -280 -480 20 {}
N -480 20 -440 20 {}
N 140 -170 140 -220 {}
N 140 170 140 220 {}
N 140 -110 140 110 {}
N 140 -140 250 -140 {}
N 250 -140 250 -220 {}
N 140 140 250 140 {}
N 250 20 250 220 {}
N 400 20 250 20 {}
N 100 -140 80 -140 {}
N 80 -140 80 140 {}
N 80 140 100 140 {}
N 400 -10 400 -40 {}
N 400 -40 140 -40 {}
N 140 -40 60 -40 {}
N 60 -40 -60 40 {}
N -60 40 -80 40 {}
N 400 50 400 80 {}
N 400 80 520 80 {}
N 480 -280 480 20 {}
N 480 20 440 20 {}
N -520 -280 480 -280 {}
C {devices/lab_wire.sym} -190 -40 0 0 {name=l1 sig_type=std_logic lab=q}
C {devices/lab_wire.sym} 190 -40 0 1 {name=l2 sig_type=std_logic lab=qb}
