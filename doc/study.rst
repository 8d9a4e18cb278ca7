Detector study
==============

Three values set how readily the detector fires: CC0, which lifts VDDH when ODEN rises, CS, which holds
charge on VDDH, and T_SEL, the time that SEL leaves OUT free to rise. The paper's figures 7 and 8 trade
them against each other. A detector that fires readily rescues more failing writes and also assists
more good ones. This manual gives the same study at this node on the schematic, the crossings of the
transistor and passive corners, and the choice that the slice now uses. The paper's figures are at
7 nm and 0.6 V, so only their shapes are compared here.

``make study`` runs every part and ``python -m nemprim.study.report`` writes ``doc/study/summary.txt``
and the two plots from the raw CSV files in ``build/study``. The summary is generated and is not to be
edited. The figures below are from the runs named in each section, all on 2026-12-23.

Design
------

The detector fires when the floating bit line, passed to XL or XR by the read mux, falls far enough
and long enough that MPDL or MPDR lifts OUT to the first output inverter's trip before SEL closes. The
charge comes from VDDH. Its level when SEL opens is set by two things. At typical and fast corners
MPD's clamp bleeds VDDH down to VDD + \|Vth,MPD\| within the 0.9 ns between ODEN and SEL, so the
level follows MPD's threshold. At ss and sf at -40 C the clamp is slow in subthreshold and VDDH still
sits near the divider level VDD (1 + CC0 / (CC0 + CS + C_VDDH)) when SEL opens. In the shmoo's writes
at ss_bcs -40 C with CC0 of 8 units VDDH peaked at 1.38 V with CS of 3 units and 1.42 V with CS of 2,
against a clamp of 1.25 V. There a larger CC0 raises VDDH and a larger CS lowers it. This is why
CS works the other way round from the paper, where a larger CS stores more charge for OUT at a
clamped VDDH and so fires more readily.

The miss of design review C1 lay at ss_bcs -40 C. The word line stress weakens both pass gates, so the
floating line falls slowly, and with the bcs capacitor corner CC0 and CS are small. With T_SEL of
2.0 ns the floating node was still at 0.71 V when SEL closed and the detector stayed quiet.

Method
------

Every study job runs in a worker process with one ngspice instance of one thread and a run folder of
its own under ``build/study/runs``. Sample n of a condition uses seed n, and the brute-force draw uses
the fixed seeds 2026 to 2029. A finished job leaves its result in its folder, and a run started again
on the same folder takes it from there while the job, its arguments and the slice's netlist are the
same. Variants of the slice differ from ``build/netlist`` only in the
number of cap_cmim units of CC0 and CS (``nemprim.study.variants``), and T_SEL is the sense window of
``nemprim.sizing.timing``. The model headers are those that signoff writes for the same corner and
seed.

Write yield
~~~~~~~~~~~

Write yield is the distance in sigma from the nominal cell to the nearest write that fails to flip
the cell within T_WL with the detector working, data 0 at VWL on cell 0 of column 0. The space has
six axes, the threshold shifts of the cell's pass gates, pull-downs and pull-ups. A unit on an axis is
that device's sigma from the kit's mismatch model, the delvto figure of the lv device over the square
root of its area, 27.9 mV for a pass gate, 19.7 mV for a pull-down and 11.4 mV for a pull-up. The
shifts are set with ``alter`` of each device's delvto on the reduced slice that mc_write runs.

``nemprim.study.search`` first finds the unassisted failing point. Its seeds are the direction in
which the unassisted flip slows fastest, from one write per device shifted by one sigma, the driven
pass gate alone and both pass gates, the direction of the word line stress. Along each seed it steps
out from the origin with steps that start at 0.1 sigma and double to 1 sigma, then halves the last
step to 0.05 sigma. It then turns the best direction by 0.4, 0.2, 0.1 and 0.05 rad towards each axis in
turn, keeping a turn that fails closer in. The search with the detector uses the same seeds and the
unassisted failing point's direction, each started where the unassisted write starts to fail along
it, since a write that flips alone also flips with the detector. The small first steps keep the
search from stepping over a thin shell of quiet misses just past that radius, which is where the
miss of C1 lies. A search stops at 10 sigma and after 400 writes. When no write with the detector fails
within 10 sigma along any seed, the yield is not known and the tables say so. The search is local,
so its distance is an upper bound on the true nearest failure.

Data 1 is not searched. It senses with the other half of the pair, whose devices are the same in the
schematic and carry no mismatch in the search, and the write bench runs both data values.

Assist rate
~~~~~~~~~~~

The assist rate is the share of writes at VWL in which the detector fires, from 100 mismatch samples
of the kit's models with both data values each, on the reduced slice, as mc_write counts it.

Check of the search
-------------------

