# Autra

Autra is a library of analog layout primitives for the IHP SG13G2 1.2 V devices. Each primitive is a Python function that draws a cell with klayout.db on top of the kit's SG13_dev PCells (sg13_lv_nmos, sg13_lv_pmos, rppd), and each is signed off on its own for DRC, LVS and extraction. The first block built from them is the R-string folding amplifier.

## Primitives

| cell | module | what it draws |
|---|---|---|
| source_pair | `autra/source_pair.py` | common-centroid NMOS source-coupled pair, ABBA over BAAB on shared diffusion, dummies at both ends, inside a p+ guard ring |
| guard_ring | `autra/guard_ring.py` | a closed ring of p+ tap on the substrate, or of n+ tap in NWell, joined by Metal1 and labelled with its net |
| resistor_string | `autra/resistor_string.py` | equal rppd segments in one row with a dummy at each end, inside a p+ ring |
| rgc_source | `autra/rgc_source.py` | regulated-cascode tail current source with a folded-cascode error amplifier, on shared-diffusion rows, in p+ and n+ rings |

Both MOS primitives are laid out by the row code in `autra/rows.py`, which turns the fingers of each row so that neighbours share their source and drain strips.

The benches in `benches/` are plain ngspice decks that `signoff` runs over the corners of the specification. Figures that one `.meas` line cannot give are computed by `autra/measure.py` from the data a deck writes. The rgc_op deck runs on a copy of rgc_source whose loop is cut at the gate of M2, which `python3 -m autra.loop` makes from the netlist under test, schematic or extracted. In the same way, the readout deck runs on a copy of the folder whose booster and servo loops are cut, made by `python3 -m autra.readout`. `python3 -m autra.unregulated OUT` writes the folder without its readout regulation at the same sizes, which `signoff sim` takes with `-D folder_schematic=OUT`. The documents in `doc/` describe the primitives, the design review and the run times.

Device sizes live only in the hand-written schematics in `cells/`. The layout generator of a signed-off cell reads its sizes from `cells/CELL.spice`:

    python3 -m autra.build source_pair build/gds/source_pair.gds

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
