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

The detector lifts VDDH with CC0, and the clamp MC, a PMOS diode from VDDH to VDD, holds it one
threshold above VDD. SEL rises after the word line and opens the sense window WIN. The detector closes
the window itself when a timer node, precharged while SEL is low, has drained through a stack of
twelve minimum NMOS, or when SEL falls, whichever comes first. Within the window, a floating line
that keeps falling, because its cell did not flip, turns MPDL or MPDR on, and the charge stored on VDDH
lifts OUT until the output stage pulls NEGEN_B low. The generator then drives CC1's bottom plate low,
which pulls NVSS and the driven bit line below ground for one assist width. MN0's gate is the NOR of WIN
and the output stage's second node, so once a detection has reached that node the window's close no
longer resets OUT. MP2 holds OUT from VDDH and NEGEN_B stays low until ODEN falls, when a small NMOS on
ODEN's inverse clears OUT. An assist that has started so runs its whole width (design review V2).

Odd columns are mirrored, so each bit line faces a line of a neighbouring column. Each line's precharge
device is gated by the NOR of the precharge level and the select of the column that faces it, so the
line stays at VDD through an access while that column is selected. A half-selected cell on it then
draws its read current from VDD instead of pulling the line down and coupling into the line that the
detector senses.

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
  settled near the clamp level before SEL opens. With ODEN on the word line, the charge still above
  the clamp level reached OUT after SEL and fired the detector on nominal writes at 85 C.

A nominal write can still fire the detector at the window's close. A write of 0 at ss 85 C into a
column whose other cells all hold 1 fails this way, and its assist runs after the word line has fallen,
with no bit lost.

Timing
------

``nemprim.sizing.timing.TIMING`` holds the control timing that every bench and the datasheet use. Times
are in ns from the start of a cycle. The word line pulse T_WL is 5.0 ns and the precharge 1.0 ns. The
array cycle adds the setup, the word line's delay and the two releases to them, and is 7.2 ns from one
cycle's start to the next. SEL rises 0.4 ns after the word line and stays high for 4.2 ns. That pulse
only bounds the sense window, which the detector closes earlier by itself (see Threshold tracking). An
assist that started after SEL's fall could not complete within T_WL. A detection that reaches the
output stage as the window closes is still latched, and its assist then runs after the word line falls.

+------+------------------------------------------------------+---------+
| step | event                                                | time    |
+======+======================================================+=========+
| 1    | PCH_B rises, WREN, D and COL applied, ODEN rises     | 0.5     |
+------+------------------------------------------------------+---------+
| 2    | WL rises to VWL                                      | 1.0     |
+------+------------------------------------------------------+---------+
| 4    | SEL rises                                            | 1.4     |
+------+------------------------------------------------------+---------+
| 4    | SEL falls                                            | 5.6     |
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
| precharge    | two PMOS 1.0/0.13 to VDD, each gated by a NOR2 of PCH and the select of the  |
|              | facing column (0.3/0.13 PMOS, 0.15/0.13 NMOS), PCH inverter 0.3/0.13 over    |
|              | 0.15/0.13, equaliser 0.3/0.13 on PCH_B                                       |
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
| detector     | MH three 0.15/1.0 in series, MPDL and MPDR 2.0/0.13, MC 4.0/0.13, MR         |
|              | 1.0/0.13, MP2 0.15/0.5, MN0 1.5/0.13 gated by a NOR2 of WIN and O2 (0.6/0.13 |
|              | PMOS, 0.3/0.13 NMOS), OUT clear 0.3/0.13, CC0 12 units, CS 2 units, first    |
|              | output inverter 0.15/0.13 over 1.0/0.13, window timer T precharged by a      |
|              | 0.3/0.13 PMOS and drained through twelve 0.15/0.13 NMOS in series (the top   |
|              | one gated by SEL) into the gate of a 1.0/1.0 NMOS, two inverters from T to   |
|              | SELD_B, NAND2 of 0.3/0.13 devices and inverter 0.6/0.13 over 0.3/0.13 to WIN |
+--------------+------------------------------------------------------------------------------+
| generator    | CC1 6 units, clamp 4.0/0.13, assist width from four 0.15/0.5 inverters       |
+--------------+------------------------------------------------------------------------------+