The check runs ``python -m nemprim.study.run check`` (2026-12-23 04:01 UTC) at tt -40 C without the
assist. Its word line sits 45 mV above the level at which the nominal cell's write fails, 0.700 V,
where failures are common. The search there found a failing point 1.781 sigma out, in 79 writes,
which puts the failure probability of a linear limit at 0.0374. A brute-force draw of 400 normal
samples of the same six shifts, in four parts of 100 with seeds 2026 to 2029, failed 25 times, a
probability of 0.0625 and 1.534 sigma. The search lies 0.25 sigma, 16 %, further out than the draw.
A search off by a factor of 2 would give 0.89 or 3.6 sigma, a probability of 0.19 or 0.0002, far
outside the draw's 95 % interval of 0.039 to 0.086. The difference that remains is on the side that a
local search and a failure region curving towards the nominal cell both give, and it is not resolved
further here. An earlier run of the check, 15 mV above the failing level, gave 0.500 sigma against
0.412 from 200 draws with 68 failures. Failures there were so common that half the sigma still lay
inside the draw's spread, so the check point was moved out.

Sweep of CS and T_SEL
---------------------

``python -m nemprim.study.run sweep`` ran from 03:54 to 05:44 UTC, started again twice on the same
folder with its finished jobs kept, at CC0 of 8 units. The plot is ``doc/study/sweep.png``. Yield is
in sigma, and "none" means that no write with the detector failed within 10 sigma, drawn in the plot
as an open triangle at 10. The assist rate counts 200 writes. The unassisted write's failing point was the same for every design, 7.675 sigma at
tt -40 C and 5.650 sigma at ss_bcs -40 C, as it must be, since CS, CC0 and T_SEL do not touch the
unassisted write.

+------------+------+-------------------------+-----------------------------+
| condition  | CS   | yield (sigma) at T_SEL  | assist rate at T_SEL        |
|            |      | 1.5, 2.0, 2.5, 3.0 ns   | 1.5, 2.0, 2.5, 3.0 ns       |
+============+======+=========================+=============================+
| tt -40 C   | 2    | none, none, none, none  | 0, 0, 0, 0                  |
+------------+------+-------------------------+-----------------------------+
| tt -40 C   | 3    | none, none, none, none  | 0, 0, 0, 0                  |
+------------+------+-------------------------+-----------------------------+
| tt -40 C   | 4    | none, none, none, none  | 0, 0, 0, 0                  |
+------------+------+-------------------------+-----------------------------+
| ss_bcs     | 2    | 6.55, 7.54, 7.38, none  | 0, 0, 0.005, 0.005          |
| -40 C      |      |                         |                             |
+------------+------+-------------------------+-----------------------------+
| ss_bcs     | 3    | 6.35, 8.00, 7.71, none  | 0, 0.005, 0.005, 0.005      |
| -40 C      |      |                         |                             |
+------------+------+-------------------------+-----------------------------+
| ss_bcs     | 4    | 6.10, 6.55, 7.61, 7.43  | 0, 0.005, 0.005, 0.005      |
| -40 C      |      |                         |                             |
+------------+------+-------------------------+-----------------------------+

At tt -40 C the detector rescues every write out to 10 sigma, past the unassisted failing point at
7.7 sigma, and fires on none of the good writes at any setting. At ss_bcs -40 C the yield with the
detector rises with T_SEL, from 6.1 to 6.6 sigma at 1.5 ns to 7.4 to 7.7 sigma at 2.5 ns and past
10 sigma at 3.0 ns with CS of 2 or 3. At the short windows a larger CS lowers the yield, 6.55, 6.35 and
6.10 sigma at 1.5 ns. The failing point with the detector lies in the direction of both pass gates
weak, with the pull-up of the old high node and the pull-down of the other side shifted by about
0.2 of the distance the way that slows the flip, the word line stress's direction, where the floating line falls
slowly and the detector stays quiet. From 2.0 ns on the CS values are not ordered. At 2.0 ns CS of 4
lies 1.0 to 1.5 sigma below the other two, and at 2.5 ns all three lie within 0.33 sigma, which is
within the scatter of a local search.

The paper's figure 7 shows write yield and assist rate both rising steeply with T_SEL and with CS.
The rise of yield with T_SEL is the same here. CS acts the other way, because at ss_bcs -40 C, where
failures lie, VDDH sits at the divider level and a larger CS lowers it (Design, above). The assist rate
does not rise at VWL here. At 0.9 V with VWL 60 mV under it a good write flips within 0.2 to 0.6 ns of
the word line, before or just after SEL opens. A probe of the nominal writes of both data values at
T_SEL 3.0 ns with CS of 3 (a script, not committed) found the floating sense node 9 to 64 mV above VDD
through the whole window at the five corners, ss_bcs and ff_wcs at both temperatures and tt at 27 C,
lifted by the boost, so there is nothing for the detector to see. The one write of 200 that fired at
ss_bcs is a slow mismatch sample. The paper's 14 % comes from a word line 80 mV under a 0.6 V supply.

