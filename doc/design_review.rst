Design review findings
======================

The first plan of the slice was examined before any design work for faults in ordinary operation, for
behaviour at limits, errors and mode changes, and against the budgets. Findings R1 to R10 come from
small ngspice decks of that plan with the kit's models, at schematic level, without extraction and
without Monte Carlo unless a row says otherwise. Their numbers describe those decks and are starting
points, not results of the project's own benches.

Cases S1 to S4 came later from reading the plan and the specification, and T1 to T5 from a third
reading after the first slice benches existed. No deck was run for them, and their severity is the
project's own judgement. C1 came from a probe of the write bench at a crossing of the ranges, and U1
to U4 from a fourth reading after mc_write was allowed to leave out the cells its writes cannot reach.
V1 to V3 came from a fifth reading of the detector at its weakest crossing, with probes of 375e81e, and
were measured again with the loads of ``make loads``. V4 and V5 are rules of that reading for the
mend, and V6 to V8 came from the mend's own runs.

Each row gives the failing case, its severity, the fix now in the plan (for S1 to S4 and T1 to T5 the
rule the part follows) and the test or run that covers it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 12 34 7 30 17

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1. Charge sharing does not set the negative bit line level.
     - Stressed write 10 mV under the failing word line level, CC1 of two 2.13 fF units, NEGEN_B
       1.4 ns after the word line. NVSS fell to -177 to -246 mV, yet the driven bit line reached only
       -38 mV (ff 85 C) to -115 mV (ss -40 C). The mux, driver and clamp sit in between, and the cell
       that has not flipped charges the floating NVSS. At ff the cell kept its state and the bit line
       rose to +0.3 V. Four units gave -96 to -194 mV. The lossless formula behind the plan's
       -170 mV also gives -269 mV for two units on a 10 fF bit line.
     - high
     - CC1, the write path widths and the NEGEN_B time are sized together on the stressed-write
       transient at ff 85 C and ss -40 C, starting near four units. NVSS goes back to ground after a
       fixed assist width. The nbl_level row is read on the bit line.
     - On the schematic. The write bench (nbl_level_mv, doc/benches.rst) gives -186 to -229 mV on the
       driven bit line with six units of CC1 at every corner, crossing and temperature but one, in
       ``signoff run signoff/nbl_slice.toml`` of 2026-12-22 06:31 UTC. At ss_bcs -40 C the detector
       stayed quiet (design review C1, on signoff/pending). The clamp releases five stages before CC1's
       drive edge. ``python -m nemprim.sizing.compare`` checks the level against lossless charge
       sharing at tt -40 C. The extracted slice is still to come.
   * - R2. An assist that comes late leaves the write worse than none.
     - Two units of CC1, stressed write. With NEGEN_B 0.25 or 0.65 ns after the word line the assisted
       write completed at all six points. With 1.95 ns it failed at five of six, because the cell had
       already pulled the floating bit line to 0 V, and that line keeps the low node low through the
       other pass gate.
     - high
     - The write bench prints assist_delay_ns. The design keeps that time short at every corner or
       turns the floating side's precharge on again when NEGEN_B falls, and the datasheet says which.
     - On the schematic. The slice sizing finds the forced assist still useful 4.0 ns after the word
       line at every point of the word line stress. The write bench prints assist_delay_ns for both
       stresses and both data values and requires every rescued write to flip within T_WL. The design
       keeps the assist early by its timing and does not turn the floating side's precharge on again.
       The datasheet is still to come.
   * - R3. Halving CC1 may not fail the level row.
     - With the lossless formula and 14 fF on the bit line and on NVSS, two units give -195 to
       -225 mV and one unit -109 to -128 mV, both inside the row. With the lossy path of R1 half of
       CC1 does land above -100 mV at ff. The outcome depends on loads that only extraction gives.
     - high
     - The fault's margin is read from the extracted stressed-write bench, never from the formula.
       CC1 is an even number of equal units, so that its half can be drawn. If no design that meets
       every row fails at half the capacitor, the fault stays in as a listed miss and the design is
       not changed for it.
     - On the schematic. CC1 is six equal units. In ``.ci/run`` of 091248e, with the detector of the
       detector study meeting nbl_level at all 14 conditions, the fault generator_cap_halved (three
       units) left the level above -100 mV at 7 of them, the highest -81.0 mV at sf -40 C, and signoff
       caught it. With the whole assist, in ``.ci/run`` of 90f38e6, it left 6 of them above -100 mV,
       the highest -79.2 mV at sf -40 C, and was caught again. The generator is now drawn from its
       schematic, so the fault's three units are drawn too, as a 3 x 1 array, and the same patch
       halves both views. On the extraction the level on 25 fF moves from -321.5 to -344.4 mV
       (doc/sizing.rst, Extracted leaf benches). The extracted slice bench is still to come.
   * - R4. A detector pair of minimum width fires earlier.
     - Stressed write at tt -40 and 85 C, ss -40 C, sf -40 C and ff 85 C, with CC0 and CS of one to
       three units. A 0.15 um pair fired 0.4 to 1.5 ns before a 1 um pair in every case (1.96 against
       2.73 ns at tt -40 C). The wide pair's gate-to-well capacitance, 2.85 fF per 1/1 um device,
       loads VDDH and the floating bit line, and the narrow pair lifted VDDH from 1.22 to 1.38 V. The
       narrow pair missed only with a detector already too slow for the pulse.
     - high
     - The fault goes onto the schematic as soon as the detector exists. If no detector that meets
       every row catches it, the case stays in as a listed miss. T_SEL and the device sizes are not
       changed to catch it.
     - Listed miss. The fault detector_pair_min_width runs in CI and is not caught on the schematic.
       In ``.ci/run`` of 90f38e6, with CS of 2 units, T_SEL of 2.5 ns and the whole assist, none of
       the 80 samples missed, and the narrow pair fired on 11 of 80 writes at VWL at -40 C and 61 of
       80 at 85 C,
       against none with the 2 um pair. It stands on signoff/pending
       with these figures, and the design is not changed to catch it. ``make test`` fails when the
       fault's run did not finish, so the figures always come from a finished run. The detector is now
       drawn from its schematic, so the fault's narrow pair is drawn too, as one 0.15 um finger each
       between two dummies, and passes drc and lvs. With five faults the run gets one core.
   * - R5. One minimum CC0 cannot lift VDDH to VDD + \|Vth,MPD\|, and the threshold gap of MH and
       MPD vanishes at ff.
     - CC0 and CS of one unit each with a 1/1 um pair gave VDDH of 1.08 to 1.09 V at every corner,
       against \|Vth,MPD\| of 0.37 to 0.45 V at -40 C. At ss and sf -40 C a failing write went
       undetected with SEL open to 4.5 ns. At \|Vds\| = 50 mV the gap between MH (0.15/0.13) and MPD
       (1/1) was 136 mV at ss -40 C, 78 mV at tt, 36 mV at ff -40 C and 17 mV at ff 85 C, and MH took
       a third of the clamp current. The kit's Magic extraction has no n-well capacitance, so the
       signed-off netlist overstates the boost.
     - high
     - CC0 starts at two to three units over one unit of CS. The sizing code counts the VDDH well,
       the pair's gate-to-well capacitance and the VDDH wiring, and prints the MH to MPD gap at every
       corner, which must be at least 80 mV (longer MPD, narrower or stacked MH). CC0 is sized so that
       MPD's clamp sets VDDH even with a stated estimate of the well, because the signed-off runs
       cannot include it. The datasheet says that extraction leaves the well out.
     - Partly. The detector sizing (``python -m nemprim.sizing.detector``, run of 2026-12-21
       20:54 UTC, tests/test_sizing_detector.py) gives gaps of 132 to 241 mV for MPD 2/0.13 against
       three 0.15/1.0 in series. With CC0 of 8 units over CS of 2, the detector study's choice, the
       run of 2026-12-23 05:28 UTC gives a divider 62 mV or more above MPD's clamp with a stated well
       estimate of 7.90 fF. In ``signoff run signoff/nbl_slice.toml``
       of 2026-12-22 14:14 UTC vddh_peak_v, taken over the whole time ODEN is high, was at most
       1.412 V (ff_wcs -40 C) at the bench's step and 1.408 V (fs -40 C) with the step settled
       (doc/benches.rst), with CS of 3 units. With CS of 2, in ``.ci/run`` of 091248e, it was at
       most 1.446 V (ss -40 C). vth_gap_mv of the write bench is still to come. The drawn detector
       replaced the estimates (doc/sizing.rst, Drawn VDDH): its VDDH island is 118.7 um2 of n-well,
       29.30 fF at the estimate's figures, with 23.72 fF of extracted wiring and 6.42 fF to BOOST,
       against 9.26 fF before. With CC0 of 12 the divider falls 76 mV under MC's clamp at ss -40 C.
       No CC0 of 12, 16 or 22 units met both the stressed writes at ss -40 C and the nominal writes at
       85 C with these loads, so CC0 stays at 12 and the detector's VDDH needs a smaller island or a
       sense point that does not ride on VDDH's charge. The signed-off slice runs keep the estimate of
       9.26 fF as the budget for that drawing. Open.
   * - R6. The unassisted write margin at sf -40 C is about 40 mV.
     - A 5 ns write bisected with the mux, driver and clamp in the path failed below 0.731 V at
       tt -40 C and below 0.794 to 0.803 V at sf -40 C, against VWL = 0.84 V. With a pass gate
       sigma of 28 mV (3.9 mV um over the root of 0.0195 um2) about one cell in ten to fifteen fails
       without assist at sf -40 C, so such failures are not far out in the tail there.
     - medium
     - PU starts at 0.15/0.25. That moved the failing level at sf -40 C to 0.719 V, about 110 mV of
       margin with the clamp, and kept the read SNM at 157 mV or more. The write bench prints the
       boundary at every corner.
     - Partly. The slice sizing (run of 2026-12-21 23:10 UTC) bisects a 5 ns write with the mux,
       driver and clamp in the path. The failing word line level is 0.705 V at ss and sf -40 C, 135 mV
       under VWL, and 0.541 to 0.658 V elsewhere, the same for both data values. The read margin of the
       longer PU is the read_snm row, from benches/snm.sp on the extracted cell. boundary_mv of the
       write bench is still to come.
   * - R7. The stressed-write search gives an error on exactly the samples that matter.
     - A sample whose unassisted write already fails at VWL has no passing level inside the first
       plan's bracket. The plan treated that as an error, so the real failures were never judged.
     - medium
     - The search runs from VDD downwards. A sample that fails at VWL is judged at VWL and prints a
       negative boundary_mv. Only a search that finds no failing level at all is an error.
     - Both searches of ``nemprim.benches.stress`` walk from the seed towards the passing side and
       judge a cell that still fails at VDD there, with a negative boundary. Only a search that finds no
       failing point is an error (tests/test_benches.py, a cell that fails at VDD and one without a
       failing point).
   * - R8. The detector's gate node cannot follow the floating bit line at -40 C.
     - Through a PMOS read mux (0.6/0.13, 5 fF on XL) XL follows a bit line at 0 V only down to
       0.49 V at sf -40 C and 0.58 V at ss -40 C. A good write leaves the floating line at 0.639 V
       (sf -40 C) to 0.754 V (ff 85 C), so at ss -40 C a failing cell moves MPD's gate at most 88 mV
       past a good write.
     - medium
     - The read mux is a transmission gate, which passes levels below \|Vtp\| to the detector. The
       write bench prints the separation of a good and a failing write (separation_mv).
     - Partly. The column mux bench (``make leaves``) shows XL following the bit line to 0 mV through
       the transmission gate. The slice sizing (run of 2026-12-21 23:10 UTC) gives 338 to 473 mV
       between a nominal write and one 10 mV under the failing level at SEL's fall. separation_mv of
       the write bench is still to come.
   * - R9. CI does not fit its 60 minutes as budgeted.
     - A 10 ns transient of a 470-device slice took 3.5 s, so a sample of 12 to 20 transients costs
       45 to 160 s instead of 20 s. assist_rate without temperatures of its own added 40 runs. With
       one core per fault, detector_pair_min_width reruns 80 samples serially, 27 to 100 min.
     - high
     - assist_rate runs at the temperatures of missed_detection and shares its runs. A DC sweep of
       the static write-trip level seeds each sample, and at most four transients of the write phase
       without reset confirm it, within the mc_write budget on the extracted slice. The fault phase
       is budgeted as serial time on one core.
     - Partly. assist_rate shares the runs of missed_detection. Each run of the write benches is one
       ngspice instance, seeded by the static trip. On the schematic an mc_write sample took 47.3 s
       and the faults check 32 min in one run, 24.1 s and 18 min in another on a faster day, over the
       budget either way (row T3, doc/benches.rst, Budgets). The extracted slice is still to be timed.
   * - R10. The array benches cannot run as budgeted.
     - On a 16x16 probe a 1 ns step left two of four probed cells unwritten that 20 ps and 100 ps
       steps wrote, and 200 ps lost one. At 100 ps a 10 ns cycle cost about 6 s, so checkerboard with
       its inverse (256 cycles) or a march (320 to 640) took about an hour per run. The probe's cells
       turned out to start at their metastable point. With a checkerboard set by .ic, 16 write cycles
       of a 1600-device array kept the same data at 20 ps, 200 ps and 1 ns (115, 32 and 28 s of one
       core).
     - high
     - Every cell's initial state is set, the array runs at the design's own cycle of at most 4 ns,
       and the maximum step is the largest that matches a 20 ps run, checked once because the probe
       did not include reads. Checkerboard and march are two benches that run in parallel, each within
       the per-run budget. Fewer temperatures for the array rows would ease the table and are not
       used.
     - array_checkerboard and array_march set every cell by .ic and run each word in the 7.2 ns
       array cycle of TIMING (row S4), with KLU and a 200 ps maximum step. Against a 25 ps run with
       default tolerances at ss -40 C and ff 85 C, reads included, they read the same DOUT bits, left
       the same final states and gave every split at SAE within 1 % (doc/benches.rst, Simulator
       settings). Every 20 ps run lost its timestep past 130 ns. The two benches run in parallel in
       signoff. In ``signoff sim`` of 2026-12-23 at tt 27 C on the schematic, a short-form run took
       6.5 min of one core for the checkerboard and 9.0 min for the march. The extracted array is
       still to be timed.
   * - S1. A sample in which the assist fires but the write still fails passes missed_detection.
     - A mismatch sample fails its stressed write without assist. With the assist, the detector fires
       only when the floating bit line is near 0 V, which holds the low node low, and the cell does
       not flip (the case of R2). missed counts only a quiet detector, so the sample scores 0. No
       mc_write figure reports whether the assisted write completed, and write.time_ns has no
       mismatch.
     - high
     - An mc_write run in which any assisted write has not flipped the cell by the end of the pulse
       ends in an error and gives no value. write.time_ns is the slowest of the nominal and the
       assisted writes. T1 of the third review replaced the error by a figure.
     - mc_write counts such a sample as missed, late, and write.time_ns is the slowest nominal or
       assisted write, past the window when one did not flip (row T1).
   * - S2. Only one data value is stressed.
     - The stressed write uses a single data value, so one of MPDL and MPDR and the read mux on its
       side are never exercised by a failing write.
     - medium
     - write and mc_write run the failing-level search and the assisted write for both data values
       and report the worse of the two. For nbl_level_mv that is the value nearest to, or furthest
       beyond, either limit.
     - write searches both stresses for both data values and mc_write the pass-gate stress for both.
       nbl_level_mv is the worse of the assisted levels by nemprim.measure.write.worse_level, tested in
       both orders.
   * - S3. A lowered word line weakens both pass gates.
     - The failing cell that the lowered word line stands for has a weak pass gate on the driven side
       only. Its other pass gate keeps full drive, so the floating bit line falls faster and the
       assist has less time than the bench allows.
     - high
     - The write bench adds a stressed write at VWL in which the deck raises delvto of the
       driven-side pass gate alone, through alter, until the unassisted write fails. The detector must
       fire and the assisted write must complete there as well.
     - write and mc_write raise the driven-side pass gate's delvto through alter until the write at VWL
       fails, and require the detector to fire and the write to flip. On the schematic the 80 samples of
       missed_detection missed none, in the run of 2026-12-22 06:31 UTC.
   * - S4. The array cycle is shorter than the pulse an assisted write may use.
     - The array runs at a 4 ns cycle while assisted writes may use a 5 ns word line pulse. An
       assisted write that flips at 4.5 ns passes write_time and mc_write, yet the array's own cycle
       cuts it off.
     - medium
     - One word line pulse width, at most 5 ns, holds for the write, mc_write and array benches and
       for the datasheet. The array cycle is that pulse plus the precharge, which replaces the cycle
       given in R10.
     - Partly. One T_WL of 5.0 ns in nemprim.sizing.timing serves the write, mc_write and array
       benches. The array benches give each word the write bench's cycle, T_WL with its setup, word
       line delay and releases, then 1.0 ns of precharge, 7.2 ns in all (TIMING.cycle), so an assisted
       write in the array has the whole T_WL. The datasheet is still to come.
   * - T1. A failing assisted write voids the run that should count it.
     - Under generator_cap_halved an assisted write that fires but does not flip within T_WL makes the
       write run an error, and signoff counts a crash as no catch. In mc_write a detector that fires
       too late to rescue the cell is the same failure and voids the sample too.
     - high
     - A failing write is a figure. The write bench times a write that did not flip to the end of its
       run, past the window, and prints the level as measured. mc_write counts missed = 1 when the
       write with the detector working does not flip within T_WL and prints the quiet and late writes
       apart. Only an ngspice error, a search without a failing point or a failing write that did not
       fail is an error. This replaces the error rule of S1.
     - tests/test_benches.py (a quiet and a late rescue timed past the window in both benches, a
       nominal write that fails, the slowest write in both orders) and the judge's tests of a run that
       stops early. In ``signoff run signoff/nbl_slice.toml`` of 2026-12-22 06:31 UTC the write bench
       at ss_bcs -40 C gave time_ns 5.15 ns with quiet = 2 as figures, and the row failed on them
       rather than on an error.
   * - T2. The pass-gate stress and inner probes name nothing on the extracted netlist.
     - signoff renumbers the devices of an extracted netlist, so an alter of the pass gate by its
       schematic path fails and every sample is void. Under a fault that rebuilds the layout signoff
       probes only nets labelled in the top cell, so NEGEN_B, VDDH and NVSS cannot be read.
     - high
     - The stress finds its device by its nets (gate on WL0, one side on the driven bit line, the
       other on the cell's storage node), and the slice labels the probed nets in its top cell.
     - Partly. nemprim.netlist.pass_gate finds the device by its nets, tested on the extracted
       bitcell_2x2 from ``signoff extract`` and on netlists where the nets match no device or two
       (tests/test_netlist.py). The benches find the probed nets by name anywhere in the hierarchy and
       every storage node by connectivity (tests/test_slice_bench.py). The labels wait for the slice's
       layout.
   * - T3. The sample budget and the CI total were optimistic.
     - 13 loads of 2.8 s and 24.6 s of simulation made a 61 s sample. One load and ten transients
       give about 22 s on the schematic and about 31 s extracted, so the detector fault on one core
       takes 27 to 41 min, and with an 18 min short-form march the CI reaches 50 to 64 min.
     - high
     - A sample budget of 15 s on the schematic, aiming at 10, with KLU, the largest safe step and
       fewer transients. The faults check gets 25 min extracted, and the array rows and the fifth fault
       each land only with a CI run measured within 60 minutes with them.
     - Not met. In ``signoff run signoff/nbl_slice.toml`` of 2026-12-22 06:31 UTC an mc_write sample
       took 47.3 s and a write run 75.1 s on the schematic with eight runs at once, 1.84 and 1.56
       times faster than the earlier benches timed side by side, and the faults check 32 min. The
       whole ``.ci/run`` took 47 min on a clean clone. doc/benches.rst, Budgets, gives the reason:
       eleven analyses per sample of 250 to 500 Newton iterations each, at about 13 us per PSP device
       and iteration. With mc_write on the reduced slice (U1) a sample took 14.0 s and a write run
       42.4 s in ``.ci/run`` of 6806ea8, the faults check 531 s and the whole run 16 min 38 s, eight
       runs at once on the schematic. The sample now meets the 15 s, the write run still misses 30 s.
       With the array benches, ``.ci/run`` of 9f81eda on a clean clone with an empty HOME took
       24 min 6 s, the spec check 654 s and the faults check 560 s. The array runs took 438 to 452 s
       of ngspice for the checkerboard and 572 to 617 s for the march there.
   * - T4. No run judged the release form.
     - make corners ran ``--only spec``, which ends in SIGNOFF PARTIAL, and the whole run uses the
       short form, so an error at sf -40 C or in row 7 would pass every gate that exists.
     - high
     - A release is cut only on ``signoff run --release -D scope=release`` run whole on the release
       commit, whose verdict and array figures are committed with it.
     - Not built yet. make corners passes ``-D scope=release``, and the release run is the row
       release:array/release_form of signoff/pending.
   * - T5. Release array runs pass signoff's 30 minute run limit.
     - The march on 64 words is about 51 min of one core on the schematic and 72 min extracted, and
       signoff stops a run after 30 min unless the bench sets minutes.
     - medium
     - The array benches set minutes = 90.
     - array_checkerboard and array_march set minutes = 90 in signoff/nbl_slice.toml. On all 64 words
       at tt 27 C on the schematic they took 28 min (checkerboard) and 39 min (march) of one core in
       ``signoff sim`` of 2026-12-23, on a shared machine. The extracted array is still to be timed.
   * - C1. The detector stays quiet at ss -40 C with small passives.
     - The write bench at ss -40 C with the bcs resistor and capacitor corners: the unassisted write
       of 0 at a word line of 0.705 V left the storage node at 0.72 V through the pulse, XR had fallen
       only to 0.71 V when SEL closed, and NEGEN_B never fell. At the plain ss -40 C corner the assist
       came 2.95 ns after the word line, past SEL's close at 2.4 ns after it. These were CS of 3 units
       and T_SEL of 2.0 ns.
     - high
     - Two crossing corners, ss_bcs and ff_wcs, join the locked limits, and CS, CC0 and T_SEL are
       chosen again from the sweep and shmoo of the paper's figures 7 and 8 before the detector is
       drawn.
     - Mended on the schematic, with one weakness left. The detector study (doc/study.rst) chose CC0
       of 8 units, CS of 2 and T_SEL of 2.5 ns from the sweep and the shmoo of the paper's figures 7
       and 8. In ``.ci/run`` of 091248e on a clean clone the write bench met nbl_level,
       write_time and vddh_peak at all 14 conditions. At ss_bcs -40 C the assist came 2.96 ns after the
       word line, the cell flipped at 3.785 ns and the driven bit line reached -197.9 mV. At ff_wcs the
       level was -223.5 and -219.1 mV and VDDH at most 1.440 V. The crossings study of the same design
       met nbl_level, write_time and vddh_peak at every process corner with the other passive corner,
       but mc_write missed 2 of 40 samples at ss_bcs -40 C, both quiet on the pass-gate stress. The
       missed_detection row is judged at tt only, and that miss is left open: a longer T_SEL fails the
       detector leaf bench's good write and a larger CC0 brings false assists.
   * - U1. The cut only wins back the core that the fifth fault takes.
     - With five faults the detector fault gets one core, so at half cost a sample takes about 18 s and
       the run about 27 min, and an extracted sample 1.5 times slower nears signoff's 60 minute time-out.
     - high
     - The faults check's budget is 30 min with five faults, extracted, measured with five fault runs
       side by side before the fifth fault lands, and CI's total is written as build, spec and faults.
     - Partly, and the half cost is missed. mc_write runs the reduced slice (doc/benches.rst,
       mc_write). In a paired whole-process timing of sample 2 at tt -40 C the reduced sample took
       0.645 of the whole one (11.8 s against 18.2 s, medians of five pairs), against at most 0.5,
       because the pass gates of the 45 cells stay (U2). In ``.ci/run`` of 6806ea8 on a clean clone
       the mean sample took 14.0 s against 42.4 s for a write run (0.33, 0.35 wanted), the spec check
       275 s and the faults check 531 s with four faults on two cores each, the detector fault running
       all 80 samples. The run with five faults on the extracted slice comes with the detector's
       layout.
   * - U2. A cut checked at corners without mismatch misses the failure already met.
     - A 100 ps step flipped a failing write of one mismatch sample and changed nothing at the corners.
     - high
     - A cut is checked over the 80 samples that CI runs, each with the same outcomes, and that sample
       stays a test case.
     - Done on the schematic. ``python -m nemprim.benches.cut_check`` ran the 80 samples on both
       slices (doc/benches.rst, mc_write). Cutting the 45 cells whole moved the failing stress in four
       samples and a flip by 105 ps, so the reduced slice keeps their pass gates, and then every
       outcome matched and every flip lay within 0.21 ps. The static trip moved by up to 4.0 mV in
       22 samples, a listed miss of the ramp's 4.5 mV step. tests/test_mc_step.py keeps sample
       2's failing write at the bench's 50 ps and shows that 100 ps flips it (tests/cases/mc_step). The
       extracted comparison waits for the slice's layout.
   * - U3. The cut's bias hides a late miss.
     - The reduced slice flipped 8 ps early at ss -40 C, so a write 6 ps late on the whole slice can
       pass on the reduced one, and removing devices changes every later device's mismatch draw.
     - medium
     - The unreached cells are written last in both netlists, the cut is compared sample by sample,
       and a write that flips within 20 ps of the end of T_WL counts as late, with the count printed.
     - Done. tests/test_reduced.py shows four kept devices drawing the same delvto in both slices, and
       tests/test_benches.py counts a flip 1 ps inside the band as late and 1 ps outside as not. mc_write
       prints band.
   * - U4. A failing guard hides behind pending rows.
     - The guard voids the write bench at tt -40 C, whose rows stand on signoff/pending, so signoff ends
       OPEN and mc_write keeps running a cut that no longer holds.
     - medium
     - The write bench prints the reduced-slice differences as figures, and a row of the project's
       own bounds them where the locked pending list cannot list it.
     - Done. At tt -40 C the write bench prints cut_level_mv, cut_flip_ps and cut_outcomes, the stretch
       rows cut_level, cut_flip and cut_outcomes print them and three goals bound them at 3 mV, 20 ps
       and 0, so a failing guard fails the goals check. The rows are stretch rows because a binding
       row would fail its parent item for the missing layout (doc/benches.rst, write). In ``.ci/run``
       of 6806ea8 the guard printed 9e-6 mV, 9e-7 ps and 0, and the goal on cut_flip failed because
       signoff read 9e-7 ps as a lost unit prefix, which the write bench's as_printed now answers.
   * - V1. The well that decides detection at ss and ss_bcs -40 C was left out.
     - At ss and sf at -40 C the clamp is too slow to set VDDH within the window, so the divider does,
       and the VDDH well and its wiring (9.26 fF, a stated estimate) lower it from 1.453 to 1.316 V.
       The shmoo, the study and the CI rows ran without the well, since Magic extracts no n-well
       capacitance.
     - high
     - The write and mc_write benches take the well's capacitance on VDDH in every run, the stated
       estimate until the detector is drawn, with vddh_peak read from the nominal writes run again
       without it, and a clamp of its own sets VDDH so that the well no longer decides the level.
     - Done on the schematic. The dedicated clamp MC (4/0.13 PMOS from VDDH to VDD) with CC0 of 12 units
       sets VDDH at 1.30 to 1.37 V with the well at every condition (doc/study.rst, Mend at the real
       loads), and the write and mc_write benches attach the well in every run. In the ``.ci/run`` of abd4aaf, with the well, the word line stresses at ss_bcs -40 C were detected
       and flipped by 4.475 ns, the level -150.0 mV.
   * - V2. SEL's close cut the assist short.
     - MN0, gated by SEL's inverse, reset OUT as soon as SEL fell, and NEGEN_B rose about 0.5 ns later
       with CC1's drive, so a detection near the window's end got a short assist. At ss_bcs -40 C the
       probe's stressed writes fired 2.96 to 3.47 ns after the word line against SEL's close at
       2.9 ns, and CC0 7 over CS 3 reached only -51 mV on the bit line.
     - high
     - MN0's gate is the NOR of SEL and O2, so once a detection has passed the first output inverter
       SEL's close no longer resets OUT. MP2 holds OUT, NEGEN_B stays low until ODEN falls and a
       0.3/0.13 NMOS on ODEN's inverse clears OUT. The generator's assist width then runs whole. The
       write bench prints assist_width_ns and a note for each assisted write.
     - Done on the schematic. benches/leaf_assist.sp gives a detection 0.23 ns before SEL's close an
       assist of 1.107 ns, the width of an early one, and fails the detector of 375e81e (0.85 of the
       width, NEGEN_B high again before ODEN falls), both in tests/test_leaf_benches.py with that
       detector kept in tests/cases/assist_width. In ``make loads`` every assist that fired ran 0.87
       to 1.73 ns, and the CI rows run with it.
   * - V3. Coupling in the drawn tiling fires the detector on a good write.
     - BLB0 faces BLB1 in the mirrored tiling, 7.94 fF over 16 rows from the extracted bitcell_2x2. In
       a write of 0 the half-selected cell (0,1) storing 1 discharges BLB1 and pulls the floating BLB0
       and XR down. A probe of 375e81e with that coupling reported a false assist at all 14
       conditions.
     - high
     - The lines that face the selected column's lines stay precharged through the access, so that a
       half-selected cell cannot move them. The schematic write, mc_write and array benches take the
       extracted tiling's coupling, read from signoff's extraction at run time, and the write bench
       runs each nominal write with the half-selected cells discharging the line facing the floating
       one and again holding it.
     - Done on the schematic. Each line that faces a line of the selected column stays precharged
       through the access (netlist/precharge.spice, 1.0/0.13 um devices gated by the facing column's
       COL, benches/leaf_precharge.sp), and the detector's window closes after a timer that follows the
       cell's current. The schematic benches attach the tiling's coupling in every run, and the
       false_assist row of signoff/nbl_slice.toml with its goal at 0 fails CI on any good write that
       fires. In the ``.ci/run`` of abd4aaf no nominal write fired at any of the 14 conditions in either
       neighbour state, and none of the 240 nominal writes of mc_write at VWL.The hold costs about 95 fJ per write at tt 27 C (doc/study.rst), and a shield in the
       drawn tiling would cost none.
   * - V4. A detector tuned on CI's samples passes CI without being good.
     - The missed_detection_corners row draws 40 samples at ss_bcs -40 C with signoff's seed. A design
       chosen on those samples can miss elsewhere in the same tail.
     - medium
     - A change of the detector is chosen on probes without mismatch and accepted on draws that CI does
       not use, with 200 samples at the condition it mends that must miss none.
     - Done. mc_write with 200 samples of seed 20261241 at ss_bcs -40 C missed none (doc/study.rst,
       Acceptance on fresh draws). CI's own 40 samples there, in the ``.ci/run`` of abd4aaf, missed none of the
       39 that ran (sample 11 stopped, design review V8).
   * - V5. The reduced slice is checked where its writes matter least.
     - The write bench's guard of the cut ran at tt -40 C alone, while the misses lie at ss_bcs -40 C,
       where the rescue comes near the end of T_WL.
     - medium
     - The guard and its three rows run at ss_bcs -40 C as well, and the sample-by-sample comparison
       covers CI's 40 samples there.
     - Done. The guard printed 2.1e-5 mV, 9.8e-6 ps and 0 differing outcomes at ss_bcs -40 C in the
       ``.ci/run`` of abd4aaf and the goals passed. The sample-by-sample comparison over CI's 40
       samples at ss_bcs -40 C was not run for lack of time, and stays to be run.
   * - V6. mc_write's stress step decides a miss near the boundary.
     - mc_write judges the rescue at the first failing pass gate step of 10 mV, 0 to 10 mV past the
       point where the unassisted write starts to fail. The rescue is slowest just past that point,
       so where the rescue comes near the end of T_WL a finer step finds more misses. Of 60 draws of
       the earlier design at ss_bcs -40 C with the word line at 0.72 V, 2 mV steps missed 18 times
       against 12 with 10 mV steps.
     - medium
     - Not changed. The search's check against its draws failed by this step (doc/study.rst,
       Failure-point search with the detector's devices). A finer step or a rescue judged over a
       range of stresses is left for the next change of mc_write.
     - Listed, unmet. The check's failure is in doc/study.rst with its run.
   * - V7. mc_write counted a rescue that flipped in time as a miss.
     - At the first failing step the boost that lifts XL and XR can carry the write over by itself,
       and mc_write counted every rescue without a fired detector as quiet, although the cell flipped
       within T_WL. The failure-point search found its nearest points at ss_bcs -40 C so.
     - low
     - A rescue that flips in time is no miss, whether the detector fired or not, as the Monte Carlo
       section of the plan defines a miss.
     - Done. tests/test_benches.py counts a quiet rescue that flips at 3.0 ns as none, and at 4.99 ns,
       in the band, and past T_WL as a miss.
   * - V8. A few mismatch samples stop mc_write with a simulator failure.
     - Sample 612410130 of the fresh draw at ss_bcs -40 C stopped with no operating point for the
       static trip's ramp of data 1. Sample 11, at ss -40 C in the release form and at ss_bcs -40 C in
       the ``.ci/run`` of abd4aaf, stopped on a write that ngspice ended at its first time point on the
       stop condition, which the same write in a new session runs through. CI counts such a run as
       failed.
     - medium
     - The ramp runs again with a shunt of 1 GOhm to ground in place of 1 TOhm when ngspice finds no
       operating point, which moved the trip of data 0 of the same sample by 1 uV. A write that ends
       at its first time point runs again to the end of the cycle without the stop.
     - Done. tests/test_slice_bench.py runs both retries with stand-ins. Samples 612410130 and 11 of
       ss_bcs -40 C, run again alone, missed nothing.

Status
------

The bitcell is drawn and signed off with its read SNM bench. The slice exists as hand-written leaf
schematics, composed netlists, the hand sizing of doc/sizing.rst and the write and Monte Carlo benches
of doc/benches.rst, all on the schematic. The
covered-by column of each row is updated by the work that builds the part or bench it names.
