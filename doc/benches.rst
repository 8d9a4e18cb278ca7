Benches of the slice
====================

Two benches judge the slice's writes: ``write`` at every corner and temperature, and ``mc_write`` over
the kit's mismatch samples. Three more measure what the selective assist costs and what the slice
needs to read: ``energy``, ``leakage`` and ``sensing``, for the stretch rows write_energy,
idle_leakage and wordline_time. Two pattern benches, ``array_checkerboard`` and ``array_march``,
write and read the 16 by 16 array. All are command benches of ``signoff/nbl_slice.toml``, Python modules
in ``src/nemprim/benches`` that drive ngspice and print their figures as ``name = value``. Until the
slice's layout exists, signoff judges each row on the schematic, as the item ROW/schematic.

Design
------

A run of either bench is one ngspice instance. ``nemprim.ngspice.Session`` loads ngspice's shared
library, libngspice, into the bench's Python process, loads the circuit once and runs every transient
and static-trip ramp of the run on it. Between analyses the bench changes its sources and the stressed
pass gate's delvto with ``alter``. Every command and what ngspice printed go to ``session/session.log``
in the run's folder. An error line from ngspice fails the run, except the lines of a stop condition
that the bench set and a lost timestep that ngspice reports after such a stop.

The circuit is signoff's header (models, corner, temperature, seed) and its netlist of the slice with
its leaves. The slice's inputs are driven through two kit inverters each, a last stage of 2.0/0.13
PMOS over 1.0/0.13 NMOS, as a row or control driver of the array would be. The word line drivers' last
stage runs from a word line supply, which sets the word line level. Ideal sources appear only at the
drivers' inputs, at the bench's switches and as the supplies. The slice has a supply source of its
own, apart from the drivers', so that its current can be read. The kit devices stand in the order of
the slice's netlist, except in mc_write, which writes the cells that its writes cannot reach last
(mc_write, below). The control timing is ``nemprim.sizing.timing.TIMING`` (doc/sizing.rst), with one word line
pulse T_WL of 5.0 ns.

Every analysis starts from an operating point, without ``uic``, so no node starts at 0 V. The
operating point is that of the idle slice, with the precharge on and every input low. Its time axis
starts 0.1 ns before the precharge release. The cells of columns 1 to 3 hold a checkerboard set by
``.ic``, but for the three half-selected cells of word line 0. The written column holds the opposite
of the data value in every cell, which differs between the two data values of one run, so switches to
two sources force those storage nodes while the operating point is found and open with the precharge
release. A top-level element that names a subcircuit's inner net by its flattened path joins that net
in ngspice, which is how the switches reach the cells. For the static trip a third pair of switches
holds the floating bit line at VDD.

The half-selected cells of word line 0 are forced by switches of their own, so that each write chooses
what they discharge while the word line is high. With the neighbours ``discharging`` all three hold the
written cell's old value, which empties the bit line facing the floating one: BLB1 for data 0, and for
data 1 BL3 of the slice to the left, for which the bench closes the row on itself and takes the slice's
own BL3. With the neighbours ``holding`` all three hold the new value, and that line stays at its
precharge level. A write that chooses neither keeps the checkerboard. On the schematic without the
coupling below the choice moves no figure by more than a few mV; it matters once the bit lines couple.
The sense amplifier's output latch starts with DOUT low, also by ``.ic``. An operating point leaves
that latch at its metastable point, where it draws about 1.4 uA until it falls out several ns into
the run.

One operating point per run, handed to every transient, was considered and not done. ngspice takes
initial conditions only from the netlist's ``.ic`` and ``.nodeset`` lines, so handing an operating
point to a transient means loading the circuit again, and a load costs more than the operating point
it would save. In a probe of the reduced slice of mc_write's sample 2 at tt -40 C, run on 2026-12-22
beside a CI run and not committed, the load took 1.0 s, the operating point 0.19 s and 87 iterations,
and the nominal write of 0 0.94 s and 530 iterations. The operating points of one run also differ,
because D, the forced cell states and the stressed pass gate's delvto change between analyses.

``Layout`` finds every net the bench uses in the netlist it is given, by connectivity: the storage
nodes of each cell as the far side of the pass gate whose gate is its word line and whose other side
is its bit line, the driven-side pass gate of cell 0 of column 0 for the stress, and the probed nets
BL0, BLB0, XL, XR, NVSS, NEGEN_B and VDDH by name wherever they sit in the hierarchy. signoff renumbers
the devices of an extracted netlist, so no device is named by its schematic path (design review T2).

Every transient uses KLU and a largest step of 50 ps. A 100 ps step was tried and rejected. Against a
20 ps run of the same mismatch sample it moved an assisted write's flip by 4 %, and it flipped an
unassisted write of sample 2 at tt -40 C that fails at 20 and 50 ps. At 50 ps the same write fails, as
it did in the earlier bench.

A write is judged from its waveforms by ``nemprim.measure.write``: it has flipped when the storage
node has crossed half VDD towards the data and stays there at the end of the word line pulse. A run
that only needs an outcome stops once the storage node is within a tenth of VDD of its new rail, which
a cell that far along does not leave again. With the detector working it stops no earlier than 0.5 ns
after SEL closes, when no detection can begin any more. An assist still running then cannot undo the
settled flip. A write that has not flipped is timed to the end of its run, past the window. A run that
stops before the pulse ends without that decisive flip is an error.

A write whose transient loses its timestep before its stop condition, or before its second time point,
runs again with Gear integration in place of the trapezoidal rule, and a write that loses it with both
is an error that names the write. Only the retry changes the method, so every write that keeps its
step runs as before.

Searches
--------

Each stress searches the point at which the write still fails without assist by the end of T_WL.

+-------------+-------------------------------------------+------------+---------------------------+
| stress      | searched                                  | resolution | seed                      |
+=============+===========================================+============+===========================+
| word line   | the highest word line level that fails    | 5 mV       | static trip less 5 mV     |
+-------------+-------------------------------------------+------------+---------------------------+
| pass gate   | the smallest delvto rise of the driven    | 10 mV      | VWL less the static trip, |
|             | side's pass gate that fails at VWL        |            | over the trip's rise per  |
|             |                                           |            | volt of delvto, less      |
|             |                                           |            | 10 mV                     |
+-------------+-------------------------------------------+------------+---------------------------+

The static trip is the word line level at which the old low node of the cell has risen by a fifth of
VDD while the word line supply ramps at 9 mV/ns with the write held steady and the floating bit line
held at VDD. A DC sweep would be the plain choice, but the bistable cell settles in either state at its
first point. The trip's rise per volt of delvto comes from a second ramp of data 0 with its pass gate
200 mV weaker, and serves data 1 as well. From the seed, transients step one resolution at a time until
the outcome changes. The seed offsets were read off the schematic at tt -40 C, where both searches
then take two transients. A cell that still fails at VDD is judged there, so a sample that already
fails at VWL gives a negative boundary. A search that finds no failing point is an error, and so is a
failing point whose write flipped.

write
-----

A run writes 0 and 1 at VWL with the detector working, each with the neighbours discharging and again
with them holding, then for each data value searches both stresses and runs the failing write again
with the detector. The searches and the four rescues run with the neighbours holding, where a
neighbour cannot help the detector. The rescues and the four nominal writes run to the fall of the
controls, for the figures below. A write that fails is a figure and never an error. A run has no value
only when ngspice fails, a search finds no failing point or a failing write did not fail.

+---------------------+-----------------------------------------------------------------------------+
| figure              | meaning                                                                     |
+=====================+=============================================================================+
| time_ns             | the slowest flip of the four nominal and the four assisted writes, from the |
|                     | word line's input edge; a write that did not flip counts with the time to   |
|                     | the end of its run, more than 5 ns                                          |
+---------------------+-----------------------------------------------------------------------------+
| nbl_level_mv        | the driven bit line's lowest level in the assisted writes, the one nearest  |
|                     | to or furthest beyond either edge of the nbl_level window, as measured      |
|                     | whether the assist fired or not                                             |
+---------------------+-----------------------------------------------------------------------------+
| vddh_peak_v         | the highest VDDH of all writes with the detector, over the whole time that  |
|                     | ODEN is high, so that a peak before the word line rises counts; with the    |
|                     | VDDH well attached, of the two nominal writes run again without it          |
+---------------------+-----------------------------------------------------------------------------+
| assist_delay_ns     | the latest NEGEN_B fall of the assisted writes, from the word line's input; |
|                     | a detector that stayed quiet counts with the time to the end of the run     |
+---------------------+-----------------------------------------------------------------------------+
| assist_width_ns     | the shortest assist of the four assisted writes, from NEGEN_B's fall to the |
|                     | last time NVSS comes back over -10 mV before the controls fall, 0 for a     |
|                     | detector that stayed quiet; a note gives each write's                       |
+---------------------+-----------------------------------------------------------------------------+
| quiet, late         | assisted writes whose detector stayed quiet, and whose detector fired but   |
|                     | whose cell had not flipped by the end of T_WL                               |
+---------------------+-----------------------------------------------------------------------------+
| separation_mv       | the floating sense node at SEL's fall in the nominal write, the lower of    |
|                     | its two neighbour states, less in the rescued word line stress, the smaller |
|                     | of the two data values                                                      |
+---------------------+-----------------------------------------------------------------------------+
| boundary_mv         | VWL less the failing word line level, the smaller of the two data values    |
+---------------------+-----------------------------------------------------------------------------+
| pass_gate_stress_mv | the smaller failing delvto rise of the two data values                      |
+---------------------+-----------------------------------------------------------------------------+
| false_assist        | how many of the four nominal writes fired the detector                      |
+---------------------+-----------------------------------------------------------------------------+
| transients          | the analyses of the run, ramps included                                     |
+---------------------+-----------------------------------------------------------------------------+
| cut_level_mv,       | at tt -40 C alone, the guard of mc_write's reduced slice: the largest       |
| cut_flip_ps,        | differences of the driven bit line's lowest level and of the flip time      |
| cut_outcomes        | between the whole and the reduced slice, and how many flip or fire outcomes |
|                     | differ, over both rescued pass-gate writes                                  |
+---------------------+-----------------------------------------------------------------------------+

