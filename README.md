# MOLT

MOLT generates level-shifter standard cells for IHP SG13G2 from a topology name and its sizing parameters. Each cell is drawn from one topology description, which also yields its CDL netlist, its LEF abstract and its Verilog model. The cells are double-height (7.56 um, site `DoubleSite`) and sit in the kit's 3.78 um rows next to the cells of `sg13g2_stdcell`.

## Cells

| cell | function | input swing | output swing | state |
|---|---|---|---|---|
| MOLT_LSHV_X1 | Y = A | VSS..VDD | VSS..VDDIO | drawn |
| MOLT_TAPH | high-well tap, VDDH decoupling | | | drawn |
| MOLT_LSCI_X1 | Y = A | VSS..VDD | VDD..VDDH | drawn, rows open |
| MOLT_LSC_X1 | Y = A | VSS..VDD | VDD..VDDH after settling | drawn, comparison base, stress rows open |

The cells are described in `doc/lshv.rst`, `doc/lsci.rst`, `doc/lsc.rst` and `doc/frame.rst`, and their timing, energy and leakage in `doc/datasheet.rst`. The file `signoff/pending` lists the rows that a drawn cell does not meet yet, with their measured values, and the cells that are planned and not yet built.

## Use

The make targets below do all the set-up on a fresh machine and then the work. Each creates `.venv` and installs the package with its Python imports (gdstk, klayout, numpy and pytest, all from PyPI) on first use.

| command | what it does |
|---|---|
| `make` | draws every cell and writes `build/gds/CELL.gds`, `build/cdl`, `build/lef` (with `molt_site.lef`) and `build/verilog` |
| `make test` | runs the tests |
| `make views` | copies the rebuilt LEF, CDL and Verilog views over the committed ones in `lef/`, `cdl/` and `verilog/` |
| `make liberty` | extracts every cell with `signoff extract` and characterises it at typ and slow into `build/lib/molt_typ.lib` and `build/lib/molt_slow.lib` |
| `make block` | places and routes the shifter bank of `block/` with OpenROAD-flow-scripts in `build/block` and checks that no high net reaches a kit cell; see `doc/block.rst` |
| `make liberty-views` | copies the rebuilt libraries over the committed ones in `lib/`; run `make views` after it, because the Verilog delays come from `lib/` |

`make` needs no tool beyond the Python imports. Most tests need none either, but the tests below fail when their tool or kit is missing.

| tests | need |
|---|---|
| `tests/test_rules.py` | the kit under `$PDK_ROOT` and KLayout on the path, whose runs of the kit's DRC decks give the rule names |
| the simulation tests in `tests/test_lsci_benches.py`, `tests/test_stress.py` and `tests/test_liberty.py` | ngspice on the path, and the kit under `$PDK_ROOT` for the kit's models |
| the block placement in `tests/test_placement.py` | OpenROAD on the path, `$PDK_ROOT` and `$FLOW_HOME` |

A single topology can be built with `.venv/bin/python -m molt build --topology lshv`, at its smallest drive strength unless `--drive` names another. An unknown topology or a drive that the topology cannot build is refused with a message, and nothing is written.

The rule table `molt/rules/sg13g2.toml` is generated from the kit by `.venv/bin/python -m molt.rules.generate` and is committed with its generator. The capacitor lengths of MOLT_LSCI_X1 in `molt/topology/lsci_sizing.toml` are written by `.venv/bin/python -m molt.char.cup` from an extraction of the cell and are committed with their generator. `.venv/bin/python -m molt.char.cup --check` compares a fresh extraction with the targets.

## Tools

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, KLayout, Magic, Netgen and OpenROAD on the path, and the sign-off command `signoff`. `signoff run signoff/molt.toml` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item has its entry in the pending list.

`.ci/run` installs what the project uses, runs `make test`, builds the cells, characterises them, places and routes the shifter bank, runs the whole sign-off and prints the pending list.
