# omegapole

omegapole sizes one family of on-chip regulators: the cascode flipped-voltage-follower LDO whose pass device is driven through a source follower and an enhanced super source follower (E-SSF), with the output node as the dominant pole. It builds its own gm/ID tables with ngspice, sizes the cells from them, writes the netlists, benches and layouts, and compares its predictions with simulation.

The first chip (chips/uc1.toml) is a regulator on IHP SG13G2: VIN 3.0 to 3.6 V, VOUT 1.2 V, 0.1 to 5 mA, 100 pF on chip.

## Set-up

On a fresh clone, from the repository root:

```
make          # Python environment, gm/ID tables, sizing, netlists, layouts and the merged extraction
make test     # pytest, including the layout generators
```

The first `make` creates the virtual environment build/venv with `python3 -m venv`, installs the packages listed in pyproject.toml into it and puts the repository on its path. The environment is made once and reused, and it is refreshed only when pyproject.toml changes. `make` then builds the gm/ID tables, sizes the cells and writes their netlists, benches and layouts. Last, it has `signoff extract` extract the regulator ldo with Magic, with wire resistance as well as capacitance (`parasitics = "rc"` in signoff/ldo.toml), and merges the parallel fingers of that netlist back into multi-finger devices (omegapole/merge.py, into build/merged/ldo.spice). Every wire resistor stays, and each merged device meets its fingers' pieces of a net through one added resistor. The regulator's testbenches run on this netlist, because with every finger as its own device they take 2.1 to 3.7 times longer (doc/ldo.rst, section "Layout"). They use ngspice's KLU solver, except the noise testbench, which KLU does not serve. Every testbench but the start-up one sets a nodeset at each node from the sizing report's typical operating point at its load, resets the circuit before each analysis, and lowers ngspice's partial-pivoting threshold (pivrel) to 1e-6, because with ngspice's defaults the operating point of the R/C extraction failed in some mismatch samples. `make test` brings the tables, layouts and extraction up to date and runs pytest in the same environment, which also checks the committed wiring table sizing/ldo_wiring.toml against the fresh extraction. The loop model reads the wiring capacitance of that table, so when a change of the layout moves a net by more than 5 % or 2 fF, the check fails until the table is written again with `build/venv/bin/python -m omegapole.wiring write build/extracted/ldo.spice sizing/ldo_wiring.toml` and the block is sized again. Every KLayout run gets a temporary folder of its own under build/tmp, because the kit's PCell library writes its modules there under fixed names. `make PYTHON=...` uses another interpreter and skips the environment, and `make JOBS=3` runs at most three ngspice processes at a time (the default is one per core). `build/venv/bin/python -m omegapole.netcap build/extracted/ldo.spice NET ... --pieces` sums the wiring capacitance of nets of an extraction, each with its pieces NET__*. `make doc/ldo.png` renders the floorplan picture of the design notes from build/gds/ldo.gds. `make benchmark` times the loop model's sweep of the three loops against the ngspice loop testbench at every corner and prints the ratio of the two times and their largest disagreement; it is not part of the tests.

The rest comes with the machine: Python 3.11 or newer with venv, ngspice 45 with OSDI, KLayout, Magic and Netgen, the ihp-sg13g2 kit under $PDK_ROOT (default /opt/pdk), and `signoff`, the sign-off command. Every Python package that the project imports (numpy, scipy, klayout for our own layout checks, and pytest) is served by PyPI, so no substitute is used. `.ci/run` runs the two commands above, fails if the sizing reports, netlists or benches differ from the committed ones (the reports carry every float at six significant digits, rounded in omegapole/report.py, so that the last bits of a host's floating point never reach them), and then runs `signoff run signoff/ldo.toml`.

## Sign-off

`signoff run signoff/ldo.toml` judges the layouts (drc, lvs, pex) and the specification rows on the extracted netlists. For ldo it takes the merged netlist named by `extracted` in signoff/ldo.toml, which it matches against the schematic and whose capacitance it compares with Magic's. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, which lists what is not built or not met yet, and CI prints that list. signoff/ldo.limits.toml and the locked rows of signoff/pending are copies of the project's locked specification and are never edited here.

## Layout of the repository

| folder | contents |
|---|---|
| chips/ | chip files |
| omegapole/ | the tool: kit, ngspice runs, gm/ID tables, buffer model and sizing, emitters |
| sizing/ | sizing reports written by `omegapole size`, with the predictions for each corner, and the wiring table of the extracted regulator written by omegapole/wiring.py |
| netlist/ | cell netlists written by `omegapole emit` |
| benches/ | signoff benches (written by `omegapole emit`) and their post scripts |
| layout/ | KLayout Python generators, one per cell, the primitives they share (row engine, wide array, MIM and rppd blocks), the block placer with its Metal4 channel, and the floorplan renderer |
| checks/ | our own layout checks: the guard ring around MP, latch-up reach LU.b and the wide-metal spacing rules |
| signoff/ | signoff configuration, the locked limits and the pending list |
| tests/ | pytest, with tests/cases (our inputs), tests/fixtures (files from elsewhere) and tests/faults (patches) |
| doc/ | design notes, the design review and the undershoot study |