At tt -40 C the write bench runs its two rescued pass-gate writes again on the reduced slice after all
its other runs, at the stresses that it found on the whole slice. A flip that only one of the two
slices made counts as an outcome and not as a time. The stretch rows cut_level, cut_flip and
cut_outcomes of ``signoff/nbl_slice.toml`` print the three figures, and three ``[[goal]]`` entries
bound them at 3 mV, 20 ps and 0. A goal that fails fails the run whatever the pending list holds, so a
cut that no longer holds stops CI (design review U4). They are stretch rows because signoff judges a
row on the extracted netlist first, and a binding row of the project's own would fail its parent item
for the slice's missing layout with no pending row allowed to stand for it. When the layout exists,
the goals must be given the extracted figures.

The guard is weak. At tt -40 C without mismatch the first cut, which left the 45 cells out whole, gave
0.36 mV and 2.9 ps in ``signoff sim signoff/nbl_slice.toml write --corner tt --schematic`` of
2026-12-22, well inside the bounds, and failed only under mismatch (mc_write, below). The kept cut
gives about 1e-5 mV and 1e-6 ps there. A cut that changes the slice's physics at one corner is caught,
one that shows only in some mismatch samples needs the sample-by-sample comparison again.

mc_write
--------

A sample writes 0 and 1 at VWL with the detector working and the neighbours discharging, where a false
assist is likeliest. A write that fired the detector is run again without it, to learn whether the
cell needed the assist. The sample then searches the pass-gate stress for both data values and runs
each failing write with the detector, with the neighbours holding. Every run of a sample stops once
its outcome is decided.

+-----------------+----------------------------------------------------------------------------------+
| figure          | meaning                                                                          |
+=================+==================================================================================+
| missed          | 1 when a write failed without assist and the same write with the detector        |
|                 | working did not flip the cell within T_WL                                        |
+-----------------+----------------------------------------------------------------------------------+
| quiet, late     | the missed writes whose detector stayed quiet, and those whose detector fired    |
|                 | too late                                                                         |
+-----------------+----------------------------------------------------------------------------------+
| assisted        | the share of the sample's two writes at VWL that fired the detector, 0, 0.5 or   |
|                 | 1; its mean over samples, the assist_rate stretch row, is the rate per write     |
+-----------------+----------------------------------------------------------------------------------+
| unassisted_fail | 1 when a write at VWL failed without assist                                      |
+-----------------+----------------------------------------------------------------------------------+
| band            | the assisted writes that flipped within 20 ps of the end of T_WL, which count as |
|                 | late                                                                             |
+-----------------+----------------------------------------------------------------------------------+
| boundary_mv     | static here, VWL less the static trip of the worse data value; the bench prints  |
|                 | a line that says so                                                              |
+-----------------+----------------------------------------------------------------------------------+

A write at VWL that flips without the assist but not with it is an error, because the bench has no
figure for a detector that breaks a good write.

mc_write runs the reduced slice of ``nemprim.benches.reduced``. Its figures are outcomes of writes to
cell 0 of column 0, which the 45 cells of columns 1 to 3 in rows 1 to 15 cannot change through their
state, because they share neither column 0's bit lines nor word line 0. The reduced slice leaves out
the four inverter devices of each of those cells and holds its two storage nets at the checkerboard
level with bench sources. It keeps their pass gates, whose junctions and leakage load the
half-selected bit lines. Every other device and every parasitic element stays, the other 15 cells of
column 0 and the three half-selected cells of word line 0 among them. In the schematic, where a cell
is one instance of ``bitcell``, the reduced slice calls ``bitcell_gates``, a copy of the subcircuit
with its two pass gates alone. In an extracted netlist the inverter devices' lines are dropped. The log
names the 45 cut instances, and the write bench keeps the whole slice.

The bench finds the 45 cells by connectivity, in the schematic and in an extracted netlist alike. A
cell is two nets, each driven by an nmos and a pmos whose gates sit on the other, with six devices on
them, two of which are nmos pass gates on one word line to two bit lines. A netlist in which the
bench finds other than 45 such cells fails the run and names the cells it found.

The kit draws each device's mismatch in netlist order. mc_write therefore writes the slice with the
45 cells last and every other device in its order, for the whole and the reduced slice alike, so that
each kept device draws the same mismatch in both. tests/test_reduced.py reads the same delvto in both
for a pass gate of cell 0, a pull-down of row 15, MPDL and the generator's clamp at seed 7. The new
order changed the draw of every seed once, so a sample of a run before this change is not the same
sample after it.

An assisted write that flips within 20 ps of the end of T_WL counts as late, and band counts the
writes that fell there.

The cut was compared sample by sample with ``python -m nemprim.benches.cut_check`` on the 80 samples
that CI runs, the headers and netlists of ``signoff run signoff/nbl_slice.toml --only spec`` of
2026-12-22 20:53 UTC on commit 5e3801e, on the schematic. Each sample ran every write and search on the
whole and on the reduced slice, both in the new order, eight runs at once. A first cut left the 45
cells out whole. The half-selected bit lines then fell far faster, and the comparison failed: the
failing pass-gate stress moved by one 10 mV step in four samples, and at the same stress a slow rescued
write flipped up to 105 ps apart. Keeping the pass gates removed both.

+-----------------------------------------------+-------------------------+------------------------+
| figure                                        | cells left out whole    | pass gates kept        |
+===============================================+=========================+========================+
| samples whose figures differ (missed, quiet,  | 0                       | 0                      |
| late, band, assisted, unassisted_fail)        |                         |                        |
+-----------------------------------------------+-------------------------+------------------------+
| samples whose failing stress differs          | 4 (13, 23 and 39 at     | 0                      |
|                                               | -40 C, 37 at 85 C)      |                        |
+-----------------------------------------------+-------------------------+------------------------+
| largest flip difference, same stress          | 105 ps (sample 14 at    | 0.21 ps                |
|                                               | -40 C)                  |                        |
+-----------------------------------------------+-------------------------+------------------------+
| largest difference of a write's level         | 1.5 mV at the same      | 0.014 mV               |
|                                               | stress                  |                        |
+-----------------------------------------------+-------------------------+------------------------+
| largest difference of a static trip           | 4.0 mV                  | 4.0 mV                 |
+-----------------------------------------------+-------------------------+------------------------+
| mean sample, whole and reduced                | 24.8 s and 12.1 s       | 23.9 s and 14.6 s      |
+-----------------------------------------------+-------------------------+------------------------+

With the pass gates kept every write and search gave the same outcome, every write's level lay within
0.014 mV and every flip within 0.21 ps. The static trip is a listed miss: in 22 of the 80 samples it
moved by 3.2 to 4.0 mV, past the 3 mV tolerance, and no sample moved it by more than one ramp step.
The trip is read off a ramp of 9 mV/ns at a largest step of 0.5 ns, 4.5 mV of word line per step,
and the two slices take different steps. It enters only boundary_mv, which no row bounds, and the seed
of the pass-gate search, whose failing point was the same in all 80 samples. doc/cut_check.txt is the
comparison's report, sample by sample. The extracted slice is compared when its layout exists.

``make mc N=40`` runs what CI runs, tt at -40 and 85 C, through ``signoff sim`` and writes a short report
with the missed count and its quiet and late writes, the assist rate per write and the distribution
of boundary_mv. ``make mc N=500`` adds sf at -40 C and runs outside CI.

energy
------

A run, once per corner, measures the energy that the slice draws from its own supply over one whole
write cycle of TIMING, from the precharge release to the end of the precharge that follows, with the
drivers' supplies apart. It measures three writes of each data value: the nominal write at VWL with
the detector working, which stays quiet, the word line stress of the write bench (the same search)
rescued by the detector, and the nominal write at VWL on the always-on variant ``nbl_slice_always``,
whose trigger fires the same CC1 on every write when SEL rises. Each figure is the mean of the two
data values.

+-------------------+------------------------------------------------------------------------------+
| figure            | meaning                                                                      |
+===================+==============================================================================+
| write_good_fj     | the nominal write with the detector quiet                                    |
+-------------------+------------------------------------------------------------------------------+
| write_assisted_fj | the stressed write that the detector rescued                                 |
+-------------------+------------------------------------------------------------------------------+
| write_always_fj   | the nominal write of the always-on variant                                   |
+-------------------+------------------------------------------------------------------------------+
| write_ratio       | (0.86 write_good_fj + 0.14 write_assisted_fj) / write_always_fj, the mean    |
|                   | selective write at the highest assist rate that the assist_rate row allows   |
+-------------------+------------------------------------------------------------------------------+
| write_ratio_quiet | write_good_fj / write_always_fj, the ratio when no write needs the assist    |
+-------------------+------------------------------------------------------------------------------+

The ratios rest on three premises: the nominal write flips without firing the detector, the stressed
write fires it and is rescued, and the always-on write fires and flips. When one fails, the bench
prints no write_ratio and no write_ratio_quiet, names each failed premise on its error output, leaves
the three energies in a note and exits 1, so signoff counts the run as giving no value. A detector
that stops firing can then not make the write_energy row easier to meet.

The bench prints the kind of netlist that signoff gave it, ``note: netlist schematic`` or ``note:
netlist extracted``, read from the two lines that signoff heads the netlist with. The hand
calculations below choose their basis by it.

signoff hands a command bench the netlist of its own cell alone, and the write_energy row is about
nbl_slice. The always-on variant is therefore read from the composed netlist that ``make slice``
built in the same tree, and the bench prints a line that says so. It is its own cell in the
configuration, but its netlist stays the schematic even in a run on the extracted selective slice,
until the bench can be given both.

leakage
-------

