Sizing of the slice
===================

Every device and capacitor of the slice is sized by code in ``src/nemprim/sizing`` from DC sweeps and
short transients of the kit's models, and the hand-written leaf schematics in ``netlist/`` carry the
chosen values. ``make sizing`` prints the tables below. All figures here come from runs of the
schematic, made on the date in each table's header line, with ``cap_typ`` for the MIM capacitors. VDD
is 0.9 V and the word line level VWL is 0.84 V.

Design
------

A write pulls one bit line to NVSS through the write mux and the write driver, and lets the other
float at VDD. The floating line reaches the detector's gate node, XL or XR, through the read mux of
that side alone. The read mux is a transmission gate so that the node follows the line below \|Vtp\|.

The detector lifts VDDH with CC0 and lets MPDL and MPDR clamp it one threshold above their gates.
After SEL opens, a floating line that keeps falling, because its cell did not flip, turns MPD on, and
the charge stored on VDDH lifts OUT until the output stage pulls NEGEN_B low. The generator then drives
CC1's bottom plate low, which pulls NVSS and the driven bit line below ground for one assist width.
MN0's gate is the NOR of SEL and the output stage's second node, so once a detection has reached that
node SEL's close no longer resets OUT. MP2 holds OUT from VDDH and NEGEN_B stays low until ODEN falls,
when a small NMOS on ODEN's inverse clears OUT. An assist that has started so runs its whole width
(design review V2).

Three changes from the architecture's first plan came out of the sizing runs. They are listed here
because the datasheet and the benches depend on them.

* CC0 is driven from ODEN through four inverter stages, and a restore switch MR, whose gate driver
  runs from VDDH, brings VDDH back to VDD when ODEN falls. With MH alone (three 0.15/1.0 devices)
  VDDH took about 22 ns to come back after ODEN fell, far longer than the precharge. MR turns off two
  stages before CC0 lifts VDDH, so the boost is not lost through it.
* CC1's bottom plate is driven through five inverter stages after the clamp's release. With CC1
  straight on NEGEN_B the clamp was still on during the coupling edge, and the driven bit line reached
  only -27 mV at tt 27 C.
* ODEN rises with the precharge release, half a nanosecond before the word line, so that VDDH has
  settled near MPD's clamp level before SEL opens. With ODEN on the word line, the charge still above
  the clamp level reached OUT after SEL and fired the detector on nominal writes at 85 C.

Timing
------

``nemprim.sizing.timing.TIMING`` holds the control timing that every bench and the datasheet use. Times
are in ns from the start of a cycle. The word line pulse T_WL is 5.0 ns and the precharge 1.0 ns. The
array cycle adds the setup, the word line's delay and the two releases to them, and is 7.2 ns from one
cycle's start to the next. T_SEL, the sense window, is 2.5 ns, chosen by the detector study
(doc/study.rst).

+------+------------------------------------------------------+---------+
| step | event                                                | time    |
+======+======================================================+=========+
| 1    | PCH_B rises, WREN, D and COL applied, ODEN rises     | 0.5     |
+------+------------------------------------------------------+---------+
| 2    | WL rises to VWL                                      | 1.0     |
+------+------------------------------------------------------+---------+
| 4    | SEL rises                                            | 1.4     |
+------+------------------------------------------------------+---------+
| 4    | SEL falls                                            | 3.9     |
+------+------------------------------------------------------+---------+
| 7    | WL falls                                             | 6.0     |
+------+------------------------------------------------------+---------+
| 7    | ODEN, WREN and COL fall                              | 6.1     |
+------+------------------------------------------------------+---------+
| 7    | PCH_B falls                                          | 6.2     |
+------+------------------------------------------------------+---------+
| read | SAE rises                                            | 2.0     |
+------+------------------------------------------------------+---------+
| read | SAE falls with the controls                          | 6.1     |
+------+------------------------------------------------------+---------+

SAE rises 1.0 ns after the word line in a read. That is a starting value, and the sensing bench will
measure the split it leaves. The output latch holds DOUT from SAE's fall until SAE rises in the next
read, and the array benches read it at the end of the cycle.

Devices
-------