Shmoo of CC0 and CS
-------------------

``python -m nemprim.study.run shmoo`` at T_SEL of 2.5 ns ran from 04:18 to 05:50 UTC, started again
with CC0 of 7 and 9 added and its finished jobs kept. Each point runs the write bench's stressed writes
on the whole slice at the five corners and the four crossings ss_bcs, ff_wcs, fs_bcs and sf_wcs, at
-40 and 85 C. The failing word line level and pass gate rise of each data value are searched once per
condition, because they do not depend on CC0, CS or T_SEL, and each point then runs the two nominal
writes and the four stressed writes with the detector. A point passes when every stressed write is
detected and flips within T_WL, the assist rate at tt from 50 samples at each temperature is at most
0.14, and the nbl_level and vddh_peak rows hold. The last two are the study's own addition, since the
choice must meet every row. The plot is ``doc/study/shmoo.png``.

+------+------------------+------------------+------------------+
| CC0  | CS 2             | CS 3             | CS 4             |
+======+==================+==================+==================+
| 6    | fails: 2 quiet   | fails: 3 quiet   | fails: 4 quiet   |
|      | at ss_bcs -40 C  | at ss and ss_bcs | at ss and ss_bcs |
|      |                  | -40 C            | -40 C            |
+------+------------------+------------------+------------------+
| 7    | passes, 1.417 V, | fails: level     | fails: 2 quiet   |
|      | NEGEN_B 3.29 ns  | -51 mV, NEGEN_B  | at ss_bcs -40 C  |
|      |                  | 3.47 ns          |                  |
+------+------------------+------------------+------------------+
| 8    | passes, 1.446 V, | passes, 1.412 V, | passes, 1.383 V, |
|      | NEGEN_B 2.96 ns  | NEGEN_B 3.12 ns  | NEGEN_B 3.29 ns, |
|      |                  |                  | rate 0.01        |
+------+------------------+------------------+------------------+
| 9    | passes, 1.472 V, | passes, 1.436 V, | passes, 1.409 V, |
|      | NEGEN_B 2.74 ns  | NEGEN_B 2.87 ns, | NEGEN_B 3.01 ns, |
|      |                  | rate 0.01        | rate 0.04, one   |
|      |                  |                  | false assist     |
+------+------------------+------------------+------------------+
| 10   | passes, 1.494 V, | passes, 1.458 V, | passes, 1.431 V, |
|      | NEGEN_B 2.63 ns, | NEGEN_B 2.68 ns, | NEGEN_B 2.81 ns, |
|      | rate 0.03, one   | rate 0.05, two   | rate 0.06, three |
|      | false assist     | false assists    | false assists    |
+------+------------------+------------------+------------------+

The voltage is the highest VDDH over all 18 conditions, NEGEN_B is the latest assist of a stressed
write after the word line, against SEL's close 2.9 ns after it, and the rate is the assist rate at
tt 85 C where it is not 0. The rate at tt -40 C was 0 everywhere. A false assist is a nominal write
at VWL at a corner that fired the detector. The failing points lay at the same word line level and
pass gate rise with bcs and wcs passives at every process corner, because the cell's write path holds
no MIM capacitor.

The paper's figure 8 marks a band of CC0 and CS that reaches the 6 sigma yield. Here the band is
bounded below by CC0: with 6 units, or 7 with CS of 3 or more, VDDH at ss -40 C starts too low for the
detector to see the slow floating line within the window. The hand sizing gives the same edge as the
headroom of the divider over MPD's clamp at ss -40 C (doc/sizing.rst, Threshold tracking), 11 mV or
less for the failing pairs and 33 mV for CC0 7 over CS 2, which passes. It is bounded above by VDDH,
which reaches 1.494 V against the 1.5 V row with CC0 10 over CS 2, and by false assists, which begin
with CC0 9 over CS 4.

Choice
------

The study chose CC0 of 8 units, CS of 2 units and T_SEL of 2.5 ns, in place of 8, 3 and 2.0 ns. The
mend at the real loads (below) has since replaced CC0 and the fixed window.

* T_SEL of 2.5 ns is the shortest window at which the sweep's yield at ss_bcs -40 C exceeds 7 sigma
  for every CS, and the shmoo passes there for a band of CC0 and CS. At 3.0 ns the yield at ss_bcs
  passes 10 sigma with CS of 2 or 3, but the detector leaf bench then fires on its good write, a line
  held 200 mV low for the whole window at tt 27 C. With CS of 3 NEGEN_B fell to -0.04 V, and the
  detector fired on a held droop between 150 and 200 mV. The 2.5 ns window keeps that case with
  NEGEN_B at 0.899 V.