A run, at every corner and both temperatures, gives idle_na, the mean current from the slice's supply
over the last nanosecond of a 5 ns run of the idle slice: every word line low, PCH_B low and
precharging, every other control low and the cells in a checkerboard. A plain operating point would
leave the cells at their metastable point, because ngspice holds ``.ic`` only for a transient's
operating point, so the cells are set by ``.ic`` and released. The run fails when a cell has left the
checkerboard at the end or the current still moves by more than 1 % over the last nanosecond.

sensing
-------

A run is one mismatch sample at tt, with the kit's statistical models, and reads all 64 cells in one
transient. Column 0 is forced to hold 0 and the other columns hold the checkerboard, so every stored
value is known, and the bench fails the run when a cell does not hold it as its row is read. The 16
rows are read in turn. Each read releases the precharge, raises the word line at VWL 0.5 ns later for
2.5 ns and turns the precharge on again for 1 ns. The 0.5 ns is the write cycle's word line delay. With
less, the read starts while PCH_B is still rising and coupling the floating bit lines up through the
precharge devices. The sense amplifier, the column mux and the assist stay off, so the bench reads
each column's bit line split directly and every cell sees the same load.

The split of a cell is the bit line on its high side less the one it discharges, against the time
since its word line's input edge, on a 5 ps grid. At each time the 64 splits give a mean mu and a
sigma. With a sense amplifier offset of 30 mV sigma, as in the paper's equation (2), the read fails
with the probability that the offset exceeds the split, and that probability reaches the 6 sigma
point when mu / sqrt(sigma^2 + (30 mV)^2) reaches 6. twl_ns is the first time at which it does. A
sample that never reaches it within the 2.5 ns window gives the window length, past the row's limit,
and says so. Like the energy bench, it prints the kind of netlist that signoff gave it.

+----------------+-------------------------------------------------------------------------------+
| figure         | meaning                                                                       |
+================+===============================================================================+
| twl_ns         | the word line time for a 6 sigma read, from the word line's input edge        |
+----------------+-------------------------------------------------------------------------------+
| split_mean_mv  | the splits' mean at twl_ns                                                    |
+----------------+-------------------------------------------------------------------------------+
| split_sigma_mv | the splits' sigma at twl_ns                                                   |
+----------------+-------------------------------------------------------------------------------+
| gaussian       | 0 when the 64 splits at twl_ns are clearly not Gaussian, a Jarque-Bera        |
|                | statistic above 13.8 (chi-square with two degrees of freedom at 0.001), else  |
|                | 1                                                                             |
+----------------+-------------------------------------------------------------------------------+

Three things make the figure kinder than a read through the sense amplifier. The selected column
carries the mux and the sense amplifier's input, which the bench leaves off: with COL0 selected, column
0's nominal twl went from 0.252 to 0.306 ns at a 10 ps step, in a probe run of 2026-12-22 that is not
committed. The word line drivers are kit devices with
their own mismatch, which moves a whole row's splits together, about as much as the cells' own spread
in the first sample. The 64 splits are therefore not independent. The Jarque-Bera test also misses a
symmetric pair of clusters, which it scores under 13.8. At the bench's 50 ps step the nominal twl_ns
lies 1.1 % under that of a 5 ps step, and 0.4 % under it in the first sample, in probe runs of the
same day.

Array pattern benches
---------------------

``array_checkerboard`` and ``array_march`` write and read the 16 by 16 array, the composed
``nbl_array`` netlist of four slices that share the word lines and controls, at transistor level. Both
are ``python -m nemprim.benches.array PATTERN`` and run once per corner. The word count comes from
``SIGNOFF_PATTERN_WORDS``, which the locked rows set to 16 in the short form that CI runs (tt at 27 C,
ss at -40 C, ff at 85 C) and to 64 in the release form (``make corners``, every corner at -40 and
85 C).

A word is one column of each slice in one row, and its bit b is D[b] and DOUT[b]. Addresses count the
columns fastest, so word (row, column) has address 4 row + column and the up order runs through a
row's columns before the next row. The short form tests the 16 words of rows 0, 1, 14 and 15. The
other rows hold a checkerboard, the level of each cell's BL-side storage node q being (row + physical
column) mod 2, where a cell's physical column is 4 slice + column.

+--------------------+---------------------------------------------------------+----------------+
| bench              | pattern                                                 | cycles         |
+====================+=========================================================+================+
| array_checkerboard | write the checkerboard, read it, write its inverse,     | 4 per word     |
|                    | read it, each in the up order                           |                |
+--------------------+---------------------------------------------------------+----------------+
| array_march        | MATS+ with a closing read: up(w0), up(r0, w1),          | 6 per word     |
|                    | down(r1, w0), up(r0)                                    |                |
+--------------------+---------------------------------------------------------+----------------+

``nemprim.benches.patterns`` holds the model of the addressing that gives each cycle's word and data,
each read's expected bits and the state that the pattern leaves in every cell. A word under test starts
in the inverse of its first write, so that every first write flips its cells, and a read expects what
the model holds. Every cell starts from its state by ``.ic``, and each output latch with DOUT low.

One transient runs every cycle of the pattern, one word per array cycle of 7.2 ns from
``TIMING.cycle``: the write bench's cycle from the precharge release to the end of the next precharge.
A write cycle is the write bench's with the detector working (PCH_B, COL, WREN and ODEN from 0.5 ns,
the word line from 1.0 to 6.0 ns, SEL from 1.4 to 5.6 ns), and D changes at the start of the cycle,
while the precharge is on. A read cycle releases the precharge and raises COL and the word line at the
same times, raises SAE at TIMING's amplifier time, 1.0 ns after the word line, and lowers it with the
controls at 6.1 ns. The bench reads DOUT[3:0] 50 ps before the end of each read cycle, when the latch
has held its value for over a nanosecond.

The array's inputs are driven as the write bench drives the slice, through two kit inverters from an
ideal source. Each data bit has the write bench's driver. The word lines and the other controls reach
all four slices, so their drivers are four times as wide, and every slice sees the drive it has in the
write bench. The word line drivers' last stage runs from the word line supply at VWL. The bench finds
every cell's storage nets by connectivity, as the far side of the pass gate whose gate is the cell's
word line and whose other side is its bit line, and names the bit lines and latches by their path in
the schematic. The extracted array will need its bit lines and DOUT latches labelled.

+--------------+-------------------------------------------------------------------------------+
| figure       | meaning                                                                       |
+==============+===============================================================================+
| errors       | read_errors plus state_errors, the row's figure                               |
+--------------+-------------------------------------------------------------------------------+
| read_errors  | DOUT bits that differ from the model's, a level further than a tenth of VDD   |
|              | from its rail counting as wrong                                               |
+--------------+-------------------------------------------------------------------------------+
| state_errors | cells of all 256 whose q or qb at the end of the run is not within a tenth of |
|              | VDD of the state that the pattern leaves, so a disturbed cell that is never   |
|              | read counts                                                                   |
+--------------+-------------------------------------------------------------------------------+
| split_min_mv | the smallest bit line split at SAE over all reads and bits, the selected      |
|              | column's bit line on the stored 1's side less the other, taken when SAE       |
|              | crosses half VDD                                                              |
+--------------+-------------------------------------------------------------------------------+

The log names the first failing read and the first failing cell. A run whose time axis stops short,
or that loses a DOUT sample or a final state, has no value and exits 1. The bench writes every DOUT
sample, final state and split to ``record.json`` in its folder. The test
``tests/test_patterns.py`` counts a planted wrong bit once in the DOUT samples of a march run, kept in
``tests/cases/array_dout``.

Both patterns write the same value into every bit of a word: the checkerboard because a slice is four
columns wide, so its bit b lands on a physical column of the same parity for every b, and the march by
its definition. A fault that swaps two data bits or two DOUT outputs between slices therefore passes
both benches.

The short form on the schematic, from ``signoff sim signoff/nbl_slice.toml array_checkerboard
array_march --schematic --at pattern_words=16`` at tt, and with ``--corner ss,ff`` at ss and ff, on
2026-12-23. The ss and ff runs shared the machine with eight other runs on its eight cores, so their
times are long. The 64-word runs are ``--at pattern_words=64`` at tt, the same day.

+--------+------+-------+--------------------+--------+--------------+-------------------+
| corner | temp | words | bench              | errors | split_min_mv | ngspice time (s)  |
|        | (C)  |       |                    |        |              |                   |
+========+======+=======+====================+========+==============+===================+
| tt     | 27   | 16    | array_checkerboard | 0      | 898.2        | 388               |
+--------+------+-------+--------------------+--------+--------------+-------------------+
| tt     | 27   | 16    | array_march        | 0      | 898.2        | 536               |
+--------+------+-------+--------------------+--------+--------------+-------------------+
| ss     | -40  | 16    | array_checkerboard | 0      | 780.0        | 526               |
+--------+------+-------+--------------------+--------+--------------+-------------------+
| ss     | -40  | 16    | array_march        | 0      | 780.0        | 689               |
+--------+------+-------+--------------------+--------+--------------+-------------------+
| ff     | 85   | 16    | array_checkerboard | 0      | 918.2        | 538               |
+--------+------+-------+--------------------+--------+--------------+-------------------+
| ff     | 85   | 16    | array_march        | 0      | 918.7        | 691               |
+--------+------+-------+--------------------+--------+--------------+-------------------+
| tt     | 27   | 64    | array_checkerboard | 0      | 898.2        | 1688              |
+--------+------+-------+--------------------+--------+--------------+-------------------+
| tt     | 27   | 64    | array_march        | 0      | 898.2        | 2350              |
+--------+------+-------+--------------------+--------+--------------+-------------------+

Every read and every final state was right. The split at SAE is nearly the whole supply: on the
schematic a bit line carries only the junctions of its 16 cells, its precharge and its mux, and the
cell discharges it within half a nanosecond of the word line, well before SAE at 1.0 ns. The
precharge release couples both bit lines 50 to 80 mV above VDD first. The split will shrink with the
extracted array's wiring, which is where the sensing bench's figure (twl_ns) matters.

Simulator settings
~~~~~~~~~~~~~~~~~~