Threshold tracking
------------------

SG13G2 has one low-voltage MOS flavour, so the clamp, the sensing pair and the hold switch differ by
size alone. MPD is short and wide and MH is narrow, long and stacked, because in this kit a long PMOS
has the higher constant-current threshold. Thresholds are taken at 10 nA, as the overdrive VDDH - VDD
at which a device conducts 10 nA with its body at VDDH: the MH stack with its gate and far end at VDD,
one MPD with its gate at VDD and its drain at ground, and MC with its gate and drain at VDD. The gap is
MH's overdrive less MPD's, and it must be at least 80 mV everywhere.

When ODEN rises, CC0 would lift VDDH to the divider level VDD (1 + CC0 / (CC0 + CS + C_VDDH)) if
nothing stopped it. The clamp MC, a 4.0/0.13 PMOS with source and body on VDDH and gate and drain on
VDD, conducts as soon as VDDH passes VDD + \|Vth,MC\| and bleeds VDDH down towards that level. Until
the window opens, MN0 holds the pair's drains at ground, and MPDL and MPDR bleed VDDH as well. One MPD,
with all of VDDH across it, reaches 10 nA 6 to 20 mV below MC, so at the level that VDDH reaches 1 ns
after ODEN the pair draws 68 to 76 % of the current and MC the rest (the MC share column). MC and the
pair so set VDDH together before the window, the pair taking the larger part at every corner. Once WIN
rises, MN0 releases OUT, the pair's current only charges OUT, and MC alone holds VDDH. MH must stay off
at that level, so its overdrive less MC's must also be at least 80 mV.

CC0 is sized for a divider above MC's clamp at every corner, so that the clamp and not the divider sets
VDDH. With 8 units and no MC the divider lay only 62 mV above MPD's clamp at ss -40 C, and probes with
the well, the bit line coupling and a whole assist found no fixed window that served every corner
(architecture, Threshold tracking). With 12 units and the stated estimate of the first plan (a 5.0 by
3.0 um well, 7.90 fF, and 1.36 fF of wiring) the smallest headroom was 101 mV. The drawn detector
carries far more on VDDH, and the headroom is now negative at two corners (Drawn VDDH below).

The window tracks the cell. WIN is SEL while the timer node T is still high. T is precharged while SEL
is low and, from SEL's rise, drains through a stack of twelve minimum NMOS into the gate of a 1.0/1.0
NMOS. The stack's current follows the cell's over process and temperature, so a slow cell, which takes
longest to discharge a floating line, gets the longest window, and a fast, leaky cell, whose good
writes droop furthest, gets the shortest. The write path of ``nemprim.sizing.slice`` measures the
window of its nominal write, from WIN's rise to its fall, in the window column of the write margin
table below, without the well, coupling or held-line loads. It runs from 1.75 ns at ff 85 C to 4.19 ns
at ss -40 C, where the timer outlasts SEL and SEL's fall closes the window. At ss -40 C the window is
1.8 times that at fs 85 C (2.33 ns).

Drawn VDDH
~~~~~~~~~~

``nemprim.sizing.drawn`` reads the VDDH well and wiring of the drawn detector. The well's junction
comes from the area and edge of the n-well polygon that holds the island, read from the layout, at the
first plan's 0.10 fF/um2 and 0.40 fF/um, because the SG13G2 Process Specification gives no n-well
junction figure and Magic extracts none. The wiring is Magic's extraction of the detector
(``signoff extract``), every coupling of VDDH counted to ground but the one to BOOST, which the boost
drive steps with CC0 and so adds to it.

