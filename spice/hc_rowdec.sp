* hc_rowdec: two 2:4 predecoders and sixteen wordline drivers
* a4..a1 are the row address (addr_q[4:1]). Predecode lines pa (a2 a1) and pb (a4 a3) are active high.

.subckt hc_rowdec a1 a2 a3 a4 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss clear

* predecoders
xpredec_low a1 a2 pa0 pa1 pa2 pa3 vdd vss hc_predec
xpredec_high a3 a4 pb0 pb1 pb2 pb3 vdd vss hc_predec

* row r takes pa(r mod 4) and pb(r div 4)
xwldrv0 pa0 pb0 wl_en wl0 vdd vss clear hc_wldrv
xwldrv1 pa1 pb0 wl_en wl1 vdd vss clear hc_wldrv
xwldrv2 pa2 pb0 wl_en wl2 vdd vss clear hc_wldrv
xwldrv3 pa3 pb0 wl_en wl3 vdd vss clear hc_wldrv
xwldrv4 pa0 pb1 wl_en wl4 vdd vss clear hc_wldrv
xwldrv5 pa1 pb1 wl_en wl5 vdd vss clear hc_wldrv
xwldrv6 pa2 pb1 wl_en wl6 vdd vss clear hc_wldrv
xwldrv7 pa3 pb1 wl_en wl7 vdd vss clear hc_wldrv
xwldrv8 pa0 pb2 wl_en wl8 vdd vss clear hc_wldrv
xwldrv9 pa1 pb2 wl_en wl9 vdd vss clear hc_wldrv
xwldrv10 pa2 pb2 wl_en wl10 vdd vss clear hc_wldrv
xwldrv11 pa3 pb2 wl_en wl11 vdd vss clear hc_wldrv
xwldrv12 pa0 pb3 wl_en wl12 vdd vss clear hc_wldrv
xwldrv13 pa1 pb3 wl_en wl13 vdd vss clear hc_wldrv
xwldrv14 pa2 pb3 wl_en wl14 vdd vss clear hc_wldrv
xwldrv15 pa3 pb3 wl_en wl15 vdd vss clear hc_wldrv

* estimated wire loads: the decoder column is 16 rows of 1.3 um
* pa lines and wl_en run the whole 21 um on Metal2 (0.15 fF/um), pb lines span four rows
xcpa0 pa0 vss cparasitic c=3.2f
xcpa1 pa1 vss cparasitic c=3.2f
xcpa2 pa2 vss cparasitic c=3.2f
xcpa3 pa3 vss cparasitic c=3.2f
xcpb0 pb0 vss cparasitic c=1.0f
xcpb1 pb1 vss cparasitic c=1.0f
xcpb2 pb2 vss cparasitic c=1.0f
xcpb3 pb3 vss cparasitic c=1.0f
xcwlen wl_en vss cparasitic c=3.2f

.ends hc_rowdec