The bench runs KLU with a 200 ps maximum step and ngspice's default tolerances. In probe runs of
eight cycles at tt 27 C, not committed and made while each shared input still had four drivers, a
500 ps or 1 ns step, a relative tolerance of 2e-3 or 3e-3, trtol = 20, the Gear method or a different
first step changed the run time by less than 10 %, and a 20 ps step took 2.5 times as long. A cycle
holds about 100 time points, most of them set by the control edges, where ngspice cuts its step to a
tenth of the gap to the next breakpoint. Each point takes about four Newton iterations of the 2,324
PSP devices of the array and the 116 of its drivers.

The settings were set against reference runs with a 25 ps maximum step and default tolerances on the
same headers and netlists, the ss -40 C and ff 85 C runs above. A reference run is
``python -m nemprim.benches.array PATTERN --reference`` with the run's ``SIGNOFF_*`` files, and
``python -m nemprim.benches.array_compare CHOSEN/record.json REFERENCE/record.json`` compares the two.
The reference runs of 2026-12-23 took 895 to 1311 s of ngspice, on a shared machine.

+--------+--------------------+---------------+----------------+----------------------------+
| corner | bench              | DOUT bits     | final states   | largest split difference   |
|        |                    | that differ   | that differ    | at SAE                     |
+========+====================+===============+================+============================+
| ss -40 | array_checkerboard | 0 of 128      | 0 of 256       | 0.35 % (780.9 against      |
|        |                    |               |                | 783.6 mV)                  |
+--------+--------------------+---------------+----------------+----------------------------+
| ff 85  | array_checkerboard | 0 of 128      | 0 of 256       | 0.99 % (920.8 against      |
|        |                    |               |                | 930.0 mV)                  |
+--------+--------------------+---------------+----------------+----------------------------+
| ss -40 | array_march        | 0 of 192      | 0 of 256       | 0.35 % (780.9 against      |
|        |                    |               |                | 783.6 mV)                  |
+--------+--------------------+---------------+----------------+----------------------------+
| ff 85  | array_march        | 0 of 192      | 0 of 256       | 0.99 % (923.0 against      |
|        |                    |               |                | 932.2 mV)                  |
+--------+--------------------+---------------+----------------+----------------------------+

The settings hold, with every split within 1 % where 10 % is allowed. The comparison says little about
the read's timing while the split is nearly the whole supply, and it is to be made again on the
extracted array.

The reference was meant to run at 20 ps, and every 20 ps run failed. ngspice lost its timestep at a
control edge between 131.6 and 151.7 ns into each of the four runs, naming the word line supply's
branch, with ngspice's default sparse solver and again with KLU. With Gear integration the four runs
stopped at 131.6 and 135.6 ns. In probes of the checkerboard's first 20 cycles at ss -40 C the stop
at 131.6 ns came back with itl4 = 50, with minbreak = 1e-15, with abstol = 1e-11 and with a supply of
its own for each word line driver, where ngspice named the supply of the idle WL15. Gear integration
and a 25 ps step ran through those 20 cycles, and a run of eight cycles that ends at 57.6 ns ran
through at 20 ps. Every failing run stopped past 119 ns, beyond which a double holds the time in
steps of 2.6e-23 s, about an eighth of ngspice's smallest step at a 20 ps maximum step (2e-22 s). No
probe showed that this is the cause. The probes ran from scripts that are not committed, and their
logs are not kept.

Comparison with the earlier benches
-----------------------------------

The earlier benches ran each transient and ramp as its own ngspice process, started the transients
with ``uic`` from partial initial conditions and stopped no run early. Both versions ran on the same
schematic netlists and signoff headers: the earlier ones in ``signoff sim`` of commit 93f8f89 (write at
tt and ss, mc_write on samples 1 to 10 at tt -40 C), the new ones through ``Slice`` on those runs'
headers and netlists. Each write of the earlier runs was judged again from its waveform file with
``nemprim.measure.write`` and set beside the new write of the same data value, level, mode and stress.

Every write that both versions ran has the same outcome, flipped or not and fired or not, in both
write runs and all ten samples, and every search lands on the same failing point. The new searches
skip one to three of the earlier transients per sample because their seeds are closer.

+------------------+--------------------+--------------------+-------------------+-----------------+
| figure           | tt -40 C, earlier  | tt -40 C, new      | ss -40 C, earlier | ss -40 C, new   |
+==================+====================+====================+===================+=================+
| time_ns          | 2.4883             | 2.4496 (-1.6 %)    | 3.8184            | 3.6627 (-4.1 %) |
+------------------+--------------------+--------------------+-------------------+-----------------+
| nbl_level_mv     | -217.13            | -217.06            | -226.16           | -227.10         |
+------------------+--------------------+--------------------+-------------------+-----------------+
| vddh_peak_v      | 1.3930             | 1.3968 (+3.8 mV)   | 1.3958            | 1.4069 (+11 mV) |
+------------------+--------------------+--------------------+-------------------+-----------------+
| assist_delay_ns  | 1.937              | 1.918              | 2.947             | 2.829           |
+------------------+--------------------+--------------------+-------------------+-----------------+
| boundary_mv      | 185                | 185                | 135               | 135             |
+------------------+--------------------+--------------------+-------------------+-----------------+
| pass_gate        | 230                | 230                | 170               | 170             |
| _stress_mv       |                    |                    |                   |                 |
+------------------+--------------------+--------------------+-------------------+-----------------+

time_ns at ss -40 C and vddh_peak_v at both points lie outside the tolerances that the change was to
keep (2 % and 3 mV). The cause is the earlier start. With ``uic`` VDDH stood at 0.639 V at ss -40 C and
0.835 V at tt -40 C when ODEN rose, read from the earlier runs' waveform files, where the operating
point gives 0.900 V. The boost then ends higher, and the detector fires earlier. A second simulation
confirms it: the earlier deck of the assisted write of 1 at ss -40 C, run again without ``uic`` so that
its ``.ic`` holds only during the operating point, gives a flip at 3.661 ns, NEGEN_B at 2.804 ns and
VDDH at 1.4065 V, against 3.660 ns, 2.807 ns and 1.4069 V of the new bench. The new figures replace the
earlier ones, and the rows stay met with the margins below.

vddh_peak_v in this table is taken from ODEN's rise in both columns. The earlier write bench at tt and
ss -40 C, run again on 2026-12-22 with only that window changed (a probe run on the headers of the
signoff run of 14:14 UTC, not committed), gives the same 1.3930 and 1.3958 V, because at those corners
the peak comes after the word line rises.

Results on the schematic
------------------------

The mended detector (doc/study.rst, Mend at the real loads) ran in the ``.ci/run`` of abd4aaf, on
the schematic with both loads, from 18:51 UTC on a machine shared with other runs. Every condition
meets every row, and no nominal write fired.

+--------------------+----------------------------------+-----------------+--------------------+
| row                | worst figure                     | limit           | margin             |
+====================+==================================+=================+====================+
| nbl_level          | -204.5 mV at fs 85 C, -142.5 mV  | -250 to -100 mV | 42.5 mV            |
|                    | at sf -40 C                      |                 |                    |
+--------------------+----------------------------------+-----------------+--------------------+
| write_time         | 4.475 ns at ss_bcs -40 C         | 5 ns            | 0.525 ns           |
+--------------------+----------------------------------+-----------------+--------------------+
| vddh_peak          | 1.461 V at ss -40 C              | 1.5 V           | 39 mV              |
+--------------------+----------------------------------+-----------------+--------------------+
| false_assist       | 0 at all 14 conditions           | 0               | none fired         |
+--------------------+----------------------------------+-----------------+--------------------+
| missed_detection   | 0 in all 80 samples              | 0               | none missed        |
+--------------------+----------------------------------+-----------------+--------------------+
| missed_detection   | 0 in 39 of 40 samples at ss_bcs  | 0               | sample 11 stopped  |
| _corners           | -40 C                            |                 | (design review V8) |
+--------------------+----------------------------------+-----------------+--------------------+

The assist ran 0.88 to 1.74 ns and came 1.58 to 3.59 ns after the word line, the separation between
a good and a failing write was 190 to 265 mV, and the guard at tt and ss_bcs -40 C printed
differences under 1e-4 mV and 1e-4 ps with no differing outcome. The stretch row write_energy read
0.85 to 0.95 against its 0.81, since the held facing line draws a read current for the whole word line
pulse in both variants (write_good_fj 161 to 257 fJ). The table below is of a44caee, before the mend.

Made by ``make loads`` of 2026-12-23 11:20 UTC without loads, which runs the write bench as CI does, on
the schematic netlists, with each corner's own resistor and capacitor corner (ss and fs with wcs, ff and
sf with bcs) and the two crossings of the locked limits, ss_bcs and ff_wcs. The detector has CC0 of 8
units, CS of 2 and T_SEL of 2.5 ns, the choice of the detector study (doc/study.rst), and MN0 held by
the NOR of SEL and O2, so that every assist runs its whole width.

