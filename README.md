# Autra

Autra is a library of analog layout primitives for the IHP SG13G2 1.2 V devices. Each primitive is a Python function that draws a cell with klayout.db on top of the kit's SG13_dev PCells (sg13_lv_nmos, sg13_lv_pmos, rppd), and each is signed off on its own for DRC, LVS and extraction. The first block built from them is the R-string folding amplifier.

## Primitives

| cell | module | what it draws |
|---|---|---|
| source_pair | `autra/source_pair.py` | common-centroid NMOS source-coupled pair, ABBA over BAAB on shared diffusion, dummies at both ends, inside a p+ guard ring |
| guard_ring | `autra/guard_ring.py` | a closed ring of p+ tap on the substrate, or of n+ tap in NWell, joined by Metal1 and labelled with its net |
| resistor_string | `autra/resistor_string.py` | equal rppd segments in one row with a dummy at each end, inside a p+ ring |
| rgc_source | `autra/rgc_source.py` | regulated-cascode tail current source with a folded-cascode error amplifier, on shared-diffusion rows, in p+ and n+ rings |
| matched_pair | `autra/matched_pair.py` | two sg13_lv_nmos or two sg13_lv_pmos on one common centroid in two rows on shared diffusion, each terminal shared or separate, in a p+ ring or an n+ ring in NWell |
| resistor_pair | `autra/resistor_pair.py` | two rppd resistors interdigitated in one row of equal segments, in series or in parallel, with a dummy at each end, inside a p+ ring |

The folder's dummy source, `rgc_source_dummy`, is a size variant of rgc_source drawn by the same generator, with the fingers of M1 narrower so that it cancels the far pair's residue on FP. Its tail benches are written from those of rgc_source by `python3 benches/make_dummy_decks.py`.

The MOS primitives are laid out by the row code in `autra/rows.py`, which turns the fingers of each row so that neighbours share their source and drain strips. resistor_string and resistor_pair share the segment code in `autra/segments.py`.

The folder's other matched groups (MB, MC, the boosters and their sinks, the shift sinks, the servo's input pair and its loads, and the load, shift and damping resistors) are cells of their own, `matched_pair_*` and `resistor_pair_*`, each signed off alone at the folder's sizes. Their schematics hold the two device lines of `cells/folder.spice` and are written from it by `python3 -m autra.groups`; `make` reruns it when the folder's schematic changes, and a unit test fails when one is stale.

The benches in `benches/` are plain ngspice decks that `signoff` runs over the corners of the specification. Every folder bench feeds IBIAS with 10 uA from VDD, drives VIN from an ideal voltage source, and holds VREFN and VREFP with ideal sources at the values of `benches/references.spice`. Figures that one `.meas` line cannot give are computed by `autra/measure.py` from the data a deck writes. The rgc_op deck runs on a copy of rgc_source whose loop is cut at the gate of M2, which `python3 -m autra.loop` makes from the netlist under test, schematic or extracted. In the same way, the readout deck runs on a copy of the folder whose booster and servo loops are cut, made by `python3 -m autra.readout`. `python3 -m autra.unregulated OUT` writes the folder without its readout regulation at the same sizes, which `signoff sim` takes with `-D folder_schematic=OUT`. The documents in `doc/` describe the primitives, the design review and the run times.

Device sizes live only in the hand-written schematics in `cells/`, and the references VREFN and VREFP in `benches/references.spice`. The layout generator of a signed-off cell reads its sizes from `cells/CELL.spice`:

    python3 -m autra.build source_pair build/gds/source_pair.gds

## Sizing study

`sizing/` sizes the folding amplifier with Optuna (TPE sampler, fixed seed, fixed trial count) driving batch ngspice, one thread a run. Each trial writes the schematics with its sizes and the plan's estimated wiring into its own folder under `build/sizing/trials/`, runs the dc and ac benches at the seven corners, the settle bench at the hot corners and, when M1 moves, the rout bench at fast_hot and fast_slow_hot. It estimates each crossing's sigma from one source on every matched device and scores the worst normalised margin over the rows of `signoff/folder.limits.toml` and `signoff/folder.toml` and the area. The study runs from a clean clone with

    python3 -m pip install . && python3 -m sizing run --trials 80 --seed 1 --ranges plan

Optuna's journal goes to `build/sizing/journal.log`; `--storage URL` takes an RDB URL of an existing database server instead. `python3 -m sizing report --csv doc/sizing_trials.csv` lists the trials, the best point and the frontier, `python3 doc/plot_trials.py doc/sizing_trials.csv doc/sizing_trials.png` plots them (it needs `pip install .[plot]`), and `python3 -m sizing write --study NAME` writes a trial's sizes into the size fields of the schematics, naming the study in each. The study, its attempts and its results are described in `doc/sizing.rst`.

## Requirements

- The IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`).
- Python 3.10 or newer with the `klayout` module.
- `signoff`, the sign-off command of this machine, with Magic, Netgen, KLayout and ngspice on the PATH. It is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`.

## On a fresh machine

Build every layout and run the sign-off:

    python3 -m pip install . && make

Run the unit tests and the sign-off, as CI does:

    bash .ci/run

`make test` runs the same two steps without installing anything. Build output goes to `build/` and is never committed.

## Sign-off

The specification table `signoff/folder.limits.toml` is a copy of the locked file. `signoff/folder.toml` includes it and lists the cells. `signoff/pending` lists every row, cell and fault of the specification that is not met or not built yet, and CI prints it after each run.