* CS of 2 detects earlier at the slow corners, where VDDH follows the divider, and later at the
  typical and fast ones, where it follows the clamp. In the leaf bench at tt 27 C the good write left
  NEGEN_B at 0.899 V with CS of 2 against 0.880 V with CS of 3, and at ss_bcs -40 C the stressed
  write's assist came at 2.96 ns against 3.12 ns, before SEL's close at 2.9 ns plus the output stage.
  With CC0 of 9 over CS of 2 the good write of the same leaf bench pulled NEGEN_B to 0.68 V, past the
  bench's 50 mV bound, and with 9 over 3 the detector fired (-0.04 V), so the band above 8 units is
  closed by the leaf bench, not the shmoo.
* CC0 of 8 keeps a unit of margin below, where 7 over 2 still passes and 6 over 2 fails, and keeps
  VDDH at 1.446 V, 54 mV under the row, where 9 over 2 reaches 1.472 V.
* Two units of CS and eight of CC0 take one unit less than before.

The leaf bench figures of other CC0, CS and T_SEL come from copies of the detector deck with the units
or the SEL pulse changed, run by a script that is not committed. The detector's schematic,
``nemprim.sizing.detector``, ``nemprim.sizing.timing``, the detector leaf bench and doc/sizing.rst
follow the choice.

Crossings
---------

``python -m nemprim.study.crossings`` ran from 05:27 to 06:10 UTC with the chosen design, through
``signoff sim signoff/crossings.toml`` on the schematic. Each process corner runs with the passive
corner opposite to the one the limits give it: ss and fs with bcs, ff and sf with wcs. tt, whose own
is typical, runs with both. The write bench and the SNM bench run once per point and mc_write with its
40 samples. Margins are to the specification's limits, positive inside them.

+--------+------+---------+---------+-------+--------+-----------+-----------+---------+-------+
| corner | temp | time    | nbl     | VDDH  | assist | separation| mc_write  | read    | SNM   |
|        | (C)  | margin  | margin  | margin| (ns)   | (mV)      | missed    | SNM     | margin|
|        |      | (ns)    | (mV)    | (mV)  |        |           | of 40     | (mV)    | (mV)  |
+========+======+=========+=========+=======+========+===========+===========+=========+=======+
| ss_bcs | -40  | 1.22    | 52      | 78    | 2.96   | 302       | 2 quiet   | 240     | 160   |
+--------+------+---------+---------+-------+--------+-----------+-----------+---------+-------+
| ss_bcs | 85   | 1.81    | 50      | 84    | 2.57   | 325       | 0         | 215     | 135   |
+--------+------+---------+---------+-------+--------+-----------+-----------+---------+-------+
| ff_wcs | -40  | 3.21    | 26      | 60    | 1.43   | 372       | 0         | 197     | 117   |
+--------+------+---------+---------+-------+--------+-----------+-----------+---------+-------+
| ff_wcs | 85   | 3.27    | 31      | 73    | 1.34   | 338       | 0         | 157     | 77    |
+--------+------+---------+---------+-------+--------+-----------+-----------+---------+-------+
| fs_bcs | -40  | 2.26    | 45      | 81    | 2.89   | 331       | 0         | 195     | 115   |
+--------+------+---------+---------+-------+--------+-----------+-----------+---------+-------+
| fs_bcs | 85   | 2.09    | 51      | 100   | 2.44   | 380       | 0         | 159     | 79    |
+--------+------+---------+---------+-------+--------+-----------+-----------+---------+-------+
| sf_wcs | -40  | 2.62    | 28      | 59    | 1.80   | 376       | 0         | 247     | 167   |
+--------+------+---------+---------+-------+--------+-----------+-----------+---------+-------+
| sf_wcs | 85   | 2.80    | 29      | 84    | 1.69   | 343       | 0         | 214     | 134   |
+--------+------+---------+---------+-------+--------+-----------+-----------+---------+-------+
| tt_bcs | -40  | 2.51    | 48      | 81    | 1.98   | 416       | 0         | 219     | 139   |
+--------+------+---------+---------+-------+--------+-----------+-----------+---------+-------+
| tt_bcs | 85   | 2.70    | 46      | 101   | 1.96   | 307       | 0         | 185     | 105   |
+--------+------+---------+---------+-------+--------+-----------+-----------+---------+-------+
| tt_wcs | -40  | 2.63    | 19      | 55    | 1.85   | 382       | 0         | 219     | 139   |
+--------+------+---------+---------+-------+--------+-----------+-----------+---------+-------+
| tt_wcs | 85   | 2.82    | 19      | 77    | 1.83   | 288       | 0         | 185     | 105   |
+--------+------+---------+---------+-------+--------+-----------+-----------+---------+-------+