+-------------------------------+------------------------------------------+-----------+
| load on VDDH                  | drawn                                    | estimate  |
+===============================+==========================================+===========+
| well junction                 | 118.7 um2 with 43.6 um of edge, 29.30 fF | 7.90 fF   |
+-------------------------------+------------------------------------------+-----------+
| wiring to other nets          | 23.72 fF, of it 7.5 fF to VSS            | 1.36 fF   |
+-------------------------------+------------------------------------------+-----------+
| wiring to BOOST               | 6.42 fF                                  | none      |
+-------------------------------+------------------------------------------+-----------+

The island is 11.1 by 10.3 um of n-well, because its rows hold the pair with its dummies and MP2, MC,
MR and its driver, and the MH stack, each finger in its own diffusion, with the channel between two of
the rows and the ntap ring inside the well. Most of the wiring lies in the VDDH tracks of the two
channels that the island faces, the spine to the array and the tracks of XL, XR, OUT and ODEN beside
them.

Made by ``python -m nemprim.sizing.detector --workers 2`` on 2026-12-23 23:41 UTC on the build of this
change, CC0 of 12 units and CS of 2. The gaps are as before, 132 to 241 mV, and MH lies 119 mV or more
above MC's clamp. The peak columns come from the sizing's 1 ns transient of the schematic with the
drawn wiring, without and with the well. The vddh_peak runs of the write bench leave the well out too.

+----------+----------+-------------+--------------+---------------+------------------------------+---------------------------+------------------------+
| corner   | temp (C) | divider (V) | MC clamp (V) | headroom (mV) | divider without the well (V) | peak without the well (V) | peak with the well (V) |
+==========+==========+=============+==============+===============+==============================+===========================+========================+
| tt       | -40      | 1.190       | 1.185        | 5             | 1.311                        | 1.301                     | 1.187                  |
+----------+----------+-------------+--------------+---------------+------------------------------+---------------------------+------------------------+
| tt       | 85       | 1.190       | 1.015        | 174           | 1.310                        | 1.284                     | 1.184                  |
+----------+----------+-------------+--------------+---------------+------------------------------+---------------------------+------------------------+
| ss       | -40      | 1.190       | 1.266        | -76           | 1.311                        | 1.303                     | 1.186                  |
+----------+----------+-------------+--------------+---------------+------------------------------+---------------------------+------------------------+
| ss       | 85       | 1.190       | 1.101        | 88            | 1.310                        | 1.295                     | 1.186                  |
+----------+----------+-------------+--------------+---------------+------------------------------+---------------------------+------------------------+
| ff       | -40      | 1.190       | 1.111        | 79            | 1.311                        | 1.293                     | 1.187                  |
+----------+----------+-------------+--------------+---------------+------------------------------+---------------------------+------------------------+
| ff       | 85       | 1.190       | 0.948        | 242           | 1.310                        | 1.270                     | 1.179                  |
+----------+----------+-------------+--------------+---------------+------------------------------+---------------------------+------------------------+
| fs       | -40      | 1.190       | 1.226        | -36           | 1.311                        | 1.303                     | 1.188                  |
+----------+----------+-------------+--------------+---------------+------------------------------+---------------------------+------------------------+
| fs       | 85       | 1.190       | 1.058        | 131           | 1.310                        | 1.291                     | 1.186                  |
+----------+----------+-------------+--------------+---------------+------------------------------+---------------------------+------------------------+
| sf       | -40      | 1.190       | 1.149        | 42            | 1.311                        | 1.296                     | 1.186                  |
+----------+----------+-------------+--------------+---------------+------------------------------+---------------------------+------------------------+
| sf       | 85       | 1.190       | 0.979        | 211           | 1.310                        | 1.276                     | 1.181                  |
+----------+----------+-------------+--------------+---------------+------------------------------+---------------------------+------------------------+

The divider lies 76 mV under MC's clamp at ss -40 C and 36 mV under it at fs -40 C, so there the
divider and not the clamp sets VDDH. It stays at or above the clamp everywhere only with a well of at
most 8.61 fF. The same run gives 22 units of CC0 as the fewest with a headroom of 50 mV or so at every
corner (49 mV at ss -40 C), and 18 as the fewest with any.

