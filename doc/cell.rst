Bitcell
=======

hc_bitcell is a thin (type 4) 6T cell: two cross-coupled inverters (drivers
MNL and MNR, pull-ups MPL and MPR) and two access devices (MAL and MAR) on the
wordline. The first cut used the customary 6:4:3 driver, access and pull-up
widths (0.60, 0.40 and 0.30 um at L = 0.13 um), and its margins were far
inside their limits: read noise margin 143 mV against 60 mV, write delay 90 ps
against 150 ps, and a split at sense_en of 59 offset sigmas against 6. The
cell was then resized from those margins before it was drawn, since the drawn
cell is the final one.

Sizes
-----

============  =========  ==============================================
Device        W/L (um)   Why
============  =========  ==============================================
MNL, MNR      0.40/0.13  driver, 1.33 times the access for read stability
MAL, MAR      0.30/0.13  access, the narrowest Activ that takes a contact
MPL, MPR      0.30/0.13  pull-up, at the access width an LV PMOS carries
                         about half the current of the NMOS, so writes win
============  =========  ==============================================

Candidates
----------

Each candidate was run with the schematic cell, through ``signoff sim`` of
``signoff/hagstone.toml`` on a copy of the project with only the bitcell's
widths changed (junction areas scaled with the widths):

* read noise margin: the rnm bench at every corner at 1.08 V, 40 mismatch
  seeds each, mean minus three sigma, at its worst corner (fs for every
  candidate);
* write delay: the writedelay bench at ss, and over 40 mismatch seeds at sf,
  1.08 V, -20 C (mean plus three sigma), with the cell alone on a wordline
  loaded by 9 fF;
* leakage: the leakage bench at ff, 1.32 V, 100 C, with the first cut's
  estimated wire loads in the core. Those runs took the current of the
  macro's vdd pin alone and divided it by 512 bits. The column gives the same
  current over the 256 bits that the array holds, twice the figure that the
  runs printed. It does not count the sequencer's supply, so it is not the
  leakage row, which counts every supply pin in sleep (see the datasheet);
* area: the pitch that the drawn thin cell (``layout/hc_core.tcl``) needs for
  those widths under the kit's logic rules.

=====  ==========================  =========  ===========  ===============  =========  =========
Name   Driver / access / pull-up   RNM (mV)   Write, ss    Write, sf cold   vdd pin    Area
       W (um)                      fs, -3s    (ps)         mean+3s (ps)     (nA/bit)   (um2)
=====  ==========================  =========  ===========  ===============  =========  =========
A      0.60 / 0.40 / 0.30          143.4      90.2         90.5             9.80       4.16
B      0.50 / 0.35 / 0.30          141.2      89.6         91.2             9.30       4.08
F      0.45 / 0.32 / 0.30          140.5      90.0         92.7             9.06       4.08
G      0.40 / 0.30 / 0.30          136.8      88.8         91.9             8.84       4.08
C      0.45 / 0.30 / 0.22          135.1      86.1         86.0             8.26       4.08 (*)
E      0.40 / 0.30 / 0.22          126.6      81.6         81.0             8.10       4.08 (*)
D      0.36 / 0.24 / 0.18          128.3      82.3         83.3             7.44       4.08 (*)
H      0.30 / 0.20 / 0.15          124.4      77.4         81.3             7.00       4.08 (*)
=====  ==========================  =========  ===========  ===============  =========  =========

(*) Devices narrower than 0.30 um need their Activ widened to 0.30 um at every
contact (a dogbone), which the cell's pitch does not reward.

The area column needs a word. In the drawn cell the pitch along the wordline
(3.40 um) is set by the contacts, which need 0.30 um of Activ each, by the
0.31 um spaces from N+ Activ to NWell and from NWell to P+ Activ, and by the
three Metal2 tracks (bl, vdd, blb), and the pitch along the bitline (1.20 um)
by two contacted gate pitches. The device widths only enter where a driver
passes 0.565 um (the Activ space to the mirrored column) or a pull-up passes
0.305 um (the space between the two pull-ups inside the well). So only the
first cut costs area, 0.07 um more along the wordline, and the candidates
differ in margins and leakage rather than in area.

Choice
------

We chose G (0.40 / 0.30 / 0.30). Every device takes a straight contacted
Activ with no dogbone, so the drawn devices are plain rectangles and the
schematic's widths are the drawn ones. Among such cells it has the lowest
leakage and the smallest gate load on the wordline, and its read noise
margin, 136.8 mV against 60 mV, keeps a wide guard band for what the
schematic does not see (contact and well proximity, corner rounding). Its
write delay, 92 ps at the write-worst corner against 150 ps, is of the
schematic cell on a wordline loaded by one cell and 9 fF, where the macro's
wordline carries 16 cells and its drawn wiring. On the macro with the drawn,
extracted core, the write delay at ss misses the 150 ps stretch row. The
narrower cells would save leakage only, at the cost of dogbone diffusions
and a smaller read margin.

The write delay over mismatch at sf, -20 C, 1.08 V is kept as a row of our own
(write_delay_mismatch in ``signoff/hagstone.toml``), and the read noise margin
of the chosen cell is the specification's row, run at every corner in CI.

Drawn cell
----------

The cell is drawn once in ``layout/hc_core.tcl`` as the Magic subcell
hc_bitcell and placed 256 times as xcell_R_C. It is point-symmetric: along the
wordline come the access over the driver, the well edge and the pull-up, then
the same again turned through 180 degrees. Bitlines and VDD run on Metal2 along
the column, the wordline on Metal3 along the row, and ground on a Metal1 rail
on each column edge, shared with the mirrored column. Rows are mirrored about
their shared bitline and supply contacts. Well and substrate ties sit in a tap
row at each end of the array.

===========================  ==============  ===================================
Figure                       Value           Source
===========================  ==============  ===================================
Cell                         3.40 x 1.20 um  ``layout/hc_core.tcl``
Cell area                    4.08 um2        ``layout/hc_core.tcl``
Core area (hc_core)          1371.2 um2      hc_core.area_um2, ``signoff run
                                             signoff/hc_core.toml``
===========================  ==============  ===================================