The write bench meets nbl_level, write_time and vddh_peak at every crossing. The smallest margins are
19 mV of level at tt_wcs, where the large capacitor corner drives the bit line furthest below ground,
55 mV of VDDH at tt_wcs -40 C and 1.22 ns of time at ss_bcs -40 C. No nominal write fired the
detector, no write at VWL of the 480 samples failed without the assist, and the detector fired on none
of their 960 writes at VWL. The SNM bench's read margin is least at ff_wcs 85 C, 77 mV over the 80 mV
row, and does not depend on the passive corner, since the cell holds no resistor or capacitor.

mc_write missed two of its 40 samples at ss_bcs -40 C, samples 14 and 34, both quiet on the rescue of
the pass-gate stress: the driven pass gate is weak and the floating one normal, so the floating line
should fall fast, yet with that sample's mismatch the detector did not fire within the window. The
same two samples missed with CC0 8 over CS 3 at the same T_SEL, one of them late, in a first run of
this part. The missed_detection row is judged at tt only, so this is not a specification miss, but it
is a weakness of the chosen design at the slow crossing, and it is left open here: a longer T_SEL
would serve it and fails the detector leaf bench's good write, and a larger CC0 would serve it and
brings false assists. It is named in design review C1.

The leaf benches' pass lines were written for tt at 27 C. At the crossings they fail in two ways.
At ss_bcs -40 C the column mux's write fall and the sense amplifier's resolve times exceed the deck's
bounds, as they are slow there. At 85 C with ff_wcs, fs_bcs, sf_wcs and tt_wcs the detector deck's
good write, a line held 200 mV low for the whole window, fires the detector, and at ff_wcs 85 C VDDH
dips more than 0.4 V under VDD when ODEN falls. The slice's own writes leave the floating node above
VDD through the window, as the Sweep section says, and the slice's assist rate is 0 at all of these
points, so the deck's good write is harder than any that the slice makes. The deck is not changed.

Mend at the real loads
----------------------

The sweep, the shmoo and the crossings above ran on the schematic without the loads that the drawn
slice will carry. ``make loads`` then showed the design of 375e81e to fail with them (doc/benches.rst,
Loads): the tiling's coupling fired the detector on the good writes at all 14 conditions, and the
VDDH well left both word line stresses at ss_bcs -40 C undetected. The mend below was chosen with both
loads attached in every run, as CI now runs them.

Candidates
~~~~~~~~~~

Each candidate was probed with a script that is not committed. It edits the composed slice of
a44caee, attaches the well's estimate and the tiling's coupling, and runs at the 14 conditions of the
limits the write bench's four nominal writes (both data values, both neighbour states) and its four
stressed writes (both data values at the failing word line level and at the failing pass gate rise),
each with SEL held open 4.0 or 4.5 ns, so that the time of every detection and every false fire is
read off one run. A fixed T_SEL then misses a stressed write that fires after it and fires on a
nominal write that fires before it. The energy is one whole write cycle of the nominal write at tt
27 C, as the energy bench measures it, at the same SEL. The figures are from 2026-12-23 between 16:30
and 17:50 UTC.

+-------------------------------------+-----------+----------+-----------+---------+-------+--------+
| candidate                           | false     | stressed | least     | slowest | VDDH  | energy |
|                                     | assists   | writes   | level     | write   | (V)   | (fJ)   |
|                                     | of 56     | missed   | (mV)      | (ns)    |       |        |
|                                     |           | of 56    |           |         |       |        |
+=====================================+===========+==========+===========+=========+=======+========+
| a44caee, T_SEL 2.5 ns               | 30        | 2        | +7.7      | 5.15    | 1.449 | 93     |
+-------------------------------------+-----------+----------+-----------+---------+-------+--------+
| every unselected column held, MC,   | 0 at 2.5, | 4 at     | -142.7    | 4.41    | 1.375 | 309    |
| CC0 12, T_SEL 2.5, 3.0 or 3.25 ns   | 0 at 3.0, | 2.5, 2   |           |         |       |        |
|                                     | 2 at 3.25 | at 3.0   |           |         |       |        |
+-------------------------------------+-----------+----------+-----------+---------+-------+--------+
| facing lines held by 0.5 um, MC,    | 2         | 0        | -139.7    | 4.33    | 1.374 | 183 \* |
| CC0 12, nine-inverter window        |           |          |           |         |       |        |
+-------------------------------------+-----------+----------+-----------+---------+-------+--------+
| facing lines held by 1.0 um, MC,    | 0         | 0        | -142.3    | 4.48    | 1.374 | 244    |
| CC0 12, nine-inverter window        |           |          |           |         |       |        |
+-------------------------------------+-----------+----------+-----------+---------+-------+--------+
| the same with the timer of twelve   | 0         | 0        | -142.5    | 4.48    | 1.374 | 207    |
| NMOS (chosen)                       |           |          |           |         |       |        |
+-------------------------------------+-----------+----------+-----------+---------+-------+--------+