CC0 did not change, because no count of units tried meets the write bench's rows with the drawn loads
on the schematic. 12 and 22 units were run by the spec check of ``signoff run`` on the work tree with
the drawn loads attached (1637 s and 1694 s), and 16 units by ``signoff sim signoff/nbl_slice.toml
write`` at six conditions on a copy of the work tree with the layout and extraction of that count.

+------+----------------------------------------------------+-----------------------------------------+
| CC0  | stressed writes at ss and ss_bcs -40 C             | nominal writes at 85 C                  |
+======+====================================================+=========================================+
| 12   | ss: 2 late, ss_bcs: 2 quiet, no assist, write time | none fired at any of the 14 conditions  |
|      | 5.15 ns, level +12.9 mV; mc_write: none of the 120 |                                         |
|      | samples of CI's seeds missed, 1 of 40 of seed      |                                         |
|      | 20261223 at ss_bcs -40 C missed                    |                                         |
+------+----------------------------------------------------+-----------------------------------------+
| 16   | ss met (4.78 ns), ss_bcs: 2 late                   | 2 fired at ff, none at fs, sf and ss    |
+------+----------------------------------------------------+-----------------------------------------+
| 22   | met at every condition, 120 mc_write samples with  | 2 to 4 fired at each of the 7 85 C      |
|      | no miss                                            | conditions                              |
+------+----------------------------------------------------+-----------------------------------------+

A larger VDDH capacitance makes VDDH stiffer during the window, so a good write's line, 120 mV low,
pulls enough charge through MPD into OUT to fire, while a smaller divider leaves too little overdrive
at ss -40 C. The detector's margin between the two rested on a VDDH of about 48 fF in all, and the drawn
island alone adds 53 fF to it. The leaf bench shows the same: with the drawn loads added to the schematic
and CC0 of 12, NEGEN_B of a good write at tt falls to 0.19 V with 10 fF added to ground, to -0.03 V
with 15 and 20 fF, stays at 0.90 V with 30 fF, and falls to -0.03 V with the drawn well, wiring and
coupling. A detector that keeps its margin needs a VDDH island a quarter of the drawn
one or a sense point that does not ride on VDDH's charge. That is recorded in signoff/pending and in
design review R5, and tests/test_sizing_detector.py keeps the headroom at ss -40 C as a listed miss.

The signed-off schematic runs of the slice therefore keep the first plan's estimate of 9.26 fF on VDDH
(``nemprim.benches.loads``), with which every binding row is met, and that estimate is the budget for
the detector's next drawing. The drawn figures are in the sizing tables above and in
signoff/pending under the detector's release row. The unit capacitance is checked against the Process
Specification's MIM figures, section 2.12, within 1 %.

Extracted leaf benches
~~~~~~~~~~~~~~~~~~~~~~

``python -m nemprim.benches.leaf --compare`` (``make extracted-leaves``) runs the leaf benches of the
drawn cells at tt 27 C on their schematics and on signoff's extraction of them, which has Magic's
wiring capacitance and no resistance and no n-well junction. The figures below are from the build of
this change. A change above 10 % is marked.