+--------+------+---------+-----------+---------+--------+--------+--------+----------+--------+---------+
| corner | temp | time_ns | nbl_level | vddh    | assist | assist | separ- | boundary | pass   | quiet,  |
|        | (C)  |         | _mv       | _peak_v | _delay | _width | ation  | _mv      | gate   | late    |
|        |      |         |           |         | _ns    | _ns    | _mv    |          | _mv    |         |
+========+======+=========+===========+=========+========+========+========+==========+========+=========+
| tt     | -40  | 2.44    | -216      | 1.432   | 1.93   | 1.09   | 407    | 185      | 230    | 0, 0    |
+--------+------+---------+-----------+---------+--------+--------+--------+----------+--------+---------+
| tt     | 85   | 2.29    | -217      | 1.412   | 1.95   | 1.35   | 304    | 245      | 300    | 0, 0    |
+--------+------+---------+-----------+---------+--------+--------+--------+----------+--------+---------+
| ss     | -40  | 3.55    | -228      | 1.446   | 2.73   | 1.45   | 298    | 135      | 170    | 0, 0    |
+--------+------+---------+-----------+---------+--------+--------+--------+----------+--------+---------+
| ss     | 85   | 3.03    | -229      | 1.437   | 2.41   | 1.73   | 311    | 195      | 240    | 0, 0    |
+--------+------+---------+-----------+---------+--------+--------+--------+----------+--------+---------+
| ff     | -40  | 1.90    | -186      | 1.423   | 1.53   | 0.87   | 400    | 230      | 290    | 0, 0    |
+--------+------+---------+-----------+---------+--------+--------+--------+----------+--------+---------+
| ff     | 85   | 1.85    | -204      | 1.405   | 1.46   | 1.07   | 346    | 295      | 350    | 0, 0    |
+--------+------+---------+-----------+---------+--------+--------+--------+----------+--------+---------+
| fs     | -40  | 2.69    | -230      | 1.445   | 2.73   | 1.14   | 319    | 230      | 290    | 0, 0    |
+--------+------+---------+-----------+---------+--------+--------+--------+----------+--------+---------+
| fs     | 85   | 2.78    | -224      | 1.422   | 2.34   | 1.40   | 369    | 300      | 360    | 0, 0    |
+--------+------+---------+-----------+---------+--------+--------+--------+----------+--------+---------+
| sf     | -40  | 2.58    | -186      | 1.414   | 1.99   | 1.09   | 420    | 135      | 170    | 0, 0    |
+--------+------+---------+-----------+---------+--------+--------+--------+----------+--------+---------+
| sf     | 85   | 2.36    | -196      | 1.393   | 1.84   | 1.32   | 374    | 195      | 240    | 0, 0    |
+--------+------+---------+-----------+---------+--------+--------+--------+----------+--------+---------+
| ss_bcs | -40  | 3.87    | -198      | 1.418   | 3.04   | 1.45   | 304    | 135      | 170    | 0, 0    |
+--------+------+---------+-----------+---------+--------+--------+--------+----------+--------+---------+
| ss_bcs | 85   | 3.23    | -200      | 1.410   | 2.62   | 1.72   | 329    | 195      | 240    | 0, 0    |
+--------+------+---------+-----------+---------+--------+--------+--------+----------+--------+---------+
| ff_wcs | -40  | 1.83    | -220      | 1.449   | 1.45   | 0.88   | 382    | 230      | 290    | 0, 0    |
+--------+------+---------+-----------+---------+--------+--------+--------+----------+--------+---------+
| ff_wcs | 85   | 1.76    | -216      | 1.426   | 1.38   | 1.08   | 334    | 295      | 350    | 0, 0    |
+--------+------+---------+-----------+---------+--------+--------+--------+----------+--------+---------+

No nominal write fired the detector in either neighbour state (false_assist 0 everywhere), and every
stressed write of both data values was detected and flipped within T_WL at every condition. The assist
ran 0.87 to 1.73 ns, longest at ss at 85 C, where the generator's four slow inverters are slowest.
Against the CI run of 091248e, whose detector let SEL's close reset OUT and whose writes kept the
checkerboard, the level moved by at most 9 mV (sf -40 C), the write time by at most 0.08 ns and the
VDDH peak by at most 9 mV (ff_wcs -40 C), where the peak comes in the ringing of the boost edge
described below. Every condition
meets every row.

+--------------------+----------------------------------+-----------------+--------------------+
| row                | worst figure                     | limit           | margin             |
+====================+==================================+=================+====================+
| nbl_level          | -229.5 mV at fs -40 C            | -250 to -100 mV | 20.5 mV            |
+--------------------+----------------------------------+-----------------+--------------------+
| write_time         | 3.870 ns at ss_bcs -40 C         | 5 ns            | 1.13 ns            |
+--------------------+----------------------------------+-----------------+--------------------+
| vddh_peak          | 1.449 V at ff_wcs -40 C          | 1.5 V           | 51 mV              |
+--------------------+----------------------------------+-----------------+--------------------+
| missed_detection   | 0 in all 80 samples              | 0               | none missed        |
+--------------------+----------------------------------+-----------------+--------------------+
| missed_detection   | 2 of 40 samples (14 and 34, both | 0               | unmet, on          |
| _corners           | quiet) at ss_bcs -40 C           |                 | signoff/pending    |
+--------------------+----------------------------------+-----------------+--------------------+

VDDH peaks before the word line rises at ff and ff_wcs, where the boost drive's edge is fastest, and
after it at the other corners. At those two corners the bench's 50 ps step lets the trapezoidal rule
ring on the boost edge, and the peak reads high. The nominal write of 1, run again on the same headers
at 10 ps and 2 ps steps (a probe script, not committed), peaks at 1.3799 V at ff -40 C and 1.4019 V
at ff_wcs -40 C against the bench's 1.3875 and 1.4118 V, and at 1.4077 V at fs -40 C against 1.4080 V.
The error is on the safe side of the row, and tests/test_vddh_peak.py holds it under 15 mV at
ff -40 C. With the step settled the worst peak is 1.408 V at fs -40 C, a margin of 92 mV. The 1.3974 V
that the earlier bench gave at ff -40 C is the same ringing, larger there: its boost drive overshot to
0.93 V at 0.96 ns, with and without ``uic``. These probe figures were made with CS of 3 units. In the
run above the worst peak is 1.449 V at ff_wcs -40 C, in that ringing, and 1.446 V at ss -40 C, where
the peak comes after the word line rises.

In the 80 samples of tt at -40 and 85 C of the same make loads run, without loads, no write at VWL
failed without assist and the detector fired on none, so the assist rate was 0 per write at both
temperatures. The static boundary_mv ran from 99.3 to 220.6 mV (mean 171.5) at -40 C and from 162.3 to
283.5 mV (mean 234.4) at 85 C. A sample took 11.2 analyses on average at both temperatures. At ss_bcs
-40 C, the short form of missed_detection_corners, samples 14 and 34 of the 40 missed, each with the
detector quiet on one of its two pass-gate rescues, as in the detector study's draw.

Loads
-----

The schematic lacks two loads that the drawn slice will carry, and both move the detector (design
review V1 and V3). ``nemprim.benches.loads`` attaches them to the write and mc_write benches, the array
benches (the coupling alone) and the study's slices. signoff's parameters scale them: ``--at well=0``
or ``--at coupling=0`` on ``signoff sim``, read by the benches as SIGNOFF_WELL and SIGNOFF_COUPLING,
each a scale of 0 or more. Unset, both are on at their full value, so CI judges every row with them.
``make slice`` runs the extraction of bitcell_2x2 that the coupling is read from. Each run's log says
what it attached.

+----------+------------------------------------------------------------------------------------------+
| load     | what is attached                                                                         |
+==========+==========================================================================================+
| well     | a capacitor from VDDH to ground of the first plan's stated estimate, the VDDH well       |
|          | (7.90 fF) and its wiring (1.36 fF), 9.26 fF, in every run but the two nominal writes     |
|          | that the write bench runs again without it for vddh_peak_v, its worse case. The drawn    |
|          | detector carries 29.30 fF of well and 30.14 fF of wiring, with which the slice fails at  |
|          | ss -40 C (doc/sizing.rst, Drawn VDDH), so the estimate stays as the budget for the       |
|          | detector's next drawing. Magic extracts no n-well capacitance, so the extracted slice    |
|          | takes the well too                                                                       |
+----------+------------------------------------------------------------------------------------------+
| coupling | capacitors between bit lines, read at run time from signoff's extraction of bitcell_2x2  |
|          | (``signoff extract signoff/nbl_slice.toml bitcell_2x2``) and scaled from its two rows to |
|          | sixteen: the BLB0 to BLB1 figure between each pair of facing lines and the larger BL to  |
|          | BLB figure of its two columns within each column. On the bitcell of 375e81e these are    |
|          | 7.94 fF and 0.705 fF                                                                     |
+----------+------------------------------------------------------------------------------------------+

Odd columns are mirrored, so columns 0 and 1 face each other with BLB, 1 and 2 with BL, 2 and 3 with
BLB, and neighbouring slices with BL3 and BL0. The bitcell places BL and BLB symmetrically about its
centre, so every facing pair takes the tiling's BLB0 to BLB1 figure. In the array each slice's BL3
faces the next slice's BL0 and the outer edges face nothing. A slice bench closes the row on itself,
so that BL0 faces the slice's own BL3 as it would face the BL3 of a neighbouring slice holding the
same pattern. An extracted netlist carries its own coupling and gets none added.

``make loads`` runs ``python -m nemprim.study.loads``: the write bench at every corner of the locked
limits at -40 and 85 C and mc_write with its 40 samples at tt at -40 and 85 C and at ss_bcs at -40 C,
each with no load, the well, the coupling and both, through ``signoff sim`` on the schematic, six runs
at once. It writes ``build/loads/write.csv`` and ``mc_write.csv`` and the generated
``doc/loads/summary.txt``. The run of 2026-12-23 11:20 UTC, on the detector of a44caee before its mend, with the whole
assist, took 25 min and gave a value in every one of its 56 write runs and 480 samples:

