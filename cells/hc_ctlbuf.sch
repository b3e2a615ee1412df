v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Control buffer at each macro control input, so the sequencer sees a small fixed pin load} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -340 0 0 {name=p1 lab=a}
C {devices/opin.sym} -380 -320 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -380 -300 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -380 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1.00/0.13: first stage, about 2.5 fF on the pin} 40 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MN1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {0.50/0.13: first stage} 40 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP2 l=0.13u w=6.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.14p ps=7.36u pd=6.38u}
T {6.00/0.13 in two fingers: up to 100 fF of control net in 80 ps at tt} 340 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 lab=mid}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l11 lab=y}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=MN2 l=0.13u w=3.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.57p ps=4.36u pd=3.38u}
T {3.00/0.13 in two fingers: second stage} 340 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -190 0 0 {name=l13 lab=y}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l16 lab=vss}