+---------------------------------+-----------+-----------+---------+--------------------------------+
| figure                          | schematic | extracted | change  | pass on the extraction         |
+=================================+===========+===========+=========+================================+
| NEGEN_B after SEL, failing      | 0.693     | 2.343     | +238 %  | yes, inside the window         |
| write (ns)                      |           |           |         |                                |
+---------------------------------+-----------+-----------+---------+--------------------------------+
| window (ns)                     | 2.597     | 4.206     | +62 %   | yes, bounded by SEL            |
+---------------------------------+-----------+-----------+---------+--------------------------------+
| NEGEN_B lowest on a good write  | 0.899     | 0.881     | -2.0 %  | yes                            |
| (V)                             |           |           |         |                                |
+---------------------------------+-----------+-----------+---------+--------------------------------+
| VDDH peak (V)                   | 1.391     | 1.227     | -11.8 % | yes                            |
+---------------------------------+-----------+-----------+---------+--------------------------------+
| VDDH lowest (V)                 | 0.532     | 0.567     | +6.6 %  | yes                            |
+---------------------------------+-----------+-----------+---------+--------------------------------+
| VDDH back within 50 mV after    | 0.783     | 2.113     | +170 %  | no, over 1.0 ns                |
| ODEN falls (ns)                 |           |           |         |                                |
+---------------------------------+-----------+-----------+---------+--------------------------------+
| NEGEN_B 0.9 ns after ODEN falls | 0.891     | -0.001    | -100 %  | no, not reset                  |
| (V)                             |           |           |         |                                |
+---------------------------------+-----------+-----------+---------+--------------------------------+
| NVSS lowest on 25 fF (mV)       | -321.5    | -344.4    | -7.1 %  | yes                            |
+---------------------------------+-----------+-----------+---------+--------------------------------+
| assist width, NVSS back within  | 1.238     | 2.998     | +142 %  | no, over 2.0 ns                |
| 10 mV (ns)                      |           |           |         |                                |
+---------------------------------+-----------+-----------+---------+--------------------------------+
| NVSS with 100 uA drawn (mV)     | 27.6      | 64.4      | +134 %  | no, over 50 mV                 |
+---------------------------------+-----------+-----------+---------+--------------------------------+

The leaf bench of the assist, detector and generator together, does not finish on the extraction: its
late assist has not ended when the run does, so its measurements fail.

Every moved figure comes from wiring on nodes that small devices drive. The extraction puts 16 fF on
ODEN_B, driven by XEIP and XEIN of 0.3 um, 20 fF on OUT, 12 to 15 fF on O1 and O2, with O1 pulled up
by XO1P of 0.15 um, 7.5 fF on T and 1.3 to 6.3 fF on each inner node of the timer's stack, against a
fraction of a femtofarad of junction in the schematic. In the run that was probed, ODEN_B took 1.3 ns
to rise after ODEN's fall, so MNR cleared OUT and O1 rose only after 7.5 ns, which is why NEGEN_B and
VDDH are late back. The ODEN chain lifts BOOST about 1 ns later than on the schematic, and the VDDH
wiring lowers the peak by 164 mV. The stack's wiring lengthens the window until SEL bounds it, and the
slower boost and OUT's load delay the firing. In the generator the four 0.15/0.5 inverters of the
assist width drive tracks of several femtofarads each, so the width grows by 1.8 ns and the clamp is
still off at the second load pulse.

The remedies are in the drawing and in the sizes together: the timer's stack and the matched pair in
shared diffusion, each gate's net kept inside one channel, and drivers sized for the drawn loads. The
extracted detector and generator failing their leaf benches are listed misses in
tests/test_leaf_benches.py.

Precharge hold
--------------

Each bit line's precharge device is gated by the NOR of PCH, the inverse of PCH_B, and HL or HR, the
select of the column whose line faces it. In a write of column 0 the precharge so holds BLB1, which
faces BLB0, and BL3, which faces the neighbouring slice's BL0, at VDD for the whole access. The
equaliser opens with PCH_B alone, so a held line is never tied to its pair. The hold costs the read
current of a half-selected cell that pulls on a held line, for the whole word line pulse. A probe of
the nominal write at tt 27 C drew 183 fJ with a 0.5 um hold device against 95 fJ before the hold.
These figures come from a probe, not from the energy bench, and the drawn 1.0 um device has not been
measured for energy.

Loads
-----

Made by ``python -m nemprim.sizing.loads --workers 3`` on 2026-12-23 18:15 UTC. Device capacitances
come from a charge measurement on the leaf subcircuits at their write-cycle bias, and were checked at
tt 27 C against ngspice's own device capacitances and a hand calculation of the pass-gate junctions. In
a write of column 0 neither column facing it is selected, so its precharge is off and BL0 carries the
1.0 um drain of XPL. The bit line's wiring is 0.430 fF per cell from the Magic extraction of the drawn
bitcell, and the horizontal runs of DL, NVSS and XL are an estimate of four cell widths (12.5 um) at
the bit line's 0.141 fF/um.