+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| corner | temp | false_assist                      | separation_mv                     |
|        | (C)  +--------+--------+--------+--------+--------+--------+--------+--------+
|        |      | none   | well   | coupl. | both   | none   | well   | coupl. | both   |
+========+======+========+========+========+========+========+========+========+========+
| tt     | -40  | 0      | 0      | 2      | 2      | 407    | 419    | 17     | 32     |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| tt     | 85   | 0      | 0      | 2      | 2      | 304    | 304    | -86    | -91    |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ss     | -40  | 0      | 0      | 2      | 2      | 298    | 291    | -78    | -64    |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ss     | 85   | 0      | 0      | 2      | 2      | 311    | 321    | -97    | -83    |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ff     | -40  | 0      | 0      | 2      | 2      | 400    | 403    | -9     | -23    |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ff     | 85   | 0      | 0      | 2      | 2      | 346    | 332    | 10     | -14    |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| fs     | -40  | 0      | 0      | 2      | 2      | 319    | 338    | -73    | -27    |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| fs     | 85   | 0      | 0      | 2      | 2      | 369    | 372    | -86    | -74    |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| sf     | -40  | 0      | 0      | 2      | 2      | 420    | 428    | 31     | 38     |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| sf     | 85   | 0      | 0      | 2      | 2      | 374    | 356    | -6     | -29    |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ss_bcs | -40  | 0      | 0      | 2      | 2      | 304    | 293    | -63    | -57    |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ss_bcs | 85   | 0      | 0      | 2      | 2      | 329    | 329    | -82    | -71    |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ff_wcs | -40  | 0      | 0      | 2      | 2      | 382    | 378    | -54    | -68    |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ff_wcs | 85   | 0      | 0      | 2      | 4      | 334    | 328    | -11    | -37    |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+

+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| corner | temp | nbl_level_mv                      | time_ns                           |
|        | (C)  +--------+--------+--------+--------+--------+--------+--------+--------+
|        |      | none   | well   | coupl. | both   | none   | well   | coupl. | both   |
+========+======+========+========+========+========+========+========+========+========+
| tt     | -40  | -216   | -218   | -183   | -188   | 2.44   | 2.73   | 2.62   | 2.87   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| tt     | 85   | -217   | -220   | -190   | -190   | 2.29   | 2.32   | 2.42   | 2.39   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ss     | -40  | -228   | -228   | -193   | -193   | 3.55   | 4.22   | 3.64   | 4.40   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ss     | 85   | -229   | -230   | -199   | -199   | 3.03   | 3.34   | 3.06   | 3.41   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ff     | -40  | -186   | -191   | -160   | -161   | 1.90   | 1.95   | 2.17   | 2.12   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ff     | 85   | -204   | -194   | -163   | -158   | 1.85   | 1.76   | 1.98   | 1.87   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| fs     | -40  | -230   | -229   | -204   | -204   | 2.69   | 2.87   | 2.66   | 3.19   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| fs     | 85   | -224   | -226   | -205   | -203   | 2.78   | 2.66   | 2.38   | 2.48   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| sf     | -40  | -186   | -184   | -142   | -147   | 2.58   | 2.76   | 2.83   | 2.95   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| sf     | 85   | -196   | -198   | -154   | -154   | 2.36   | 2.31   | 2.53   | 2.43   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ss_bcs | -40  | -198   | 8      | -157   | 8      | 3.87   | 5.15   | 4.01   | 5.15   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ss_bcs | 85   | -200   | -200   | -168   | -164   | 3.23   | 3.61   | 3.31   | 3.74   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ff_wcs | -40  | -220   | -224   | -200   | -201   | 1.83   | 1.84   | 2.01   | 1.96   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ff_wcs | 85   | -216   | -224   | -200   | -197   | 1.76   | 1.70   | 1.87   | 1.77   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+

+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| corner | temp | vddh_peak_v                       | assist_width_ns                   |
|        | (C)  +--------+--------+--------+--------+--------+--------+--------+--------+
|        |      | none   | well   | coupl. | both   | none   | well   | coupl. | both   |
+========+======+========+========+========+========+========+========+========+========+
| tt     | -40  | 1.432  | 1.432  | 1.429  | 1.429  | 1.09   | 1.10   | 1.10   | 1.10   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| tt     | 85   | 1.412  | 1.412  | 1.408  | 1.408  | 1.35   | 1.34   | 1.35   | 1.35   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ss     | -40  | 1.446  | 1.444  | 1.444  | 1.441  | 1.45   | 1.45   | 1.45   | 1.45   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ss     | 85   | 1.437  | 1.436  | 1.432  | 1.431  | 1.73   | 1.73   | 1.73   | 1.73   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ff     | -40  | 1.423  | 1.423  | 1.418  | 1.418  | 0.87   | 0.88   | 0.88   | 0.87   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ff     | 85   | 1.405  | 1.405  | 1.400  | 1.400  | 1.07   | 1.07   | 1.08   | 1.08   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| fs     | -40  | 1.445  | 1.445  | 1.444  | 1.444  | 1.14   | 1.14   | 1.14   | 1.13   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| fs     | 85   | 1.422  | 1.422  | 1.424  | 1.424  | 1.40   | 1.40   | 1.39   | 1.39   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| sf     | -40  | 1.414  | 1.414  | 1.408  | 1.408  | 1.09   | 1.09   | 1.09   | 1.10   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| sf     | 85   | 1.393  | 1.393  | 1.389  | 1.389  | 1.32   | 1.32   | 1.32   | 1.32   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ss_bcs | -40  | 1.418  | 1.416  | 1.415  | 1.413  | 1.45   | 0.00   | 1.44   | 0.00   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ss_bcs | 85   | 1.410  | 1.409  | 1.405  | 1.405  | 1.72   | 1.72   | 1.73   | 1.72   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ff_wcs | -40  | 1.449  | 1.449  | 1.442  | 1.442  | 0.88   | 0.88   | 0.89   | 0.88   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+
| ff_wcs | 85   | 1.426  | 1.426  | 1.421  | 1.421  | 1.08   | 1.08   | 1.08   | 1.08   |
+--------+------+--------+--------+--------+--------+--------+--------+--------+--------+

+--------+------+----------+---------+--------+-------+------+-------------+
| corner | temp | loads    | samples | missed | quiet | late | assist rate |
|        | (C)  |          |         |        |       |      | per write   |
+========+======+==========+=========+========+=======+======+=============+
| tt     | -40  | none     | 40      | 0      | 0     | 0    | 0           |
+--------+------+----------+---------+--------+-------+------+-------------+
| tt     | -40  | well     | 40      | 0      | 0     | 0    | 0           |
+--------+------+----------+---------+--------+-------+------+-------------+
| tt     | -40  | coupling | 40      | 0      | 0     | 0    | 1           |
+--------+------+----------+---------+--------+-------+------+-------------+
| tt     | -40  | both     | 40      | 0      | 0     | 0    | 1           |
+--------+------+----------+---------+--------+-------+------+-------------+
| tt     | 85   | none     | 40      | 0      | 0     | 0    | 0           |
+--------+------+----------+---------+--------+-------+------+-------------+
| tt     | 85   | well     | 40      | 0      | 0     | 0    | 0.0375      |
+--------+------+----------+---------+--------+-------+------+-------------+
| tt     | 85   | coupling | 40      | 0      | 0     | 0    | 1           |
+--------+------+----------+---------+--------+-------+------+-------------+
| tt     | 85   | both     | 40      | 0      | 0     | 0    | 1           |
+--------+------+----------+---------+--------+-------+------+-------------+
| ss_bcs | -40  | none     | 40      | 2      | 2     | 0    | 0           |
+--------+------+----------+---------+--------+-------+------+-------------+
| ss_bcs | -40  | well     | 40      | 1      | 1     | 0    | 0           |
+--------+------+----------+---------+--------+-------+------+-------------+
| ss_bcs | -40  | coupling | 40      | 1      | 1     | 0    | 0.9875      |
+--------+------+----------+---------+--------+-------+------+-------------+
| ss_bcs | -40  | both     | 40      | 0      | 0     | 0    | 0.9875      |
+--------+------+----------+---------+--------+-------+------+-------------+

The coupling fires the detector on every nominal write with the neighbours discharging, at all 14
conditions, with the well or without. The facing line falls by most of VDD within the window and
pulls the floating line and its sense node down by a few hundred mV, and the clamp holds VDDH only one
MPD threshold above VDD, so MPD conducts on that droop as on a failing cell's. The separation between
a good write and a failing one falls from 291 to 428 mV to between -97 and +38 mV: a good write with a
discharging neighbour now leaves its sense node lower than a failing write with a holding one. At
ff_wcs 85 C with both loads the writes with the neighbours holding fired too (false_assist 4). The
assist rate in mc_write goes from 0 to 0.99 or 1 per write. The coupling also makes the level less
negative by 16 to 44 mV, the least -142.5 mV at sf -40 C, still inside the window.

The well makes the boost slower where the clamp cannot settle VDDH within the window. At ss_bcs
-40 C the detector stayed quiet on both word line stresses, so the driven bit line reached only
+7.5 mV and the write ran past T_WL, which misses nbl_level and write_time there. Elsewhere it delays
the assist by up to 0.64 ns (ss -40 C) and meets every row. mc_write runs the pass-gate stress alone,
where the well left one of the 40 samples at ss_bcs -40 C quiet, sample 14, against two without it.
At tt 85 C it fired the detector on 3 of the 80 good writes at VWL, none of which failed without the
assist, an assist rate of 0.0375 per write where the nominal write bench sees no false assist. A larger
VDDH capacitance holds more charge to lift OUT once MPD conducts, so a small droop is enough there.
VDDH peaks are read without the well and do not change. The assist runs its whole width in every
loaded run that fired, 0.87 to 1.73 ns.

With both loads that design missed nbl_level and write_time at ss_bcs -40 C and fired on good writes
at every condition, which also took the assist rate to 1 per write against the stretch row's 0.14.
The mend of doc/study.rst (Mend at the real loads) answers both, and CI now runs every row with the
loads. ``make loads`` has not run on the mended design.

An earlier probe of 375e81e with half this coupling saw the write bench exit at ss_bcs 85 C with "the
run has fewer than two time points" on the unassisted write of 1 at a word line of 0.64 V. It did not
come back: that write at 0.63 to 0.65 V, with half the coupling with and without the closing pair,
ran to a figure on 375e81e and on this commit, and ``signoff sim`` of the write bench at ss_bcs 85 C
with half the coupling gave figures with and without the well. A write that loses its timestep before
its second time point now runs again with Gear integration, and an error names the write when both
methods lose it (tests/test_slice_bench.py). No case reproduces the exit, so no test holds it.

Energy, leakage and sensing
---------------------------

