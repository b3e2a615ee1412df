v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bitline precharge and equaliser, on while precharge_b is low} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -300 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -380 -280 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -380 -260 0 0 {name=p3 lab=precharge_b}
C {devices/iopin.sym} -380 -240 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -150 0 0 {name=MPBL l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {0.60/0.13: restores a written-low bitline in 0.3 ns at ss} -260 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l2 lab=precharge_b}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l3 lab=bl}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MPBLB l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {0.60/0.13: mirror of MPBL} 240 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l6 lab=precharge_b}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l7 lab=blb}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 0 0 0 {name=MPEQ l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
T {0.40/0.13: equaliser, only has to cancel the residual split} 90 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 70 -30 0 0 {name=l9 lab=bl}
C {devices/lab_pin.sym} 30 0 0 0 {name=l10 lab=precharge_b}
C {devices/lab_pin.sym} 70 30 0 0 {name=l11 lab=blb}
C {devices/lab_pin.sym} 70 0 0 0 {name=l12 lab=vdd}