+--------------+-----------+----------------+--------------+
| node         | wire (fF) | devices (fF)   | total (fF)   |
+==============+===========+================+==============+
| BL0 driven   | 6.87      | 5.79 to 6.12   | 12.7 to 13.0 |
+--------------+-----------+----------------+--------------+
| BL0 floating | 6.87      | 5.32 to 5.58   | 12.2 to 12.5 |
+--------------+-----------+----------------+--------------+
| DL           | 1.76      | 10.38 to 10.64 | 12.1 to 12.4 |
+--------------+-----------+----------------+--------------+
| NVSS         | 1.76      | 13.22 to 13.45 | 15.0 to 15.2 |
+--------------+-----------+----------------+--------------+
| XL           | 1.76      | 7.61 to 7.68   | 9.4          |
+--------------+-----------+----------------+--------------+
| NVSS clamp   |           | 3.92 to 4.16   | 3.9 to 4.2   |
+--------------+-----------+----------------+--------------+

Write margin, separation and the negative level
-----------------------------------------------

Made by ``python -m nemprim.sizing.slice --workers 3`` on 2026-12-23 18:13 UTC, with CC1 of six units,
CC0 of 12 units and CS of 2, in 13 min on 3 workers of a shared machine. The failing level is the
highest word line level at which an unassisted write with the mux, driver and clamp in the path has
not flipped the cell by the end of T_WL, searched to 5 mV for both data values; both gave the same
level at every point. The margin is VWL less that level. The separation is the floating sense node
when the detector's window closes (WIN falls) for a nominal write at VWL, less the same node for a
write 10 mV under the failing level, the worse data value. The window is that of the nominal write,
from WIN's rise to its fall.

The negative level is estimated twice. Lossless charge sharing puts CC1 against the driven bit line,
DL, NVSS and the clamp (c_assist, 43.7 to 44.8 fF). The transient runs that stressed write with NEGEN_B
forced low 1.2 ns after the word line and reads the driven bit line's lowest level, which is what the
nbl_level row judges. The half columns are the same with three units of CC1, the change of the
generator_cap_halved fault.

+--------+------+---------+--------+------------+--------+----------+-----------+----------+-----------+
| corner | temp | failing | margin | separation | window | lossless | transient | half     | half      |
|        | (C)  | WL (V)  | (mV)   | (mV)       | (ns)   | (mV)     | (mV)      | lossless | transient |
+========+======+=========+========+============+========+==========+===========+==========+===========+
| tt     | -40  | 0.658   | 182    | 467        | 2.83   | -204     | -186      | -115     | -96       |
+--------+------+---------+--------+------------+--------+----------+-----------+----------+-----------+
| tt     | 85   | 0.592   | 249    | 408        | 2.45   | -202     | -190      | -114     | -104      |
+--------+------+---------+--------+------------+--------+----------+-----------+----------+-----------+
| ss     | -40  | 0.705   | 135    | 436        | 4.19   | -203     | -186      | -115     | -97       |
+--------+------+---------+--------+------------+--------+----------+-----------+----------+-----------+
| ss     | 85   | 0.646   | 194    | 422        | 3.81   | -201     | -193      | -113     | -105      |
+--------+------+---------+--------+------------+--------+----------+-----------+----------+-----------+
| ff     | -40  | 0.607   | 233    | 465        | 1.84   | -205     | -184      | -116     | -95       |
+--------+------+---------+--------+------------+--------+----------+-----------+----------+-----------+
| ff     | 85   | 0.548   | 292    | 377        | 1.75   | -203     | -184      | -114     | -101      |
+--------+------+---------+--------+------------+--------+----------+-----------+----------+-----------+
| fs     | -40  | 0.607   | 233    | 430        | 2.56   | -205     | -193      | -115     | -102      |
+--------+------+---------+--------+------------+--------+----------+-----------+----------+-----------+
| fs     | 85   | 0.541   | 299    | 389        | 2.33   | -203     | -193      | -114     | -108      |
+--------+------+---------+--------+------------+--------+----------+-----------+----------+-----------+
| sf     | -40  | 0.705   | 135    | 495        | 3.17   | -204     | -176      | -115     | -89       |
+--------+------+---------+--------+------------+--------+----------+-----------+----------+-----------+
| sf     | 85   | 0.646   | 194    | 420        | 2.63   | -202     | -184      | -114     | -98       |
+--------+------+---------+--------+------------+--------+----------+-----------+----------+-----------+

