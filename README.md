# nemprim

nemprim is a Python library of layout primitives for the IHP SG13G2 process. Its first block is a
four-column SRAM slice with the fail-detecting selective negative bit line write assist of Park, Lee
and Jeong ("Voltage Boosted Fail Detecting Circuit for Selective Write Assist and Cell Current
Boosting for High-Density Low-Power SRAM", IEEE TCSI, 2023). Every cell is drawn by the project from
the kit's devices, checked with the kit's decks, extracted and simulated again with ngspice over
corners and temperature.

This release holds the technology module with its laygo2 grids, MOS tiles from the kit's PCells, the
stack, pair, tap row and guard ring primitives with a representative cell of each, the ring-continuity
check, the own 6T bitcell with its 2x2 tiling and its static noise margin bench, and the slice on the
schematic: hand-written leaf schematics with a testbench each, the composed slice and array netlists,
the hand sizing of every device and capacitor (doc/sizing.rst), the write, Monte Carlo, energy,
leakage and sensing benches of the slice and the checkerboard and march benches of the array, which
signoff judges on the schematic until the layout exists (doc/benches.rst). The rest of
the slice is listed in `signoff/pending`.

## Set-up

On a machine with the kit under `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) and the tools below, two
commands do everything:

| command | does |
|---|---|
| `make slice` | creates the virtual environment `.venv` on first use and builds every layout and netlist into `build/` |
| `make test` | runs pytest, the ring-continuity check and the leaf testbenches, then `signoff run signoff/nbl_slice.toml` on what was built, fails when a planted fault's run did not finish, compares the write bench with the hand calculations and prints the pending list |

`.ci/run` installs the system packages it needs and runs both.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC with the kit's KLayout deck, LVS with Magic and netgen, extraction with Magic, and the specification rows on the extracted netlists over corners |
| ngspice 45 | benches and hand sizing, with the kit's compiled models; the write benches drive its shared library, libngspice, from Python |
| KLayout and its Python module `klayout` | drawing and GDS |
| Python packages | numpy, klayout, laygo2 0.6.9 (with PyYAML and matplotlib, which it imports), pytest |
| pdftotext (poppler-utils) | the test that reads the rule values back from the layout rules document |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/nbl_slice.toml` is signed off. While
rows of the specification are not built, the run ends in `SIGNOFF OPEN` and prints what is pending.

## Other targets

| target | does |
|---|---|
| `make layouts` | builds the layouts and netlists without the extractions, as the fault whose lvs is meant to fail needs |
| `make drc`, `make lvs`, `make pex` | `signoff run` with `--only` that check |
| `make sizing` | prints the bitcell, detector and slice sizing tables at every corner and temperature (about 2 min on 8 cores) |
| `make leaves` | runs the leaf testbenches at tt 27 C and prints their figures |
| `make extracted-leaves` | runs the leaf testbenches of the drawn detector and generator on their schematics and on signoff's extraction, and prints each figure's change |
| `make corners` | `signoff run` with `--only spec`, every specification row at every corner and temperature |
| `make mc N=40` | the Monte Carlo write bench at N samples through `signoff sim`, with a short report in `build/mc`; N of 40 is what CI runs, a larger N adds sf at -40 C |
| `make check-rings` | the project's ring-continuity check on every built layout |
| `make study` | the detector study of `doc/study.rst` outside CI: the sweep of CS and T_SEL, the check of the failure-point search, the shmoo of CC0 and CS, the crossings and the report, raw CSV in `build/study`, plots and summary in `doc/study` (its parts took about 2.5 h side by side on 8 cores on 2026-12-23) |
| `make crossings` | the crossings part of the study alone: the write, Monte Carlo, SNM and leaf benches at every process corner with the other passive corner |
| `make loads` | the write bench at every corner of the limits and mc_write at tt and ss_bcs, each without and with the VDDH well's estimate and the bit line coupling extracted from bitcell_2x2, outside CI; tables in `build/loads`, summary in `doc/loads/summary.txt` (doc/benches.rst, Loads) |
| `make rescue` | the failure-point search of mc_write's rescue of the pass-gate stress over the written cell's six devices and the detector's devices, at ss_bcs and tt at -40 C with both loads, outside CI; CSV in `build/study/rescue` (doc/study.rst) |

## Folders

| folder | content |
|---|---|
| `src/nemprim/tech` | `Tech.sg13g2()`: layer numbers read from the kit's technology files, rule values named by rule, kit paths |
| `src/nemprim/tiles` | MOS tiles generated from the kit's PCells through `klayout -zz`, cached in `build/tiles` |
| `src/nemprim/prims` | `stack`, `pair`, `cap_array`, `tap_row`, `guard_ring`, `bitcell` and its tiling |
| `src/nemprim/export` | GDS and pin list writers, and the laygo2 design exporter |
| `src/nemprim/checks` | the ring-continuity check, and the check that every planted fault's run finished |
| `src/nemprim/blocks` | the composed slice and array netlists, `nbl_slice` and `nbl_array`, and the drawn detector and generator with the row drawer that lays them out from their schematics |
| `src/nemprim/benches` | the slice's write, Monte Carlo, energy, leakage and sensing benches, the loads that the drawn slice will carry and the schematic lacks (the VDDH well, the bit line coupling), the array's checkerboard and march benches with their model of the array's addressing and the comparison of their simulator settings (`python -m nemprim.benches.array_compare`), the write benches' stress searches, Monte Carlo's reduced slice and its sample-by-sample comparison with the whole one (`python -m nemprim.benches.cut_check`), the `make mc` report and the runner of the leaf testbenches |
| `src/nemprim/ngspice.py` | ngspice's shared library driven from Python, one circuit loaded once for many analyses |
| `src/nemprim/netlist.py` | the SPICE netlist reader, flattening as ngspice names nets, and the pass-gate finder by connectivity |
| `src/nemprim/measure` | the largest-square SNM measure, also the SNM bench's post script |
| `src/nemprim/sizing` | hand sizing as code, the drawn detector's VDDH well and wiring, and the hand calculations that `make test` sets against the benches |
| `src/nemprim/study` | the detector study: slice variants with other CS and CC0, the failure-point search, the study's jobs, their runner and report, and the runner of `make loads` |
| `netlist` | hand-written schematics of the cells and the slice's leaves, the reference for LVS and benches |
| `benches` | ngspice decks |
| `signoff` | the sign-off configuration, the locked limits, the pending list and the crossings study's configuration |
| `tests` | pytest tests, `tests/cases` for inputs that the project writes, `tests/fixtures` for files from elsewhere, `tests/faults` for the planted faults |
| `doc` | the layout library, bitcell, sizing, bench and study manuals and the design review table |

## Use

```python
from nemprim import Tech, blocks, prims

t = Tech.sg13g2()
cell = prims.bitcell(t)
cell.write("build/gds")     # bitcell.gds, bitcell.spice, bitcell.pins

pair = prims.pair(t, "sg13_lv_pmos", fingers=4, pattern="ABBA", dummies=2)
ring = prims.guard_ring(t, around=pair, kind="ptap")

s = blocks.nbl_slice(t, rows=16, cols=4, assist="selective")
s.write("build/netlist")    # nbl_slice.spice, and nbl_slice.sim.spice with the leaves
```

`make slice` writes the composed netlists of the slice and the array, with the selective assist and
with the always-on variant that shares its CC1, into `build/netlist`.

An unknown kit, such as `Tech("nokit")`, a device the kit does not have, a pattern the finger count
cannot make, and sizes or tilings the rules cannot draw raise an error that names the argument, and
nothing is written.
