v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Control buffer at each macro control input, so the sequencer sees a small fixed pin load} -200 -420 0 0 0.3 0.3 {}
T {4.00/0.13: first stage,
about 10 fF on the pin,
a fanout of five} 122 -245 0 0 0.2 0.2 {}
T {2.00/0.13:
first stage} 122 75 0 0 0.2 0.2 {}
T {20.00/0.13 in four fingers:
about 130 fF of sense_en
net in 150 ps at ss} 542 -245 0 0 0.2 0.2 {}
T {10.00/0.13 in four
fingers: second stage} 542 75 0 0 0.2 0.2 {}
T {3.00/0.13: holds y low while the clear
from the kept supply is asserted, through
the switched rail's ramp at wake, when
the second stage pulls y up before its
input has risen} 762 115 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -40 0 0 {name=p1 lab=a}
C {devices/opin.sym} 730 -40 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -200 -300 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 240 0 1 {name=p4 lab=vss}
C {devices/ipin.sym} -200 340 0 0 {name=p5 lab=clear}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=4.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=MP2 l=0.13u w=20.00u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.8p ps=11.1u pd=1.52u}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 0 {name=MN2 l=0.13u w=10.00u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.9p ps=11.44u pd=1.52u}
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
N 440 -230 440 -300 {}
N 440 130 440 240 {}
N 440 -170 440 70 {}
N 440 -200 530 -200 {}
N 530 -200 530 -300 {}
N 440 100 530 100 {}
N 530 100 530 240 {}
N 400 -200 380 -200 {}
N 380 -200 380 100 {}
N 380 100 400 100 {}
N -200 -40 -40 -40 {}
N 20 -40 380 -40 {}
N 440 -40 730 -40 {}
N -200 -300 530 -300 {}
N -200 240 530 240 {}
C {devices/lab_wire.sym} 180 -40 0 0 {name=l1 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 100 0 0 {name=MNC l=0.13u w=3.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
N 680 70 680 -40 {}
N 680 130 680 240 {}
N 530 240 680 240 {}
N 680 100 740 100 {}
N 740 100 740 240 {}
N 680 240 740 240 {}
N 640 100 600 100 {}
N 600 100 600 340 {}
N -200 340 600 340 {}