The transient level lies 8 to 28 mV above the lossless one, within a sixth of it, because the clamp is
off before the drive edge and the loads above hold everything that shares the charge. Six units put
the level between -176 and -193 mV, inside the nbl_level window of -250 to -100 mV. Four units gave
-121 to -141 mV in an earlier run of this table, but only -103 mV in the write bench at ss -40 C with
the wcs capacitor and a late detection, so CC1 was raised to six. Three units, the halved-capacitor
fault, give -89 to -108 mV, above -100 mV at five points; the write bench catches that fault
(doc/benches.rst). The separation is 377 to 495 mV, and no nominal write of these runs fired the
detector.

Assist delay
------------

Design review R2 found that an assist that comes late leaves the write worse than none. The latest
useful assist is the latest NEGEN_B time after the word line, searched to 0.1 ns between 0.2 and
4.0 ns, at which the stressed write with the forced assist still flips the cell within T_WL. The
detector's delay is the time from the word line to NEGEN_B when the detector itself rescues the same
write, and the last column is when that write flips.

+--------+------+---------------+---------------+--------------------+
| corner | temp | latest assist | detector (ns) | assisted flip (ns) |
|        | (C)  | (ns)          |               |                    |
+========+======+===============+===============+====================+
| tt     | -40  | 4.0 or later  | 1.70          | 2.25               |
+--------+------+---------------+---------------+--------------------+
| tt     | 85   | 4.0 or later  | 1.64          | 2.12               |
+--------+------+---------------+---------------+--------------------+
| ss     | -40  | 4.0 or later  | 2.36          | 3.13               |
+--------+------+---------------+---------------+--------------------+
| ss     | 85   | 4.0 or later  | 2.24          | 2.90               |
+--------+------+---------------+---------------+--------------------+
| ff     | -40  | 4.0 or later  | 1.28          | 1.67               |
+--------+------+---------------+---------------+--------------------+
| ff     | 85   | 4.0 or later  | 1.27          | 1.62               |
+--------+------+---------------+---------------+--------------------+
| fs     | -40  | 4.0 or later  | 1.67          | 2.22               |
+--------+------+---------------+---------------+--------------------+
| fs     | 85   | 4.0 or later  | 1.63          | 2.11               |
+--------+------+---------------+---------------+--------------------+
| sf     | -40  | 4.0 or later  | 1.74          | 2.29               |
+--------+------+---------------+---------------+--------------------+
| sf     | 85   | 4.0 or later  | 1.67          | 2.16               |
+--------+------+---------------+---------------+--------------------+

At the word line stress the assist is useful to the end of the searched range, because both pass gates
are weak and the floating line falls slowly. The design therefore keeps the assist early by timing
alone and does not turn the floating side's precharge on again. This holds for the word line stress
only. The pass-gate stress of design review S3 leaves the floating side's pass gate strong, so its
budget is shorter, and the write bench searches it there.

Idle current
------------

``python -m nemprim.sizing.idle`` sums the idle slice's supply current from single kit devices at the
levels that each leaf's schematic gives them, all inputs low. The precharge's NOR gates and the
window's timer, whose capacitor idles with its gate at VDD, add to it. Figures of 2026-12-23 18:01 UTC
on the composed slice, with the same calculation on the slice of a44caee in brackets.