+--------------+------------------------------------------------------------------------------+
| leaf         | devices (W/L in um, capacitors in units of 1.14 x 1.15 um, 2.15 fF)          |
+==============+==============================================================================+
| precharge    | two PMOS 0.5/0.13 to VDD, equaliser 0.3/0.13                                 |
+--------------+------------------------------------------------------------------------------+
| column_mux   | write mux NMOS 1.0/0.13, read mux transmission gates of 0.5/0.13 NMOS and    |
|              | PMOS, select logic of NAND2 and inverter per mux                             |
+--------------+------------------------------------------------------------------------------+
| write_driver | two stacks of 2.0/0.13 NMOS (data and WREN) to NVSS, data line precharge     |
|              | 0.5/0.13, FL and FR NAND2 gates                                              |
+--------------+------------------------------------------------------------------------------+
| sense_amp    | StrongARM latch with 1.0/0.13 inputs and tail, NAND latch to DOUT, sense     |
|              | node precharge 0.5/0.13                                                      |
+--------------+------------------------------------------------------------------------------+
| detector     | MH three 0.15/1.0 in series, MPDL and MPDR 2.0/0.13, MR 1.0/0.13, MP2        |
|              | 0.15/0.5, MN0 1.5/0.13 gated by a NOR2 of 0.6/0.13 PMOS and 0.3/0.13 NMOS,   |
|              | OUT clear 0.3/0.13, CC0 8 units, CS 2 units, first output inverter           |
|              | 0.15/0.13 over 1.0/0.13                                                      |
+--------------+------------------------------------------------------------------------------+
| generator    | CC1 6 units, clamp 4.0/0.13, assist width from four 0.15/0.5 inverters       |
+--------------+------------------------------------------------------------------------------+

Threshold tracking
------------------

SG13G2 has one low-voltage MOS flavour, so the clamp and the hold switch differ by size alone. MPD is
short and wide and MH is narrow, long and stacked, because in this kit a long PMOS has the higher
constant-current threshold. The gap is taken at 10 nA: the overdrive VDDH - VDD at which the MH stack
(gate and far end at VDD) conducts 10 nA, less the one at which an MPD (gate at VDD, drain at ground)
does, both with the body at VDDH. It must be at least 80 mV everywhere.

The boost tracks VDD + \|Vth,MPD\| by sizing alone. When ODEN rises, CC0 would lift VDDH to the
divider level VDD (1 + CC0 / (CC0 + CS + C_VDDH)) if nothing stopped it. As soon as VDDH passes
VDD + \|Vth,MPD\|, MPDL and MPDR, whose gates sit at VDD and whose drains are held at ground by MN0,
conduct and bleed VDDH down to that clamp level. MH stays off because its threshold is higher by the
gap. So CC0 is sized for a divider above the clamp at every corner, and the clamp, which moves with
MPD's own threshold, sets the level that the detector senses from. CC0 is large enough for that even
with a stated estimate of the VDDH well, which the signed-off runs leave out because the kit's Magic
extraction gives no n-well capacitance.

Made by ``python -m nemprim.sizing.detector`` on 2026-12-23 05:28 UTC, with CC0 of 8 units and CS of
2, the choice of the detector study (doc/study.rst). C_VDDH includes the two stated estimates that are
not simulated: the VDDH well (5.0 x 3.0 um, 7.90 fF) and its wiring (20 um of
Metal2, 1.36 fF from the area capacitances of the SG13G2 Process Specification, section 2.17).