\* the hold alone, without the detector's changes. The first row is ``make loads`` with both loads,
whose VDDH is read without the well, as the bench does. The other VDDH figures carry the well. The
least level counts only writes that flipped. Every candidate but the first holds nbl_level and
write_time at every condition.

* **Coupling.** A half-selected cell of the column that faces the floating line pulls its own line
  down at a read current, and 7.94 fF of facing capacitance carry about a fifth of that swing into the
  sensed line. Holding every unselected column precharged through the access removes it, but each
  half-selected cell then draws its read current from VDD for the whole word line pulse, and the
  nominal write's energy rose from 93 to 309 fJ. Only the line that faces a line of the selected
  column needs holding, two lines per slice, which costs 95 fJ. With a 0.5 um hold device the held
  line still fell 175 mV at fs 85 C (slow PMOS against a fast cell), enough to fire the detector late
  in its window on both nominal writes, and a 1.0 um device stopped it. A shield or more spacing
  between facing lines would cost no energy, but it redraws the bitcell's tiling and is left for the
  drawn array.
* **VDDH.** The dedicated clamp MC (4/0.13 PMOS from VDDH to VDD) with CC0 of 12 units held VDDH at 1.30
  to 1.37 V with the well at every condition, so neither the divider nor the MIM corner decides it any
  more. With it the detection times at ss_bcs and ss_wcs -40 C differ by 0.4 ns, where without it the
  word line stress at ss_bcs -40 C was not detected at all.
* **Window.** With the hold and the clamp in place a fixed window still fails at one end. The word line
  stress at ss_bcs -40 C is detected 3.14 ns after SEL rises, and with SEL held open the nominal
  writes at ff_wcs 85 C fire after 3.20 ns, from the leakage of 15 cells into the floating line. A
  window that follows the cell's current serves both. A chain of nine inverters, each loaded by a
  MOS capacitor, gave windows from 1.85 ns at ff 85 C to 3.75 ns at ss -40 C, but drew 71 fJ per
  cycle. The chosen timer drains one node of about 10 fF through a stack of twelve minimum NMOS,
  which follows the cell's pull-down path, and draws 16 fJ. Its window is 1.70 to 1.75 ns at ff,
  2.3 ns at fs 85 C, 2.4 to 2.8 ns at tt, 3.1 ns at sf -40 C and 3.76 ns at ss 85 C, and at ss -40 C
  SEL's 4.2 ns bounds it. Over 16 mismatch samples the window's sigma was 0.096 ns at fs 85 C and
  0.070 ns at ff_wcs 85 C.
* **First inverter's trip.** O1's NMOS at 0.5 or 0.3 um in place of 1.0 um moved the detection times at
  fs by less than 0.03 ns and was not kept.
* A smaller VDDH well and a larger pair were not tried. With MC setting VDDH the well no longer
  decides the level, and the misses left after the mend are none.

Chosen design
~~~~~~~~~~~~~

