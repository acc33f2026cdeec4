# vinebridge

vinebridge is the front end of a body-temperature sensor for an implant on
IHP SG13G2. It uses the 3.3 V devices and runs straight from a battery rail
of 2.7 V to 3.6 V. The design follows the Wheatstone-bridge sensor of "A
6.6-uW Wheatstone-Bridge Temperature Sensor for Biomedical Applications"
(section II).

The project is a Python library of layout primitives, written as Magic Tcl
with matching xschem symbols and schematics, and the block built from them.
Release one contains the unit-resistor arrays (rsil, rppd, rhigh), the HV
switch pairs, the guard rings and the `wheatstone_bridge` block. The
12-bit trim memory `trim_memory` follows as a schematic with its memory
cells and read benches (`signoff/trim_memory.toml`), its layout and its
program benches still to come. What is not built yet is listed in
`signoff/pending`.

## Documents

| document | what it is for |
|----------|----------------|
| `doc/datasheet.rst` | what a designer reads: each part's function, ports, conditions, figures at every corner with their runs, plots and the faults caught |
| `doc/characterisation.rst` | the runs, probes, attempts, timings and R/C history behind the datasheet's figures |
| `doc/design_review.rst` | the design review's findings, each with its fix and what covers it now |
| `doc/resistor_study.rst` | the resistor study and the bridge sizing |

## Set-up

Two commands are used, both from the repository root and with `PDK_ROOT`
set as described under Tools.

| command     | what it does |
|-------------|--------------|
| `make`      | builds every layout, netlist and view into `build/` |
| `make test` | installs the test extra, builds, extracts the block with wire resistance, runs the tests (pytest), the equation (3) check, the R/C check and `signoff run` on every configuration, then prints `signoff/pending` |

The test extra is the `test` list of `[project.optional-dependencies]` in
`pyproject.toml`, and it must name every third-party package that the
library and its tests import. `make test` installs it with pip, but not the
project itself, which is read from the working tree through `PYTHONPATH`.
Each stage of `make test` prints its time. CI runs `.ci/run`, which checks
the tools and the kit and then calls `make test`.

The schematics and symbols in `xschem/` are generated. After a change to a
primitive, `make views` rebuilds them and copies them there, and sign-off
fails until the committed copies equal the rebuilt ones.

## Tools

The following tools must be on the PATH: Magic, KLayout (the Python module
`klayout`), xschem, ngspice, netgen, Python 3.11 and `signoff`. The kit is
read from `$PDK_ROOT/ihp-sg13g2`, and `PDK_ROOT` must be set in the
environment because there is no default. Every target that uses the kit
stops with a message when `PDK_ROOT` is unset or holds no `ihp-sg13g2`
folder. The environment of this machine sets `PDK=sky130A`, so every IHP run
sets `PDK=ihp-sg13g2` itself.

`signoff` is the project's sign-off command. It judges the built views
against the locked specification in `signoff/*.limits.toml`. A design is
signed off only where the last line of `signoff run` is `SIGNOFF PASS`.
`SIGNOFF OPEN` means that every failure stands on `signoff/pending`.

## Study and sizing

The resistor study and the arm sizing have targets of their own. Both
are described in `doc/resistor_study.rst`.

| command       | what it does |
|---------------|--------------|
| `make study`  | builds the arrays, runs the study and rewrites `data/resistor_study.csv` |
| `make sizing` | prints the bridge sizing computed from `data/resistor_study.csv` |
| `make equation3` | after `make extract`, runs the equation (3) check: the arm resistances of the block extracted with wire resistance against its settled levels and against a clocked servo bench (`doc/datasheet.rst`, section 5.8) |
| `make extract` | extracts the block with wire resistance (`signoff extract`, `-D parasitics=rc`) into `build/extracted/rc` |
| `make rccheck` | after `make extract`, runs the bench of every binding row at the typical corner on that netlist and holds each figure to its limit, in place of the R/C sign-off (`doc/characterisation.rst`, section 6.5) |
| `make cells CELLS="..."` | rebuilds only the named cells over an earlier build, as each fault's build in `signoff/*.toml` does |
| `make picture` | draws `doc/floorplan.png` from the built block's GDS with KLayout |
| `make extract-c` | extracts the block with capacitance only, as it is signed off, into `build/extracted/c` |
| `make plots` | after `make extract-c`, runs the benches behind the datasheet plots and writes them with their data to `doc/plots` |
| `make spread` | after `make extract-c`, runs the process-spread study (200 draws of the global sheet resistances) into `data/process_spread.csv` and its histogram |
| `make crossings` | after `make extract` and `make extract-c`, runs the bridge's current and trim benches and the switch bench at the crossings of corner, supply and temperature into `data/crossings.csv` |
| `make memory-pattern` | runs the trim memory's read_pattern bench (28 reads in one transient) at the typical corner and both supplies on the schematic, outside CI (`doc/characterisation.rst`, section 11.2) |

`make plots`, `make spread` and `make crossings` run outside CI and take
minutes to half an hour. Their data files and plots are committed, and
each says which command wrote it.

The resistor study's data file is generated and committed. A test remakes
it and fails when it differs byte for byte from the committed copy, so a
change to the arrays or to the study is followed by `make study`.

## Layout

| path | content |
|------|---------|
| `vinebridge/` | the library: `tech` (layers and rules), `magic` (Tcl writer), `xschem` (views), `gdsfix` (layers Magic leaves out), `primitives/`, `benches/`, `models` (model-card values), `study` (resistor study), `bridge/` (sizing, block schematic and layout, benches, equation (3), the process-spread study, the datasheet plots), `crossings` (benches at the crossings of corner, supply and temperature), `checks/` (layout checks) |
| `benches/` | ngspice decks |
| `data/` | the resistor study's data (`make study`), the crossings (`make crossings`) and the process-spread draws (`make spread`) |
| `signoff/` | configurations, the locked limits files and `pending` |
| `xschem/` | generated symbols and schematics, committed with their generator |
| `doc/` | the datasheet, the characterisation report, the design review and the resistor study, with the plots and their data in `doc/plots` |
| `tests/` | pytest, with `tests/cases/` for inputs written here |
