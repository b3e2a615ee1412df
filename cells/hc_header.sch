v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power switch of a switched rail. The header connects vvdd to the kept supply while awake, and the discharge device holds vvdd at ground while asleep, so nothing on the rail floats.} -200 -420 0 0 0.3 0.3 {}
T {400/0.45 in 80 fingers, thick oxide:
about 70 ohm at ss, -20 C, for the rail's
average current, and about 8 nA off at
ff, 100 C, where a thin-oxide device of
the same resistance leaks about 0.2 uA} 122 -245 0 0 0.2 0.2 {}
T {40/0.45 in eight fingers, thick oxide:
discharges the rail and its decoupling
within about 10 ns at ss, and leaks about
1 nA while awake} 122 155 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -40 0 0 {name=p1 lab=asleep}
C {devices/iopin.sym} -200 -300 0 1 {name=p2 lab=vdd}
C {devices/iopin.sym} 400 -40 0 0 {name=p3 lab=vvdd}
C {devices/iopin.sym} -200 280 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPH l=0.45u w=400u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=100p ad=100p ps=44u pd=40u}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MND l=0.45u w=40.0u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12p ad=10p ps=32u pd=26u}
N 20 -230 20 -300 {}
N 20 -200 110 -200 {}
N 110 -200 110 -300 {}
N -200 -300 110 -300 {}
N 20 -170 20 110 {}
N 20 -40 400 -40 {}
N 20 170 20 280 {}
N 20 140 110 140 {}
N 110 140 110 280 {}
N -200 280 110 280 {}
N -20 -200 -40 -200 {}
N -40 -200 -40 140 {}
N -40 140 -20 140 {}
N -200 -40 -40 -40 {}
