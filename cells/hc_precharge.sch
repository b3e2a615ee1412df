v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bitline precharge and equaliser, on while precharge_b is low} -160 -320 0 0 0.3 0.3 {}
T {0.60/0.13: restores a
written-low bitline
in 0.3 ns at ss} -225 -165 0 0 0.2 0.2 {}
T {0.60/0.13: mirror
of MPBL} 475 -145 0 0 0.2 0.2 {}
T {0.40/0.13: equaliser, only has to
cancel the residual split} 20 -65 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 200 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} 400 200 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -160 140 0 0 {name=p3 lab=precharge_b}
C {devices/iopin.sym} -160 -220 0 1 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -120 0 0 {name=MPBL l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -120 0 1 {name=MPBLB l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 40 0 0 {name=MPEQ l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
N -160 -220 400 -220 {}
N 0 -150 0 -220 {}
N 400 -150 400 -220 {}
N 0 -120 90 -120 {}
N 90 -120 90 -220 {}
N 200 40 310 40 {}
N 310 40 310 -220 {}
N 400 -120 310 -120 {}
N 0 -90 0 200 {}
N 400 -90 400 200 {}
N 200 10 0 10 {}
N 200 70 400 70 {}
N -160 140 460 140 {}
N 460 140 460 -120 {}
N 460 -120 440 -120 {}
N -80 140 -80 -120 {}
N -80 -120 -40 -120 {}
N 140 140 140 40 {}
N 140 40 160 40 {}