+--------+------+--------+--------+---------+---------+----------+-------------+------------------+
| corner | temp | MH     | MPD    | gap     | clamp   | divider  | headroom    | divider without  |
|        | (C)  | (mV)   | (mV)   | (mV)    | (V)     | (V)      | (mV)        | the estimates (V)|
+========+======+========+========+=========+=========+==========+=============+==================+
| tt     | -40  | 419    | 273    | 147     | 1.173   | 1.316    | 143         | 1.453            |
+--------+------+--------+--------+---------+---------+----------+-------------+------------------+
| tt     | 85   | 349    | 108    | 241     | 1.008   | 1.314    | 306         | 1.450            |
+--------+------+--------+--------+---------+---------+----------+-------------+------------------+
| ss     | -40  | 485    | 353    | 132     | 1.253   | 1.316    | 62          | 1.453            |
+--------+------+--------+--------+---------+---------+----------+-------------+------------------+
| ss     | 85   | 417    | 196    | 222     | 1.095   | 1.314    | 219         | 1.451            |
+--------+------+--------+--------+---------+---------+----------+-------------+------------------+
| ff     | -40  | 338    | 198    | 140     | 1.098   | 1.315    | 217         | 1.453            |
+--------+------+--------+--------+---------+---------+----------+-------------+------------------+
| ff     | 85   | 265    | 28     | 237     | 0.928   | 1.314    | 386         | 1.450            |
+--------+------+--------+--------+---------+---------+----------+-------------+------------------+
| fs     | -40  | 452    | 313    | 139     | 1.213   | 1.316    | 103         | 1.453            |
+--------+------+--------+--------+---------+---------+----------+-------------+------------------+
| fs     | 85   | 383    | 152    | 231     | 1.052   | 1.314    | 262         | 1.451            |
+--------+------+--------+--------+---------+---------+----------+-------------+------------------+
| sf     | -40  | 379    | 236    | 143     | 1.136   | 1.315    | 180         | 1.453            |
+--------+------+--------+--------+---------+---------+----------+-------------+------------------+
| sf     | 85   | 307    | 68     | 239     | 0.968   | 1.314    | 346         | 1.450            |
+--------+------+--------+--------+---------+---------+----------+-------------+------------------+

The gaps agree with the architecture's DC probe of the same sizes within 1.3 mV. The smallest headroom
is 62 mV at ss -40 C, and it stays positive with a well of up to 14.5 fF. Without the estimates, as in
the signed-off runs, the divider is 1.453 V and the schematic transient peaks at 1.35 to 1.41 V, under
the 1.5 V of the vddh_peak row. The peak lies 44 to 104 mV under the divider, because with CS of 2
units MPD's clamp already conducts during the boost edge, so the divider is a bound on the peak and
no longer an estimate within 50 mV. tests/test_sizing_detector.py keeps that 50 mV case at tt -40 C
as a listed miss. The same run gives the smallest headroom of every pair of 6 to 10
units of CC0 over 1 to 3 of CS. The pairs with 11 mV or less (CC0 6 with CS 2 or 3, CC0 7 with CS 3)
are those that fail the shmoo of doc/study.rst at ss_bcs -40 C, and CC0 7 over CS 2, with 33 mV,
passes it. The unit capacitance is checked against the Process Specification's
MIM figures, section 2.12, within 1 %.

Loads
-----

Made by ``python -m nemprim.sizing.loads``. Device capacitances come from a charge measurement on the
leaf subcircuits at their write-cycle bias, and were checked at tt 27 C against ngspice's own device
capacitances and a hand calculation of the pass-gate junctions. The bit line's wiring is 0.430 fF per
cell from the Magic extraction of the drawn bitcell, and the horizontal runs of DL, NVSS and XL are an
estimate of four cell widths (12.5 um) at the bit line's 0.141 fF/um.

+--------------+-----------+----------------+--------------+
| node         | wire (fF) | devices (fF)   | total (fF)   |
+==============+===========+================+==============+
| BL0 driven   | 6.87      | 5.46 to 5.77   | 12.3 to 12.6 |
+--------------+-----------+----------------+--------------+
| BL0 floating | 6.87      | 4.91 to 5.14   | 11.8 to 12.0 |
+--------------+-----------+----------------+--------------+
| DL           | 1.76      | 10.38 to 10.64 | 12.1 to 12.4 |
+--------------+-----------+----------------+--------------+
| NVSS         | 1.76      | 13.22 to 13.45 | 15.0 to 15.2 |
+--------------+-----------+----------------+--------------+
| XL           | 1.76      | 7.55 to 7.62   | 9.3 to 9.4   |
+--------------+-----------+----------------+--------------+
| NVSS clamp   |           | 3.92 to 4.16   | 3.9 to 4.2   |
+--------------+-----------+----------------+--------------+

Write margin, separation and the negative level
-----------------------------------------------

Made by ``python -m nemprim.sizing.slice`` on 2026-12-23 05:52 UTC, with CC1 of six units, CC0 of 8
units, CS of 2 and T_SEL of 2.5 ns. A run takes about 2 min on 8 cores.
The failing level is the highest word line level at which an unassisted write with the mux, driver and
clamp in the path has not flipped the cell by the end of T_WL, searched to 5 mV for both data values;
both gave the same level at every point. The margin is VWL less that level. The separation is the
floating sense node at SEL's fall for a nominal write at VWL less the same node for a write 10 mV
under the failing level, the worse data value.