The energy figures are from ``signoff run signoff/nbl_slice.toml`` in ``.ci/run`` of 091248e, with
CS of 2 units and T_SEL of 2.5 ns, and the leakage and sensing figures from ``signoff run
signoff/nbl_slice.toml`` of 2026-12-22 15:36 UTC, all on the schematic netlists. The run of 091248e
gave the same worst leakage and word line time. All three rows
are stretch rows, printed and gating nothing.

+--------+------+---------------+-------------------+-----------------+-------------+-------------------+
| corner | temp | write_good_fj | write_assisted_fj | write_always_fj | write_ratio | write_ratio_quiet |
|        | (C)  |               |                   |                 |             |                   |
+========+======+===============+===================+=================+=============+===================+
| tt     | 27   | 92.9          | 205.3             | 139.2           | 0.780       | 0.667             |
+--------+------+---------------+-------------------+-----------------+-------------+-------------------+
| ss     | -40  | 85.1          | 205.0             | 136.8           | 0.745       | 0.622             |
+--------+------+---------------+-------------------+-----------------+-------------+-------------------+
| ff     | 85   | 100.3         | 217.2             | 145.9           | 0.799       | 0.687             |
+--------+------+---------------+-------------------+-----------------+-------------+-------------------+
| fs     | 85   | 100.6         | 215.3             | 142.5           | 0.819       | 0.706             |
+--------+------+---------------+-------------------+-----------------+-------------+-------------------+
| sf     | -40  | 88.9          | 206.2             | 136.8           | 0.770       | 0.650             |
+--------+------+---------------+-------------------+-----------------+-------------+-------------------+
| ss_bcs | -40  | 83.7          | 201.4             | 134.8           | 0.743       | 0.621             |
+--------+------+---------------+-------------------+-----------------+-------------+-------------------+
| ff_wcs | 85   | 106.2         | 223.9             | 148.2           | 0.828       | 0.717             |
+--------+------+---------------+-------------------+-----------------+-------------+-------------------+

write_ratio meets the row's 0.81 at five of the seven corners and misses it at fs (0.819) and ff_wcs
(0.828), where the nominal write costs most against the always-on one. The ratio assumes the highest
assist rate that the assist_rate row allows. The 80 samples of mc_write gave a rate of 0, where the
ratio is write_ratio_quiet, 0.62 to 0.72. A rescued write costs about twice a nominal one, because the
detector's boost and the generator both work in it and the stressed word line lengthens the write.
At ss_bcs, where the detector stayed quiet before the detector study and the bench gave no ratio, it
now gives 0.743.

+--------+--------------------+-------------------+
| corner | idle_na at -40 C   | idle_na at 85 C   |
+========+====================+===================+
| tt     | 0.286              | 25.6              |
+--------+--------------------+-------------------+
| ss     | 0.074              | 2.42              |
+--------+--------------------+-------------------+
| ff     | 1.45               | 175.8             |
+--------+--------------------+-------------------+
| fs     | 0.364              | 39.3              |
+--------+--------------------+-------------------+
| sf     | 0.386              | 36.1              |
+--------+--------------------+-------------------+
| ss_bcs | 0.074              | 2.42              |
+--------+--------------------+-------------------+
| ff_wcs | 1.45               | 175.8             |
+--------+--------------------+-------------------+

idle_leakage meets its 100 nA at every condition but ff at 85 C, in both passive corners, with
175.8 nA. In ``.ci/run`` of 90f38e6, with the detector's HOLD gate and OUT clear, every figure rose by
at most 1.2 %, ff 85 C to 176.2 nA. The passives do not move it. By the hand calculation below, at tt 85 C the 64 cells carry
about two fifths of the idle current, and the detector, the generator and the column muxes most of
the rest.

+--------+--------+---------------+----------------+----------+
| sample | twl_ns | split_mean_mv | split_sigma_mv | gaussian |
+========+========+===============+================+==========+
| 1      | 0.300  | 343.8         | 48.8           | 1        |
+--------+--------+---------------+----------------+----------+
| 2      | 0.306  | 355.4         | 51.1           | 1        |
+--------+--------+---------------+----------------+----------+
| 3      | 0.301  | 338.7         | 47.8           | 1        |
+--------+--------+---------------+----------------+----------+
| 4      | 0.311  | 387.8         | 57.3           | 1        |
+--------+--------+---------------+----------------+----------+

wordline_time is met in all four samples, the slowest 0.311 ns against 1.0 ns. About 0.2 ns of it
is the word line driver's delay from its input edge.

Faults
------

Both faults of these rows ran in ``.ci/run`` of 90f38e6, with the whole assist, and both runs
finished. ``make test`` fails
when a planted fault's run timed out or broke off (``python -m nemprim.checks.fault_runs``), pending
row or not, so that a listed miss always rests on a finished run.

+-------------------------+---------------------------------------------------------------------------+
| fault                   | outcome                                                                   |
+=========================+===========================================================================+
| generator_cap_halved    | caught by nbl_level/schematic: with three units of CC1 the level lay      |
|                         | above -100 mV at 6 of the 14 conditions, the highest -79.2 mV at sf -40 C |
+-------------------------+---------------------------------------------------------------------------+
| detector_pair_min_width | not caught, a listed miss on signoff/pending: with MPDL and MPDR at       |
|                         | 0.15 um none of the 80 samples missed, and the detector fired on 11 of    |
|                         | 80 writes at VWL at -40 C (0.138 per write) and on 61 of 80 at 85 C       |
|                         | (0.763), where the 2 um pair fired on none                                |
+-------------------------+---------------------------------------------------------------------------+

The narrow pair loads VDDH and the sense nodes less, so it fires earlier and more often, as design
review R4 expected. Its cost shows in the assist rate, a stretch row, and in energy, not in a missed
detection. The design is not changed to catch it.

Hand calculations
-----------------

``python -m nemprim.sizing.compare`` sets five bench figures against hand calculations, and ``make
test`` fails when a bench figure lies outside 1/1.5 to 1.5 times its hand figure, which catches a
factor of 2 and a swapped sign. tests/test_compare.py fails each of the five at half and 2.1 times its
hand figure.

Each hand figure is made on the basis of the run that it is set against. A schematic has no wiring, so
against a schematic run a hand figure takes the devices' capacitance alone. Against a run on an
extracted netlist it adds the sizing code's wiring estimates: the extracted bitcell's bit line wiring
times the 16 rows, four cell widths of the same wire for each of DL, NVSS and XL, and the 1.36 fF strap
on VDDH. The comparison reads the kind from each run. signoff's values.csv gives it in its netlist
column (``schematic``, or ``layout`` for an extracted run), and the energy and sensing benches print
it in their logs. A value of any other kind, two values of one kind, or a log that names no kind or
two fails the comparison.

+---------------+---------------------------------------------+---------------------------------------+
| figure        | basis on the schematic                      | added on an extracted netlist         |
+===============+=============================================+=======================================+
| nbl_level_mv  | the devices on BL0, DL, NVSS and the clamp  | bit line wiring, the DL and NVSS runs |
+---------------+---------------------------------------------+---------------------------------------+
| vddh_boost_v  | CC0, CS and the devices on VDDH             | the VDDH strap                        |
+---------------+---------------------------------------------+---------------------------------------+
| write_good_fj | the devices on the lines, the logic's gates | bit line wiring and the DL run; the   |
|               | and junctions, CC0, CS and VDDH's devices   | logic's wiring is not estimated       |
+---------------+---------------------------------------------+---------------------------------------+
| idle_na       | device currents, no capacitance             | nothing                               |
+---------------+---------------------------------------------+---------------------------------------+
| split_mean_mv | the devices on the floating BL0             | bit line wiring                       |
+---------------+---------------------------------------------+---------------------------------------+

The negative level is CC1 (six units of 2.15 fF from the MIM figures of the SG13G2 Process
Specification, section 2.12) sharing its charge with the driven bit line, DL, NVSS and the clamp of
the sizing code's load table. The boost is the rise of VDDH above VDD, VDD CC0 / (CC0 + CS +
C_devices), without the well estimate, which the signed-off runs leave out. It is compared above VDD,
where no boost at all or a doubled one is a factor of two away.

The nominal write's energy is ``nemprim.sizing.energy``, what VDD gives three groups of nodes once per
cycle. At tt 27 C on the schematic:

+-------+----------------------------------------------------------------------------------+--------+
| group | nodes                                                                            | fJ     |
+=======+==================================================================================+========+
| lines | the driven bit line, the bit lines of the three half-selected columns, which     | 26.6   |
|       | their cells' read current empties during the pulse, and DL, at the load table's  |        |
|       | device capacitance                                                               |        |
+-------+----------------------------------------------------------------------------------+--------+
| logic | WSEL_B and WSEL of column 0, the read select of the undriven side and its        | 45.6   |
|       | inverse, the driven side's enable FL or FR, and the detector's ODEN_B, E2, E3,   |        |
|       | BOOST, RESTORE_B and HOLD, 56.4 fF in all, each taken to VDD once                |        |
+-------+----------------------------------------------------------------------------------+--------+
| boost | VDD (CC0 (VDD - Vc) + C (dV - Vc)): CC0's bottom plate while the drive rises,    | 20.2   |
|       | and VDDH filled back to VDD after the drive falls                                |        |
+-------+----------------------------------------------------------------------------------+--------+

In the logic a gate counts its oxide over W L, at 2.45 nm for NMOS and 2.65 nm for PMOS, and its
overlap of 0.36 or 0.35 fF/um on both sides. A drain or source counts its junction of 0.95 or
0.85 fF/um2 over W times 0.34 um and one overlap (SG13G2 Process Specification, sections 2.1 to 2.3).
In the boost, C is everything on VDDH, dV the divider's rise VDD CC0 / C, and Vc the lower of dV and
MPD's clamp overdrive from the detector sizing, 0.189 V at tt 27 C. The clamp carries off what the
divider lifts above it before the drive falls, and VDD gives that back.