The slice now holds the facing lines precharged (1.0 um devices gated by the facing column's COL),
the clamp MC, CC0 of 12 units with CS of 2, and the timer that closes the window, with SEL raised
0.4 ns after the word line for 4.2 ns. The detection and false-fire times of the chosen design, SEL
held open, set the window's margins:

+------------+------+-----------+-----------------+------------------+
| condition  | temp | window    | latest stressed | earliest false   |
|            | (C)  | (ns)      | detection (ns)  | fire with SEL    |
|            |      |           |                 | open (ns)        |
+============+======+===========+=================+==================+
| ss_bcs     | -40  | 4.19      | 3.20            | none in 4.1      |
+------------+------+-----------+-----------------+------------------+
| ss_wcs     | -40  | 4.19      | 2.80            | none in 4.1      |
+------------+------+-----------+-----------------+------------------+
| fs_wcs     | 85   | 2.30      | 1.73            | 4.36             |
+------------+------+-----------+-----------------+------------------+
| ff_wcs     | 85   | 1.70      | 1.18            | 3.49             |
+------------+------+-----------+-----------------+------------------+
| ff_bcs     | 85   | 1.70      | 1.25            | 4.44             |
+------------+------+-----------+-----------------+------------------+
| tt_typ     | -40  | 2.80      | 1.85            | none in 4.1      |
+------------+------+-----------+-----------------+------------------+

Times are from SEL's rise. The false fires were read with MN0 gated by SEL in place of the window,
the rest of the design unchanged. At these conditions the window exceeds the latest detection by a
factor of 1.3 or more and falls short of the earliest false fire by a factor of 1.9 or more, and at
the other eight conditions no nominal write fired with SEL held open.

Acceptance on fresh draws
~~~~~~~~~~~~~~~~~~~~~~~~~

The chosen design was accepted on draws that CI does not use (design review V4). ``signoff sim
signoff/nbl_slice.toml mc_write --corner ss_bcs --at temp=-40 --samples 200 --seed 20261241 -j 3``
ran from 17:46 to 18:49 UTC on the schematic with both loads. Of the 200 samples 199 ran and none
missed: no stressed write failed to be rescued, no nominal write at VWL failed without assist and
the detector fired on none of the 398 nominal writes. The static boundary_mv ran from 72.6 to
166.9 mV. Sample 612410130 stopped with no operating point for the static trip's ramp of data 1. The
ramp now runs again with a shunt of 1 GOhm to ground in place of 1 TOhm when ngspice finds no
operating point (``Slice._static_trip``, tests/test_slice_bench.py). Run alone with that retry by
``python -m nemprim.benches.cut_check SAMPLE --one reduced`` on the same header and netlist, the
sample missed nothing either, with a boundary of 130.6 mV. So none of the 200 fresh samples missed.
The earlier design missed 2 of 40 at the same condition in each of three draws.

The release form of missed_detection_corners, 40 samples at every corner and crossing at -40 and
85 C, was started once outside CI with ``signoff sim signoff/nbl_slice.toml mc_write -D scope=release
--corner C --at temp=-40,85 --samples 40 -j 4`` for each corner in turn, from 18:25 UTC, and was
stopped at 19:50 UTC to leave the machine to the CI run, so it is not complete.

+--------+------+---------+--------+---------------------------------------------------------------+
| corner | temp | samples | missed | note                                                          |
|        | (C)  | run     |        |                                                               |
+========+======+=========+========+===============================================================+
| tt     | -40  | 40      | 0      | the samples that CI draws                                     |
+--------+------+---------+--------+---------------------------------------------------------------+
| tt     | 85   | 40      | 0      | the samples that CI draws                                     |
+--------+------+---------+--------+---------------------------------------------------------------+
| ss     | -40  | 39      | 0      | sample 11 stopped on a write that ngspice ended at its first  |
|        |      |         |        | time point (design review V8), not run again                  |
+--------+------+---------+--------+---------------------------------------------------------------+
| ss     | 85   | 40      | 0      |                                                               |
+--------+------+---------+--------+---------------------------------------------------------------+
| ff     | -40  | 40      | 0      |                                                               |
+--------+------+---------+--------+---------------------------------------------------------------+
| ff     | 85   | 4       | 0      | stopped                                                       |
+--------+------+---------+--------+---------------------------------------------------------------+

fs, sf, ss_bcs at 85 C and ff_wcs did not run, and ss_bcs at -40 C ran only in CI's short form. The
release form stays to be run whole on the release commit (signoff/pending, release:array/release_form
runs every corner and temperature).

Failure-point search with the detector's devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``nemprim.study.rescue`` searches mc_write's rescue of the pass-gate stress, the write in which the
misses at ss_bcs -40 C lay, over the threshold shifts of the written cell's six devices and of the
detector's devices that decide whether the rescue comes in time: MPDL and MPDR, MH's three devices,
MN0, the output stage XO1P to XO3N, the generator's width inverters XD1P to XD4N with XNIP and XNIN,
and on the mended design MC, the timer's first stack device XT1, its capacitor XTC and its inverter
XTIP and XTIN. A unit on an axis is the device's delvto sigma over the square root of its area, set
with ``alter``. A point is judged as mc_write judges a sample, on the reduced slice with both loads:
the pass-gate stress at which the unassisted write at VWL fails is found on mc_write's 10 mV steps
with the half-selected cells holding, and the write with the detector working runs there. The point
fails when that rescue has not flipped 20 ps before the end of T_WL, the detector quiet or late. Each
axis is first moved by one sigma either way, and the detector axes whose slopes together carry less
than 0.2 % of the squared gradient are left out of the search. The search steps out to 8 sigma, halves
to 0.05 sigma and turns by 0.2 and 0.1 rad. Its seeds are the screening's gradient, its detector part
alone, and both pass gates weak. ``make rescue`` runs it at ss_bcs -40 C and tt -40 C for both data
values and writes ``build/study/rescue``.

+--------------------+--------------+------+---------------------+-----------------------------------+
| design             | condition    | data | nearest miss        | run                               |
|                    |              |      | (sigma)             |                                   |
+====================+==============+======+=====================+===================================+
| before the mend    | ss_bcs -40 C | 0    | 5.09 (late)         | 16:54 to 17:09 UTC, 92 points     |
+--------------------+--------------+------+---------------------+-----------------------------------+
| before the mend    | ss_bcs -40 C | 1    | 4.66 (late)         | 17:27 to 17:47 UTC, 127 points    |
+--------------------+--------------+------+---------------------+-----------------------------------+
| before the mend    | tt -40 C     | both | none within 8       | 16:54 to 17:01 UTC, 34 points each|
+--------------------+--------------+------+---------------------+-----------------------------------+
| mended             | ss_bcs -40 C | both | none within 8 along | 19:02 to 19:37 UTC, 34 points each|
|                    |              |      | the seeds, 6.0 to   |                                   |
|                    |              |      | 6.25 along the      |                                   |
|                    |              |      | earlier misses      |                                   |
+--------------------+--------------+------+---------------------+-----------------------------------+
| mended             | tt -40 C     | both | none within 8       | 19:02 to 19:37 UTC, 34 points each|
+--------------------+--------------+------+---------------------+-----------------------------------+

Before the mend the nearest misses were a cell whose floating side discharges slowly, the floating
pass gate 4.4 to 4.8 sigma weak and the pull-down under it 1.1 to 1.3 sigma weak. The detector's
devices added a third of a sigma of MPD at most. The search reported 5.04 and 4.61 sigma, rescues in
which the cell flipped within T_WL without the detector firing, which mc_write then counted as quiet.
mc_write now counts such a rescue as none (design review V7), and the nearest rescues that did not
flip in time lay 0.05 sigma further out, the figures in the table. The mended design's search found no
miss along its three seeds, which do not include the earlier misses' direction. A probe along that
direction for each data value (a script that is not committed, 19:38 to 19:46 UTC, on the same
reduced slice and loads) rescued out to 6.0 sigma, the flip at 4.90 and 4.94 ns, and came late from
6.25 sigma. On that direction the nearest miss moved from 4.7 and 5.1 sigma to between 6.0 and 6.25
sigma, and the search's none is no bound on the whole space.

Check of the rescue search
~~~~~~~~~~~~~~~~~~~~~~~~~~

At VWL the misses lie too far out for any draw, so the check ran on the design before the mend at
ss_bcs -40 C with the loads and the word line at 0.72 V, where the origin's rescue flips at 4.35 ns.
``python -m nemprim.study.rescue check --netlist build/study/present/nbl_slice.sim.spice --wordline
0.72 --draws 180 --parts 3`` screened and searched that point and drew 180 normal samples of all 28
axes with seeds 2040 to 2042, each judged for both data values, in 53.5 min.

+------+--------+-------------+---------------+-------------------------+---------------------+
| data | search | linear      | draws missed  | probability (95 %       | draws in sigma      |
|      | (sigma)| probability | (quiet, late) | interval)               | (95 % interval)     |
+======+========+=============+===============+=========================+=====================+
| 0    | 0.10   | 0.46        | 38 (7, 31)    | 0.211 (0.158 to 0.276)  | 0.80 (0.59 to 1.00) |
+------+--------+-------------+---------------+-------------------------+---------------------+
| 1    | 0.10   | 0.46        | 40 (8, 32)    | 0.222 (0.168 to 0.288)  | 0.77 (0.56 to 0.96) |
+------+--------+-------------+---------------+-------------------------+---------------------+

The check fails. The draws place the nearest miss 0.8 sigma out, with an interval narrow enough to
tell a factor of 2, and the search reported 0.1 sigma, a factor of 8 closer. Along both pass gates
weak its first step of 0.1 sigma, 2 mV on each pass gate, moved the unassisted boundary under one of
mc_write's 10 mV steps of stress, so the judged stress fell just past the boundary, where the rescue
is slowest, and the rescue came late. A rescue at the origin there flips at 4.62 ns just past the
boundary and at 4.35 ns 6 mV further on. The search's figure at this point thus measures the step of
the stress search, not the distance to a miss. The same 60 draws of the first part, judged for data 0
with 2 mV steps (a script that is not committed), missed 18 times against 12 with 10 mV steps. The
step is design review V6, and it is not changed here. The draws were judged before mc_write stopped
counting a rescue that flips in time as quiet, so their quiet misses include such rescues. The check
was not run on the mended design. The draws and the search are the only check of this search, and it
stays failed until the step is resolved.

Limits of these figures
-----------------------

Every figure is from the schematic netlist. The architecture asks for the study on netlists that carry
the slice's extracted wiring, which waits for the slice's layout (signoff/pending, release rows of the
study). The sweep, the shmoo and the crossings ran on the design before the mend and without the
loads, the mend's candidates and checks with them. The write-yield search covers the six devices of
the written cell, the rescue search the detector's too, and both are local. The assist rate of 100 samples resolves steps of 0.005 per write, so a rate of 0 means
that none of 200 writes fired.