The negative level is estimated twice. Lossless charge sharing puts CC1 against the driven bit line,
DL, NVSS and the clamp (c_assist, 43 to 44 fF). The transient runs that stressed write with NEGEN_B
forced low 1.2 ns after the word line and reads the driven bit line's lowest level, which is what the
nbl_level row judges. The half columns are the same with three units of CC1, the change of the
generator_cap_halved fault.

+--------+------+---------+--------+------------+----------+-----------+----------+-----------+
| corner | temp | failing | margin | separation | lossless | transient | half     | half      |
|        | (C)  | WL (V)  | (mV)   | (mV)       | (mV)     | (mV)      | lossless | transient |
+========+======+=========+========+============+==========+===========+==========+===========+
| tt     | -40  | 0.658   | 182    | 466        | -206     | -187      | -116     | -97       |
+--------+------+---------+--------+------------+----------+-----------+----------+-----------+
| tt     | 85   | 0.592   | 249    | 404        | -204     | -191      | -115     | -105      |
+--------+------+---------+--------+------------+----------+-----------+----------+-----------+
| ss     | -40  | 0.705   | 135    | 375        | -205     | -187      | -115     | -98       |
+--------+------+---------+--------+------------+----------+-----------+----------+-----------+
| ss     | 85   | 0.646   | 194    | 390        | -203     | -194      | -114     | -106      |
+--------+------+---------+--------+------------+----------+-----------+----------+-----------+
| ff     | -40  | 0.607   | 233    | 476        | -206     | -186      | -116     | -95       |
+--------+------+---------+--------+------------+----------+-----------+----------+-----------+
| ff     | 85   | 0.548   | 292    | 381        | -204     | -185      | -115     | -102      |
+--------+------+---------+--------+------------+----------+-----------+----------+-----------+
| fs     | -40  | 0.607   | 233    | 440        | -206     | -194      | -116     | -103      |
+--------+------+---------+--------+------------+----------+-----------+----------+-----------+
| fs     | 85   | 0.541   | 299    | 395        | -204     | -195      | -115     | -109      |
+--------+------+---------+--------+------------+----------+-----------+----------+-----------+
| sf     | -40  | 0.705   | 135    | 479        | -205     | -177      | -116     | -90       |
+--------+------+---------+--------+------------+----------+-----------+----------+-----------+
| sf     | 85   | 0.646   | 194    | 408        | -203     | -185      | -115     | -99       |
+--------+------+---------+--------+------------+----------+-----------+----------+-----------+

The transient level lies 9 to 29 mV above the lossless one, within a sixth of it, because the clamp is
off before the drive edge and the loads above hold everything that shares the charge. Six units put
the level between -177 and -195 mV, inside the nbl_level window of -250 to -100 mV. Four units gave
-121 to -141 mV here, but only -103 mV in the write bench at ss -40 C with the wcs capacitor and a
late detection, so CC1 was raised to six. Three units, the halved-capacitor fault, give -90 to
-109 mV, at or above -100 mV at six points; the write bench catches that fault (doc/benches.rst).

Assist delay
------------

Design review R2 found that an assist that comes late leaves the write worse than none. The latest
useful assist is the latest NEGEN_B time after the word line, searched to 0.1 ns between 0.2 and
4.0 ns, at which the stressed write with the forced assist still flips the cell within T_WL. The
detector's delay is the time from the word line to NEGEN_B when the detector itself rescues the same
write, and the last column is when that write flips.