The hand figure leaves out the dips of the floating and unselected bit lines (80 to 120 mV), the
glitch of the undriven side's read select inverse to about 0.2 V as COL0 leads FL, the stack nodes
inside the NAND gates, the partial swing of NL or NR in the write driver, and every gate's crowbar
current. The sense amplifier and the generator do not switch in a nominal write. These were read from
a transient of the bench's nominal write at tt 27 C with the inner nodes saved, run with the bench's
Slice at a 20 ps step on 2026-12-22 and not committed, which drew 93.80 and 90.59 fJ for the two
data values. It also showed that XL and XR move by less than 0.1 V, because the driven side's read
select stays off, so the sense node that the earlier hand figure counted is not counted.

The earlier hand figure, 71.77 fJ, took the load table's wiring estimate on lines that the schematic
bench does not have. On the devices alone it would have been 46.65 fJ, a ratio of 1.97 to the bench,
and the wiring stood in for the logic that it left out.

The idle current is ``nemprim.sizing.idle``: the level of every net of the idle slice, labelled by
reading each leaf schematic, and for every kit device with a voltage across it the current of that
device alone at those levels in a DC run, its gate and junction currents included. Nine nets that sit
between two off devices or under an on device that passes VDD to an off one settle where the currents
on them balance, from the same single-device runs.

The mean split is ``nemprim.sizing.sensing``: the read current of one bitcell in a DC run at VWL with
both bit lines at VDD, 16.8 uA at tt 27 C, times the time since the word line arrived, over the
floating bit line's device capacitance of the load table, 5.02 fF. The word line's arrival, 0.204 ns
after its input edge, comes from a small transient of the bench's word line driver into one row,
because most of twl_ns is that delay.

+---------------+---------------------+-----------+----------+----------+------------+
| figure        | bench, where        | netlist   | hand     | bench    | bench/hand |
+===============+=====================+===========+==========+==========+============+
| nbl_level_mv  | write, tt -40 C     | schematic | -252.101 | -215.994 | 0.857      |
+---------------+---------------------+-----------+----------+----------+------------+
| vddh_boost_v  | write, tt -40 C     | schematic | 0.553    | 0.532    | 0.962      |
+---------------+---------------------+-----------+----------+----------+------------+
| write_good_fj | energy, tt 27 C     | schematic | 92.40    | 94.28    | 1.020      |
+---------------+---------------------+-----------+----------+----------+------------+
| idle_na       | leakage, tt 85 C    | schematic | 25.648   | 25.648   | 1.000      |
+---------------+---------------------+-----------+----------+----------+------------+
| split_mean_mv | sensing, sample 1,  | schematic | 322.8    | 343.8    | 1.065      |
|               | at twl_ns 0.300 ns  |           |          |          |            |
+---------------+---------------------+-----------+----------+----------+------------+

The figures are those that ``make test`` printed in ``.ci/run`` of 90f38e6 on a clean clone, with MN0
held by the NOR of SEL and O2, whose HOLD node the logic counts in place of SEL_B. On the devices
alone the level's hand figure lies 36 mV below the bench, where the wiring estimate had put it 11 mV above. The
lossless sharing leaves out the losses of design review R1 that are not capacitive. The idle
current agrees to four figures because the bench's settled slice is the same DC problem that the hand
sum solves device by device. At -40 C the two gave 0.286 nA before the HOLD gate.

Budgets
-------

Times are from each run folder's header to its command's log, with eight runs at once on this
machine's eight cores, schematic netlists. The machine's speed varied by more than half between days,
so the earlier and the new benches were also timed side by side in the same hour.

Two runs of the same benches are given, ``signoff run signoff/nbl_slice.toml`` of 2026-12-22 06:31 UTC
(A) and of 14:14 UTC (B). Between them only the VDDH window and the assist share changed, neither of
which costs time, so the difference is the machine.

+--------------------------------------------+----------------------------------------------------+
| item                                       | measured                                           |
+============================================+====================================================+
| one mc_write sample                        | A: 47.3 s mean (11.2 analyses, 35.8 to 69.4 s),    |
|                                            | inside detector_pair_min_width 48.0 s.             |
|                                            | B: 24.1 s mean (11.2 analyses, 17.5 to 33.6 s),    |
|                                            | inside detector_pair_min_width 27.0 s              |
+--------------------------------------------+----------------------------------------------------+
| one write run                              | A: 75.1 s mean (17 to 19 analyses, 62.7 to         |
|                                            | 97.2 s). B: 44.2 s mean (39.5 to 57.2 s)           |
+--------------------------------------------+----------------------------------------------------+
| the same 16 mc_write samples, earlier and  | 86.2 s and 46.8 s mean, 1.84 times faster          |
| new bench, ``signoff sim -j 8``            |                                                    |
+--------------------------------------------+----------------------------------------------------+
| the same 10 write runs (5 corners, -40 and | 141.6 s and 90.6 s mean, 1.56 times faster         |
| 85 C), earlier and new bench,              |                                                    |
| ``signoff sim -j 8``                       |                                                    |
+--------------------------------------------+----------------------------------------------------+
| spec check (14 write runs, 80 samples,     | A: 647 s. B: 339 s                                 |
| the SNM bench)                             |                                                    |
+--------------------------------------------+----------------------------------------------------+
| one energy run, leakage run and sensing    | 33.8 s, 2.5 s and 16.4 s mean in ``signoff run``   |
| sample                                     | of 2026-12-22 15:36 UTC (C)                        |
+--------------------------------------------+----------------------------------------------------+
| spec check with the energy, leakage and    | C: 371 s                                           |
| sensing benches                            |                                                    |
+--------------------------------------------+----------------------------------------------------+
| faults check (four faults)                 | A: 1942 s. B: 1087 s                               |
+--------------------------------------------+----------------------------------------------------+
| whole ``signoff run``                      | A: 43 min 9 s. B: 23 min 46 s                      |
+--------------------------------------------+----------------------------------------------------+
| whole ``.ci/run``                          | 46 min 58 s on a clean clone of 0e8d4a1 with an    |
|                                            | empty HOME, exit 0 (spec 636 s, faults 1914 s)     |
+--------------------------------------------+----------------------------------------------------+

mc_write's reduced slice was timed in two ways. In a paired whole-process timing on an idle machine,
five pairs in turn of sample 2 at tt -40 C run by ``python -m nemprim.benches.cut_check --one``, the
reduced sample took a median of 11.8 s and the whole one 18.2 s, a ratio of 0.645 against the wanted
0.5. The slice has 581 kit transistors, the reduced one 401, and the bench's drivers add 104 to both,
so the time follows the count. The kept pass gates (mc_write, above) hold the ratio there. In
``.ci/run`` on a clean clone of 6806ea8 with an empty HOME on 2026-12-22 from 22:32 UTC, which ran the
whole flow but ended SIGNOFF FAIL on the cut_flip goal, since fixed (signoff read a difference of
9e-7 ps as a lost unit prefix until the write bench listed it as printed):

+--------------------------------------------+----------------------------------------------------+
| item                                       | measured                                           |
+============================================+====================================================+
| one mc_write sample, reduced slice         | 14.0 s mean (11.1 to 23.9 s), eight runs at once   |
+--------------------------------------------+----------------------------------------------------+
| one write run                              | 42.4 s mean (36.6 to 57.2 s)                       |
+--------------------------------------------+----------------------------------------------------+
| mean sample over mean write run            | 0.33, against 0.35 wanted (0.46 in the CI run of   |
|                                            | 7d5a38f, whole slice)                              |
+--------------------------------------------+----------------------------------------------------+
| spec check                                 | 275 s (369 s on 7d5a38f)                           |
+--------------------------------------------+----------------------------------------------------+
| faults check, four faults on two cores     | 531 s (993 s on 7d5a38f); the detector fault ran   |
| each                                       | all 80 samples, 13.1 s mean                        |
+--------------------------------------------+----------------------------------------------------+
| whole ``.ci/run``                          | 16 min 38 s (26 min on 7d5a38f)                    |
+--------------------------------------------+----------------------------------------------------+

The faults check with five faults on one core each, and the extracted slice, are measured when the
detector's layout lands (design review U1).

The array benches cost about 6 s of one core per 7.2 ns cycle on the schematic, about 430 Newton
iterations of the 2,440 kit devices of the array and its drivers. A short-form run at tt 27 C took
388 s of ngspice for the checkerboard and 536 s for the march in ``signoff sim`` of 2026-12-23, with
one other run beside each, within the 13 min that the array issue allows. The 64-word runs at tt 27 C
took 1688 s and 2350 s there, beside up to nine other runs, within the 90 minutes that the benches
set. In ``.ci/run`` of 9f81eda on a clean clone with an empty HOME, which exited 0 in 24 min 6 s,
the six short-form runs took 438 to 452 s (checkerboard) and 572 to 617 s (march) of ngspice, with
eight runs at once. The spec check took 654 s there and the faults check 560 s. With the four nominal
writes of the write bench, the whole assist and the 40 samples of missed_detection_corners at ss_bcs
-40 C, ``.ci/run`` of 90f38e6 on a clean clone with an empty HOME exited 0 in 21 min 38 s, with the
spec check at 595 s, the faults check at 479 s and all four fault runs finished.

The earlier figures miss the budget of the bench-cost work, at most 15 s for a sample and 30 s for a
write run on the schematic, and 15 min for the faults check. A profile of ngspice on the slice (``perf`` over four
transients) put about 60 % of the time into the PSP model's evaluation, about 13 us per device and Newton
iteration for the 574 kit devices of the slice and its drivers. A sample holds eleven analyses: the
nominal write of each data value, three static-trip ramps, and for each data value two transients
of the search and the rescue. Each analysis costs an operating point of about 80 iterations and the
write itself, 250 to 500 iterations at the 50 ps step that keeps every outcome. Loading the circuit,
which the earlier bench did for every transient, now costs 2 s once. The sample is therefore about
4,500 iterations, 24 to 47 s of one core on this machine by the day, and a cut to 15 s needs fewer
analyses per sample than the specification's benches hold or a cheaper device evaluation.
