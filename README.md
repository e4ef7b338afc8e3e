# cavlet

cavlet is a Python library of layout primitives for the IHP SG13G2 3.3 V devices
(sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh and cap_cmim) and the blocks of a
resistor-based temperature sensor tile that are built from them. The first block
is the Wien-bridge front end of the sensor. Every layout is drawn by our own
generators through the kit's KLayout PCells, and every block is signed off against
the specification in `signoff/`.

## Commands

Two commands do all the set-up on a fresh machine, including the Python virtual
environment in `.venv`.

| command | what it does |
|---|---|
| `make` | builds every layout and netlist into `build/`, then runs `signoff run signoff/wien_bridge.toml` |
| `make test` | builds, runs pytest, runs `signoff run` once on every configuration in `signoff/`, and prints `signoff/pending` |

Other targets are `make build` (layouts, netlists, the Verilog-A model, the LEF and the datasheet page in `build/datasheet`), `make check-rings`
(the guard-ring check on the built rppd array), `make plot` (the sweep at
every corner and the phase plot of the design notes) and `make datasheet` (the
CACE datasheet over its whole grid, on all cores unless `JOBS` says otherwise, the
specification rows of both blocks and the ROM's address timing, and then the
datasheet page). `make check-arrays` checks
the centroids and dummies of both built arrays, and `make check-mirror` compares the
built block with its mirror image about its vertical axis. The cells built so far are
the resistor array rppd_array, the capacitor array cmim_array, the bridge core
wien_core, the bridge drivers driver_pair and the whole block wien_bridge, which
places the drivers and the core inside a supply ring. The library also holds a model of
the bridge core that reads the extracted netlist and the kit's model files, and
the ac and sweep benches hold it against ngspice and fit the phase over
temperature. On the whole block, the power, delay and drive benches measure the
supply current, the delay of each driver chain and the phase lag of the drive.
The block is handed over with a Verilog-A model, `views/veriloga/wien_bridge.va`,
which `make build` writes from the extracted core and the drive lag and compiles
with OpenVAF. The va bench holds the model against one long transient of the
extracted block, which also checks the bridge phase less the drive lag, and the
va_ac bench holds it against the extracted core over temperature. Its LEF
abstract, `views/lef/wien_bridge.lef`, is written by Magic from the GDS, and its
CACE datasheet `cace/wien_bridge.yaml` runs xschem testbenches on the extracted
netlists over corners, temperature and supply. `make datasheet` runs that whole
grid and commits CACE's results into `doc/datasheet/cace`, and pytest runs one
point of it against signoff's figure. Each primitive is also signed off on its own in small test cases,
which pytest writes into `tests/cases` and `signoff/primitives.toml` signs off,
with the extracted R or C of every resistor and capacitor case held against
the kit's PCell value. The trim bench runs 40 Monte Carlo samples of the bridge
core under the kit's statistics, trims each one at 27 C and prints the
temperature error, and `make trim-breakdown` repeats it with one statistic
drawn at a time. `scripts/write_trim_words.py` writes the trim words into the
ROM's contents file `cavlet/rom/contents.txt` from the coefficients that
`benches/trim.py --store` keeps. The trim ROM trim_rom, a via-programmed 16 × 4
array with its precharge, column mux, sense inverters, latches and decoder, is
drawn from that file and signed off by `signoff/trim_rom.toml`, where the read
bench reads all 16 words on the extracted netlist and the leak bench measures
the standby current with the clock stopped low and high. The design notes are
in `doc/`.

## Datasheet

The datasheet of the sensor bridge and the trim ROM is
[`doc/datasheet/wien_bridge.md`](doc/datasheet/wien_bridge.md). It gives the pins,
the specification at every corner with its margins, the CACE figures over
temperature and supply with plots, the trim words and the ROM's timing, energy
and leakage, and it names the run behind each table. It is rendered from the
committed results in `doc/datasheet/cace` and `doc/datasheet/signoff`, and CI
renders it again and holds the committed page and plots equal to the new ones.

| command | what it does |
|---|---|
| `make datasheet-page` | renders the page and its plots again from the committed results, in seconds |
| `make datasheet` | runs the CACE grid, the specification rows of both blocks and the ROM's address timing again, stores their results with the name of each run, and renders the page |

## Tools

The project needs these tools on the machine, as the `chip` machines have them:
KLayout, xschem, Magic, Netgen, ngspice 45, OpenVAF (`openvaf`), the IHP SG13G2 process kit under
`$PDK_ROOT`, and `signoff`, the sign-off command. `.ci/run` installs the Debian
packages that we use by name and checks that the rest are present. CACE 2.13.0,
which runs the datasheet, comes from PyPI into `.venv` with the other Python
packages that `pyproject.toml` names.

`signoff` is the project's sign-off. Its last line decides, and only
`SIGNOFF PASS` means that a configuration is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list in `signoff/pending`, which holds
every figure not yet met and every cell, view and fault of the specification not
yet built.

## Repository

| folder | contents |
|---|---|
| `cavlet/` | the library: technology, PCell placement, the primitives and their test cases, structures, the logic rows, arrays, checks, the bridge model, the temperature fit, the sensor phase, the Monte Carlo headers, the trim study, the trim words, the writer of the Verilog-A model, the reader of CACE runs and the datasheet renderer with its templates in `cavlet/templates`; `cavlet/rom/` holds the ROM's cells, one module each, and its contents file |
| `scripts/` | the layout build entry for KLayout, the writer of the primitive cases, the xschem netlister, the sweep plot, the writer of the trim words, the writer of the ROM array's netlist, the LEF writer and the CACE launcher |
| `xschem/` | schematics and symbols |
| `benches/` | testbenches and command benches, with the curvature, drive lag and trim coefficients that they store from named runs |
| `views/` | hand-over views of wien_bridge, the LEF abstract written by Magic (`scripts/write_lef.tcl`) and the Verilog-A model written by `cavlet/veriloga.py` |
| `cace/` | the CACE datasheet of wien_bridge, its xschem testbenches in `cace/templates` and the include of each corner |
| `signoff/` | configurations, the locked limits files, the pending list |
| `doc/` | design notes, the design review table and, in `doc/datasheet`, the datasheet with the result tables it is rendered from |
| `tests/` | pytest files, the primitive cases (`cases/`, netlists committed and GDS written by pytest), fixtures and planted faults |
