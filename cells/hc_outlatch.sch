v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output latch. Set and reset pull the latch down through one foot device on sense_en, so dout can change only while sense_en is high.} -160 -620 0 0 0.3 0.3 {}
T {0.80/0.13: skewed, trips
near 0.4 V so the sense
amplifier's common-mode
dip never sets the latch} 125 -320 0 0 0.2 0.2 {}
T {1.30/0.13: strong side
of the skewed inverter} 125 115 0 0 0.2 0.2 {}
T {0.80/0.13: as MPQB} 565 -290 0 0 0.2 0.2 {}
T {1.30/0.13: as MNQB} 565 130 0 0 0.2 0.2 {}
T {2.40/0.13: pulls a latch
node down through the
foot, against the keeper} 728.6 115 0 0 0.2 0.2 {}
T {2.40/0.13: as MNR} 1445 130 0 0 0.2 0.2 {}
T {3.00/0.13: shared foot
on sense_en, so the
latch moves only while
sense_en is high} 1265 255 0 0 0.2 0.2 {}
T {0.60/0.13: keeper, weak,
so that reset pulls
hold down quickly} 1548.6 -305 0 0 0.2 0.2 {}
T {0.40/0.13: keeper
pull-down} 1591.3 115 0 0 0.2 0.2 {}
T {1.60/0.13: keeper, strong,
raises hold_b, the
slower path to dout} 2185 -305 0 0 0.2 0.2 {}
T {0.40/0.13: keeper
pull-down} 2185 115 0 0 0.2 0.2 {}
T {2.00/0.13: 10 fF
output load} 2545 -290 0 0 0.2 0.2 {}
T {1.40/0.13: sized for the
falling read, the
slower polarity} 2545 105 0 0 0.2 0.2 {}
C {devices/ipin.sym} -160 -440 0 0 {name=p1 lab=q}
C {devices/ipin.sym} -160 -60 0 0 {name=p2 lab=q_b}
C {devices/ipin.sym} -160 460 0 0 {name=p3 lab=sense_en}
C {devices/opin.sym} 2720 -60 0 0 {name=p4 lab=dout}
C {devices/iopin.sym} -160 -360 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -160 400 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -260 0 0 {name=MPQ l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 140 0 0 {name=MNQ l=0.13u w=1.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.442p ad=0.442p ps=3.28u pd=3.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MPQB l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNQB l=0.13u w=1.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.442p ad=0.442p ps=3.28u pd=3.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 140 0 0 {name=MNS l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.816p ps=2.74u pd=5.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 140 0 1 {name=MNR l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.816p ps=2.74u pd=5.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 280 0 0 {name=MNF l=0.13u w=3.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.51p ps=6.68u pd=3.34u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -260 0 1 {name=MPH1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 140 0 1 {name=MNH1 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -260 0 0 {name=MPH2 l=0.13u w=1.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 140 0 0 {name=MNH2 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -260 0 0 {name=MPD l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 140 0 0 {name=MND l=0.13u w=1.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.476p ad=0.476p ps=3.48u pd=3.48u}
N 20 -290 20 -360 {}
N 20 170 20 400 {}
N 20 -230 20 110 {}
N 20 -260 110 -260 {}
N 110 -260 110 -360 {}
N 20 140 110 140 {}
N 110 140 110 400 {}
N -20 -260 -40 -260 {}
N -40 -260 -40 140 {}
N -40 140 -20 140 {}
N 460 -290 460 -360 {}
N 460 170 460 400 {}
N 460 -230 460 110 {}
N 460 -260 550 -260 {}
N 550 -260 550 -360 {}
N 460 140 550 140 {}
N 550 140 550 400 {}
N 420 -260 400 -260 {}
N 400 -260 400 140 {}
N 400 140 420 140 {}
N -160 -60 -40 -60 {}
N -160 -440 400 -440 {}
N 400 -440 400 -260 {}
N 980 170 980 210 {}
N 980 210 1340 210 {}
N 1340 210 1340 170 {}
N 1160 250 1160 210 {}
N 1160 310 1160 400 {}
N 980 140 890 140 {}
N 890 140 890 400 {}
N 1340 140 1430 140 {}
N 1430 140 1430 400 {}
N 1160 280 1250 280 {}
N 1250 280 1250 400 {}
N 20 0 1260 0 {}
N 1260 0 1260 140 {}
N 1260 140 1300 140 {}
N 460 60 1060 60 {}
N 1060 60 1060 140 {}
N 1060 140 1020 140 {}
N -160 460 1080 460 {}
N 1080 460 1080 280 {}
N 1080 280 1120 280 {}
N 1800 -290 1800 -360 {}
N 1800 170 1800 400 {}
N 1800 -230 1800 110 {}
N 1800 -260 1710 -260 {}
N 1710 -260 1710 -360 {}
N 1800 140 1710 140 {}
N 1710 140 1710 400 {}
N 1840 -260 1860 -260 {}
N 1860 -260 1860 140 {}
N 1860 140 1840 140 {}
N 2080 -290 2080 -360 {}
N 2080 170 2080 400 {}
N 2080 -230 2080 110 {}
N 2080 -260 2170 -260 {}
N 2170 -260 2170 -360 {}
N 2080 140 2170 140 {}
N 2170 140 2170 400 {}
N 2040 -260 2020 -260 {}
N 2020 -260 2020 140 {}
N 2020 140 2040 140 {}
N 980 110 980 -140 {}
N 980 -140 1800 -140 {}
N 1800 -140 1880 -140 {}
N 1880 -140 2000 -60 {}
N 2000 -60 2020 -60 {}
N 1340 110 1340 -60 {}
N 1340 -60 1860 -60 {}
N 1860 -60 1880 -60 {}
N 1880 -60 2000 -140 {}
N 2000 -140 2080 -140 {}
N 2440 -290 2440 -360 {}
N 2440 170 2440 400 {}
N 2440 -230 2440 110 {}
N 2440 -260 2530 -260 {}
N 2530 -260 2530 -360 {}
N 2440 140 2530 140 {}
N 2530 140 2530 400 {}
N 2400 -260 2380 -260 {}
N 2380 -260 2380 140 {}
N 2380 140 2400 140 {}
N 2080 -140 2380 -140 {}
N 2440 -60 2720 -60 {}
N -160 -360 2530 -360 {}
N -160 400 2530 400 {}
C {devices/lab_wire.sym} 1300 210 0 0 {name=l1 sig_type=std_logic lab=foot}
C {devices/lab_wire.sym} 300 0 0 0 {name=l2 sig_type=std_logic lab=set}
C {devices/lab_wire.sym} 800 60 0 0 {name=l3 sig_type=std_logic lab=reset}
C {devices/lab_wire.sym} 1740 -140 0 0 {name=l4 sig_type=std_logic lab=hold}
C {devices/lab_wire.sym} 1740 -60 0 0 {name=l5 sig_type=std_logic lab=hold_b}