+--------+------+-----------------+---------------+-------------------+
| corner | temp | latest assist   | detector (ns) | assisted flip (ns)|
|        | (C)  | (ns)            |               |                   |
+========+======+=================+===============+===================+
| tt     | -40  | 4.0 or later    | 1.53          | 2.07              |
+--------+------+-----------------+---------------+-------------------+
| tt     | 85   | 4.0 or later    | 1.43          | 1.91              |
+--------+------+-----------------+---------------+-------------------+
| ss     | -40  | 4.0 or later    | 2.27          | 3.05              |
+--------+------+-----------------+---------------+-------------------+
| ss     | 85   | 4.0 or later    | 1.93          | 2.59              |
+--------+------+-----------------+---------------+-------------------+
| ff     | -40  | 4.0 or later    | 1.16          | 1.56              |
+--------+------+-----------------+---------------+-------------------+
| ff     | 85   | 4.0 or later    | 1.16          | 1.51              |
+--------+------+-----------------+---------------+-------------------+
| fs     | -40  | 4.0 or later    | 1.56          | 2.10              |
+--------+------+-----------------+---------------+-------------------+
| fs     | 85   | 4.0 or later    | 1.44          | 1.92              |
+--------+------+-----------------+---------------+-------------------+
| sf     | -40  | 4.0 or later    | 1.53          | 2.08              |
+--------+------+-----------------+---------------+-------------------+
| sf     | 85   | 4.0 or later    | 1.45          | 1.94              |
+--------+------+-----------------+---------------+-------------------+

At the word line stress the assist is useful to the end of the searched range, because both pass gates
are weak and the floating line falls slowly. The design therefore keeps the assist early by timing
alone and does not turn the floating side's precharge on again. This holds for the word line stress
only. The pass-gate stress of design review S3 leaves the floating side's pass gate strong, so its
budget is shorter, and the write bench searches it there.

Leaf testbenches
----------------

``make leaves`` runs the seven decks ``benches/leaf_*.sp`` at tt 27 C through
``python -m nemprim.benches.leaf``. Each prints its figures and a pass line for each against the range
stated in the deck. Loads are round estimates given in each deck, and the sources are ideal.

+--------------+----------------------------------------------------------------------------------+
| bench        | figures of the run of 2026-12-21 23:12 UTC                                       |
+==============+==================================================================================+
| precharge    | BL and BLB restored within 10 mV of VDD in 0.51 ns, equalised in 0.38 ns         |
+--------------+----------------------------------------------------------------------------------+
| column_mux   | write mux pulls BL to 0 in 0.34 ns; XL follows BL to 0 mV and back to 900 mV,    |
|              | 0.14 ns; on a write only the floating side passes, the other shifts 1.5 mV       |
+--------------+----------------------------------------------------------------------------------+
| write_driver | DLB to NVSS in 0.10 ns for D = 1 and DL in 0.13 ns for D = 0, FL and FR right    |
|              | for all four WREN and D values                                                   |
+--------------+----------------------------------------------------------------------------------+
| sense_amp    | a 50 mV split resolved both ways, DOUT 1 in 0.59 ns and 0 in 0.71 ns after SAE   |
+--------------+----------------------------------------------------------------------------------+
| detector     | NEGEN_B falls 0.64 ns after SEL on a line falling at 0.6 V/ns on either side,    |
|              | stays at 0.90 V on a good write that left the line 200 mV low for the 2.5 ns of  |
|              | T_SEL, VDDH peaks at 1.38 V, dips to 0.57 V when ODEN falls and is back within   |
|              | 0.66 ns, NEGEN_B back at 0.89 V 0.9 ns after ODEN falls (run of 2026-12-23 11:29 |
|              | UTC, CC0 8 and CS 2 units, MN0 held by the NOR of SEL and O2)                    |
+--------------+----------------------------------------------------------------------------------+
| assist       | detector and generator together: a detection 0.23 ns before SEL closes gets an   |
|              | assist of 1.107 ns, as long as one early in the window, and NEGEN_B stays low    |
|              | until ODEN falls (run of 2026-12-23 11:29 UTC). With the detector of 375e81e,    |
|              | whose SEL reset OUT, the same deck gives 0.85 of the early width and fails       |
+--------------+----------------------------------------------------------------------------------+
| generator    | NVSS -322 mV on 25 fF, back within 10 mV of ground after 1.24 ns, 28 mV with     |
|              | 100 uA drawn while the clamp is on                                               |
+--------------+----------------------------------------------------------------------------------+

Limits of these figures
-----------------------

The tables come from the schematic with ideal sources at the slice's inputs. Mismatch, the pass-gate
stress and the extracted wiring are the write bench's work. The VDDH well and its wiring appear only as
stated estimates. The clamp's drop during a nominal write is part of every write: NVSS rose by 68 to
75 mV at ff -40 C, tt 27 C and ss -40 C in a probe of the nominal write, and the margins above include
it. A wider clamp would lower that drop but leaks the negative level away, because its gate sits at
ground while NVSS is below it.