+------------+------------------+------------------+
| part       | tt 27 C (nA)     | tt 85 C (nA)     |
+============+==================+==================+
| precharge  | 0.149 (0.025)    | 1.296 (0.034)    |
+------------+------------------+------------------+
| detector   | 0.601 (0.455)    | 5.949 (5.292)    |
+------------+------------------+------------------+
| slice      | 2.414 (2.146)    | 27.567 (25.648)  |
+------------+------------------+------------------+

Leaf testbenches
----------------

``make leaves`` runs the seven decks ``benches/leaf_*.sp`` at tt 27 C through
``python -m nemprim.benches.leaf``. Each prints its figures and a pass line for each against the range
stated in the deck. Loads are round estimates given in each deck, and the sources are ideal.

+--------------+----------------------------------------------------------------------------------+
| bench        | figures of the run of 2026-12-23 17:43 UTC                                       |
+==============+==================================================================================+
| precharge    | BL and BLB restored within 10 mV of VDD in 0.42 ns, equalised in 0.38 ns; a line |
|              | held while its facing column is selected droops 65 mV under a 20 uA pull, and    |
|              | the released line beside it falls 584 mV under 5 uA                              |
+--------------+----------------------------------------------------------------------------------+
| column_mux   | write mux pulls BL to 0 in 0.34 ns; XL follows BL to 0 mV and back to 900 mV,    |
|              | 0.14 ns; on a write only the floating side passes, the other shifts 1.5 mV       |
+--------------+----------------------------------------------------------------------------------+
| write_driver | DLB to NVSS in 0.10 ns for D = 1 and DL in 0.13 ns for D = 0, FL and FR right    |
|              | for all four WREN and D values                                                   |
+--------------+----------------------------------------------------------------------------------+
| sense_amp    | a 50 mV split resolved both ways, DOUT 1 in 0.59 ns and 0 in 0.71 ns after SAE   |
+--------------+----------------------------------------------------------------------------------+
| detector     | with SEL high from 1.4 to 5.6 ns, the window stays open 2.60 ns; NEGEN_B falls   |
|              | 0.69 ns after SEL on a line falling at 0.6 V/ns on either side, stays at 0.90 V  |
|              | on a good write that left the line 120 mV low, VDDH peaks at 1.39 V, dips to     |
|              | 0.53 V when ODEN falls and is back within 0.78 ns, NEGEN_B back at 0.89 V 0.9 ns |
|              | after ODEN falls                                                                 |
+--------------+----------------------------------------------------------------------------------+
| assist       | detector and generator together, with the deck's SEL still high from 1.4 to 3.9  |
|              | ns: a detection 0.25 ns before SEL falls gets an assist of 1.107 ns, as long as  |
|              | one early in the window, and NEGEN_B stays low until ODEN falls                  |
+--------------+----------------------------------------------------------------------------------+
| generator    | NVSS -322 mV on 25 fF, back within 10 mV of ground after 1.24 ns, 28 mV with 100 |
|              | uA drawn while the clamp is on                                                   |
+--------------+----------------------------------------------------------------------------------+

Limits of these figures
-----------------------

The tables come from the schematic with ideal sources at the slice's inputs. Mismatch, the pass-gate
stress and the extracted wiring are the write bench's work. The VDDH well and its wiring appear only as
stated estimates. The clamp's drop during a nominal write is part of every write: NVSS rose by 68 to
75 mV at ff -40 C, tt 27 C and ss -40 C in a probe of the nominal write, and the margins above include
it. A wider clamp would lower that drop but leaks the negative level away, because its gate sits at
ground while NVSS is below it.

These tables were made from the working tree with the mended detector and precharge, with
``nemprim.sizing.bitcell``, ``detector``, ``slice`` (which runs ``margins``), ``loads`` and ``idle`` and
the leaf benches. The write, mc_write, energy and leakage benches, signoff and
``nemprim.sizing.compare`` were not run on it. The hand energy figure of ``nemprim.sizing.energy`` does
not count the window's timer and gates, about 27 fF by its oxide and junction count, the precharge's
gates, about 32 fF over four columns, or the read current that a half-selected cell draws through a
held line, so it no longer estimates the energy bench's nominal write.
