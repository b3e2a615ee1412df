v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch-type sense amplifier. Each data line reaches its latch node through two PMOS in series, one off while write_en is high, so writes never reach the latch, and one off with sense_en, the tail's own gate, so the data lines are cut off on the edge that starts the latch.} 800 -860 0 0 0.3 0.3 {}
T {Every PMOS sits in the n-well on vnw, the kept supply: the isolation and latch PMOS reach dl, q and q_b, which stay high through sleep} 800 -760 0 0 0.2 0.2 {}
T {1.00/0.13: off while writing.
Two at 2.00, the on-resistance of
the single 1.00 device before, cut
the split at ss, -20 C from 339 to
314 mV (access bench, 1.10 pair)} 720 -660 0 0 0.2 0.2 {}
T {1.00/0.13: off with the tail's
gate, sized as MPWL; at the
latch, so that q carries only
its drain once it is off} 740 -340 0 0 0.2 0.2 {}
T {1.00/0.13: mirror
of MPWL} 1900 -520 0 0 0.2 0.2 {}
T {1.00/0.13: mirror
of MPSL} 1900 -420 0 0 0.2 0.2 {}
T {0.50/0.13: latch load,
restores the high side} 1275 -245 0 0 0.2 0.2 {}
T {0.50/0.13: mirror
of MPLL} 1415 -245 0 0 0.2 0.2 {}
T {1.80/0.13: input pair, area set
by the 15 mV offset budget. Cut off
from the data lines, the latch takes
the pair's mismatch in full: at 1.10
the sigma at ss was 14.9 mV} 1060 205 0 0 0.2 0.2 {}
T {1.80/0.13: mirror
of MNLL} 1510 205 0 0 0.2 0.2 {}
T {2.00/0.13: tail,
resolves 50 mV within
150 ps at ss} 1505 285 0 0 0.2 0.2 {}
T {0.50/0.13: raises the tail, and
through the pair the low latch
node, while sense_en is low, so
the latch hands little charge back
to the data lines after a read;
from the kept supply, because in
sleep it is on and the switched
rail would sink the bitlines' charge} 1860 250 0 0 0.2 0.2 {}
C {devices/iopin.sym} 1060 -560 0 0 {name=p1 lab=dl}
C {devices/iopin.sym} 1740 -560 0 0 {name=p2 lab=dlb}
C {devices/ipin.sym} 800 -380 0 0 {name=p3 lab=sense_en}
C {devices/ipin.sym} 800 -480 0 0 {name=p4 lab=write_en}
C {devices/opin.sym} 1920 40 0 0 {name=p5 lab=q}
C {devices/opin.sym} 1920 -40 0 0 {name=p6 lab=q_b}
C {devices/iopin.sym} 1400 -320 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 1100 360 0 1 {name=p8 lab=vss}
C {devices/iopin.sym} 1400 -420 0 0 {name=p9 lab=vnw}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -480 0 0 {name=MPWL l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.17p ps=2.68u pd=1.34u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -380 0 0 {name=MPSL l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.34p ps=1.34u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -480 0 1 {name=MPWR l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.17p ps=2.68u pd=1.34u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -380 0 1 {name=MPSR l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.34p ps=1.34u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -140 0 1 {name=MPLL l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -140 0 0 {name=MPLR l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 140 0 1 {name=MNLL l=0.13u w=1.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.612p ps=2.14u pd=4.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 140 0 0 {name=MNLR l=0.13u w=1.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.612p ps=2.14u pd=4.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 280 0 0 {name=MNT l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 240 0 0 {name=MPT l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1060 -560 1060 -510 {}
N 1060 -450 1060 -410 {}
N 1060 -350 1060 -40 {}
N 800 -480 1020 -480 {}
N 800 -380 1020 -380 {}
N 1060 -480 1110 -480 {}
N 1060 -380 1110 -380 {}
N 1740 -560 1740 -510 {}
N 1740 -450 1740 -410 {}
N 1740 -350 1740 -40 {}
N 1780 -480 1840 -480 {}
N 1780 -380 1840 -380 {}
N 1740 -480 1690 -480 {}
N 1740 -380 1690 -380 {}
N 1400 -320 1400 -260 {}
N 1260 -260 1400 -260 {}
N 1400 -260 1540 -260 {}
N 1100 360 1650 360 {}
N 1260 -170 1260 -260 {}
N 1260 -110 1260 110 {}
N 1260 -140 1150 -140 {}
N 1260 140 1150 140 {}
N 1150 140 1150 360 {}
N 1300 -140 1320 -140 {}
N 1320 -140 1320 140 {}
N 1320 140 1300 140 {}
N 1060 -40 1260 -40 {}
N 1260 -40 1340 -40 {}
N 1340 -40 1460 40 {}
N 1460 40 1480 40 {}
N 1540 -170 1540 -260 {}
N 1540 -110 1540 110 {}
N 1540 -140 1650 -140 {}
N 1540 140 1650 140 {}
N 1650 140 1650 360 {}
N 1500 -140 1480 -140 {}
N 1480 -140 1480 140 {}
N 1480 140 1500 140 {}
N 1740 -40 1540 -40 {}
N 1540 -40 1460 -40 {}
N 1460 -40 1340 40 {}
N 1340 40 1320 40 {}
N 1260 170 1260 200 {}
N 1260 200 1540 200 {}
N 1540 200 1540 170 {}
N 1400 250 1400 200 {}
N 1400 310 1400 360 {}
N 1400 280 1490 280 {}
N 1490 280 1490 360 {}
N 1480 40 1920 40 {}
N 1740 -40 1920 -40 {}
N 1820 210 1820 170 {}
N 1820 270 1820 310 {}
N 1780 240 1740 240 {}
N 1820 240 1860 240 {}
C {devices/lab_wire.sym} 1060 -430 0 1 {name=l1 sig_type=std_logic lab=dl_mid}
C {devices/lab_wire.sym} 1740 -430 0 0 {name=l2 sig_type=std_logic lab=dlb_mid}
C {devices/lab_wire.sym} 1500 200 0 1 {name=l4 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1360 280 0 0 {name=l5 sig_type=std_logic lab=sense_en}
C {devices/lab_pin.sym} 1110 -480 0 1 {name=l6 sig_type=std_logic lab=vnw}
C {devices/lab_pin.sym} 1110 -380 0 1 {name=l7 sig_type=std_logic lab=vnw}
C {devices/lab_pin.sym} 1150 -140 0 0 {name=l8 sig_type=std_logic lab=vnw}
C {devices/lab_pin.sym} 1650 -140 0 1 {name=l9 sig_type=std_logic lab=vnw}
C {devices/lab_pin.sym} 1690 -480 0 0 {name=l10 sig_type=std_logic lab=vnw}
C {devices/lab_pin.sym} 1690 -380 0 0 {name=l11 sig_type=std_logic lab=vnw}
C {devices/lab_pin.sym} 1840 -480 0 1 {name=l12 sig_type=std_logic lab=write_en}
C {devices/lab_pin.sym} 1840 -380 0 1 {name=l13 sig_type=std_logic lab=sense_en}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l14 sig_type=std_logic lab=vnw}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1740 240 0 0 {name=l16 sig_type=std_logic lab=sense_en}
C {devices/lab_pin.sym} 1860 240 0 1 {name=l17 sig_type=std_logic lab=vnw}
