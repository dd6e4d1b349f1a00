# argsizer

argsizer builds small burst buffers for the 3.3 V always-on domain of SG13G2 sensor hubs. A buffer is a ring-pointer FIFO of three-transistor gain cells: the hub powers it, fills it, drains it and powers it off. argsizer sizes the periphery from equations, writes one SPICE subcircuit and one klayout.db script per leaf cell, tiles them into one layout with make, and proves its numbers in ngspice.

The first product is hub16x8, 16 words of 8 bits. Today hub16x8 holds the gain-cell array, its two ring pointers and word-line drivers, its column periphery with gated clocks, and its power switch, with ports CLK, WE, RE, EN, D[7:0], Q[7:0], READY, VDD and VSS. The periphery runs on VDDP behind a header that EN turns on; an always-on band on VDD holds the header, the wake logic that raises READY, and the clamps on CLK, WE, RE and Q (power notes). The row band (array and pointers) sits above the always-on band and a column band (column head and column cells), sized by `argsizer size` from specs/hub16x8.toml and proved against its extraction in the sizer rows (sizer notes). hub8x8, 8 words of 8 bits, is built from specs/hub8x8.toml by the same sizer and generators as the second tile of the sizer proof, and signed off beside hub16x8. Retention, the energy levers and the views follow. signoff/pending lists every part that is not built or not met yet.

## Set-up

On a fresh machine, from the repository's root:

```
make signoff      # builds hub16x8 and hub8x8 from source and runs signoff run on each
make test         # passes the tests
```

Both commands first install the package and its Python dependencies into build/venv. A whole sign-off of hub16x8 runs 62 simulations of the extracted tile and of copies with planted faults, and that of hub8x8 six more; doc/budget.md gives their time on eight cores.

## Tools you need

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction and the specification's rows. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 | Simulation, with PDK=ihp-sg13g2, the kit's .spiceinit and cornerMOShv.lib |
| Magic, Netgen, KLayout | Extraction, LVS and DRC under `signoff` |
| IHP SG13G2 kit | In $PDK_ROOT/ihp-sg13g2 |
| Python 3.11 | The package; numpy, pandas, spicelib and klayout come from PyPI |

## Building one tile by hand

```
build/venv/bin/argsizer size --spec specs/hub16x8.toml --out build/sizes/hub16x8.json
build/venv/bin/argsizer compile --words 16 --bits 8 --sizes build/sizes/hub16x8.json --out build/hub16x8
make -C build/hub16x8 PYTHON=$PWD/build/venv/bin/python
```

size draws the tile in memory, measures its loads and sizes its cells until no size moves, about a minute; it prints the sizes and the predicted delays, edges and energy at each corner, and writes them to the sizes file. compile writes the leaf netlists and layout scripts, the tile netlist hub16x8.spice, the tiler tile.py, footprints.json, floorplan.json, a copy of the sizes file as sizes.json and a Makefile. make draws each leaf cell and then the tile, build/hub16x8/hub16x8.gds. `make all` runs the three steps for hub16x8 and for hub8x8, and then writes hub8x8's own bench decks (Benches). Nothing under build/ is committed. compile also takes a hand-set sizes file, such as tests/cases/hand_sizes.json.

## Specification files

A specification file, such as specs/hub16x8.toml, holds what `argsizer size` sizes a tile for. argsizer.spec reads it and checks every key.

| Key | Unit | Meaning |
|---|---|---|
| kit | | Process kit, ihp-sg13g2 |
| words, bits | | Tile size |
| vdd | V | Nominal supply |
| clock_period_ns | ns | Clock period to size for |
| hold_us, hold_temp | us, C | Longest hold with the clock stopped, and its temperature |
| [[corner]] name, process, vdd, temp | V, C | One table per corner, with process tt, ss, ff, sf or fs |

The corners are those of the matching locked limits file, and a test keeps them equal. A missing or garbled file, an unknown or missing key, a size or time of zero or less, or an unknown kit is refused with one line that names the file and the key.

## Benches

`signoff run` judges the rows of the specification on the extracted tile. You can run one bench while you work:

```
signoff sim signoff/hub16x8.toml write                          # stored 1 and 0 and the write hold, at tt, ss and ff
signoff sim signoff/hub16x8.toml pattern --corner tt --samples 0  # the 32-access pattern and its energy
signoff sim signoff/hub16x8.toml wake                           # a cold wake and a re-wake, at tt, ss and ff
signoff sim signoff/hub16x8.toml leakage --corner ff --at temp=85  # supply current with EN low
```

The write bench writes 16 words and prints write.stored_one_v, write.stored_zero_v and write.hold_margin_ns, and write.vddp_droop_mv, the largest drop of VDDP below VDD from the first rising CLK edge to the last, a study figure that no row judges. The pattern bench writes 16 words and reads them back on the Q ports, and prints pattern.bit_errors and pattern.energy_pj. The wake bench wakes the tile from VDD at 0 V, writes five words and reads three, holds EN low for 200 ns and wakes it again, and prints wake.ready_ns, the later wake from EN to READY, and wake.inrush_ma (wake notes). The leakage bench powers the tile up with EN low and never raises it, holds CLK, WE, RE and D low and then high, and prints leakage.low_ua and leakage.high_ua, the mean VDD current of each state, leakage.off_ua, the larger, and VDDP's mean level in each window. Each bench hands its data to a post script in benches/, which computes the figures. `python3 benches/leakage_op.py RUN_FOLDER` compares each state's window of a leakage run with an operating point of the same netlist, with VDDP held at the window's level, and exits non-zero when they differ by more than 5 % (leakage notes). benches/pattern.sp is generated: edit the table in benches/make_pattern.py and run `python3 benches/make_pattern.py`.

Every deck on the tile powers it up with EN low, VDD rising from 0 V to vdd over 10 ns. EN rises at en_at, 10 ns, and the first rising CLK edge comes three cycles later, at 70 ns at the 20 ns period and at 40 ns at the stretch rows' 10 ns, after the wake has ended (power notes). Each Q and READY drives 10 fF.

The committed decks instantiate hub16x8. For another tile, `make all` writes its decks into its build folder from its netlist. signoff/hub8x8.toml runs the pattern and sizer decks from there:

```
python3 benches/make_pattern.py --tile build/hub8x8                # build/hub8x8/pattern.sp, for the tile's 8 words
python3 benches/deck_for_tile.py benches/sizer.sp --tile build/hub8x8  # build/hub8x8/sizer.sp, on hub8x8
```

make_pattern.py reads the tile's name and word count from build/hub8x8/hub8x8.spice. Its pattern for n words writes word 1, idles one edge, writes words 2 to n-1 and 0, and reads them back the same way, with 0x01 in word 0 and 0x80 in word n-1. The post script takes the same folder (`pattern_post.py --tile build/hub8x8`) and divides the energy by n. deck_for_tile.py changes only the Xdut line, and refuses a tile without every net and instance that the deck probes.

You run the benches yourself on a design's netlist with `argsizer bench`, and its whole sign-off with `argsizer signoff`:

```
build/venv/bin/argsizer bench build/hub16x8 --short --corners tt,ss,ff --mc 40 --seed 7
build/venv/bin/argsizer signoff build/hub16x8
```

bench runs the benches of signoff/hub16x8.toml through spicelib and ngspice on the schematic netlist build/hub16x8/hub16x8.spice, or with `--extracted` on build/signoff/hub16x8/netlists/hub16x8.spice, which `signoff run` extracted. Each run has its own folder under build/bench/hub16x8, holding the kit's .spiceinit with `set num_threads=1`, and the runs share the cores. A line is printed as each run ends, such as `bench: run 3/12 write tt sample 0 ... 41 s`. A table per bench follows, and the figures are written to build/bench/hub16x8.csv, one row per run with its bench, corner, sample and seed. bench reads no limit and prints no pass or fail, since only `signoff run` judges the specification.

| Option | Default | Meaning |
|---|---|---|
| `--benches` | every [[bench]] | Benches of the configuration, by name |
| `--corners` | every [[corner]] | Corners of the included limits file, by name |
| `--mc N` | 0 | Mismatch samples at each corner, run after the nominal run (sample 0) |
| `--seed S` | 1 | Sample n runs with `.option seed=S+n` |
| `--short` | off | Runs the short forms that sign-off runs |
| `--extracted` | off | Runs the extracted netlist in place of the schematic one |
| `--csv`, `--work` | build/bench/NAME.csv, build/bench/NAME | The CSV and the folder of the run folders |
| `--jobs` | one per core | ngspice runs at a time |

A run deck is laid out in signoff's order. The deck's title line comes first, then cornerMOShv.lib at the corner's process (section mos_tt, mos_ss or mos_ff), `.option seed` with the configuration's [spice] options, the temperature, vdd and the netlist. The deck's body follows without its comments, .end, models or own copies of the netlist's cells. The supply vdd and the corner's parameters are appended once more, since the last .param wins in ngspice 45. Only the hv models are loaded, where signoff loads every corner library of the kit, so a deck for lv devices, resistors or capacitors does not run here. With `--extracted`, a probe of an inner net such as v(xdut.xcell_0_0.sn) is renamed v(xdut.xcell_0_0_sn), as signoff renames it. A post script runs after its deck from the project's root, with SIGNOFF_DIR naming the run folder.

A figure is every `name = number` line that a deck and its post script print, and is named BENCH.NAME in the CSV. Where a deck prints a name more than once, such as the pointer bench's level, the table keeps the last value and a note says so. A missing folder or netlist, an unknown corner or bench, an ngspice error, a failed measure, a garbled figure or a failed post script stops bench with a message and exit status 2. The CSV of an earlier run is removed before the first run, so a stopped bench leaves none.

Mismatch is switched on by the model section. The mos_tt_mismatch, mos_ss_mismatch and mos_ff_mismatch sections of cornerMOShv.lib include sg13g2_moshv_mod_mismatch.lib, whose devices draw threshold, mobility, width and length with agauss while their parameter mm_ok is 1, its default there. ngspice seeds agauss from `.option seed`, as signoff does, so the same seed gives the same figures. A run at seed N draws the mismatch that signoff draws at seed N, which `signoff run` labels sample N under its default `--seed 0`, so `--seed 1 --mc 40` gives signoff's samples 2 to 41. A test checks this on the two-inverter case design in tests/cases/bench_project. ngspice skips `.option seed=0` with a warning and then seeds itself, so `--seed` must be 1 or more.

A deck gets a long form with a comment line such as `* long: hold_us=1000`. Without `--short` its parameters are appended after the deck's own, so they win, and the CSV's form column says long. No deck in benches/ has one today, so `--short` changes nothing yet.

`argsizer signoff build/hub16x8` runs `signoff run signoff/hub16x8.toml` from the project's root, the folder that holds signoff/. Its output, last line and exit status are passed through unchanged.

## Studies

Benches that no row judges are studies. You run them by hand, and the design notes in doc/ record their figures with the command that made them.

```
signoff sim signoff/hub16x8.toml pointer                              # word lines after every edge, at tt, ss and ff
signoff sim signoff/hub16x8.toml pointer_hold --corner ff --at temp=85  # CLK stopped low for 100 us
signoff sim signoff/hub16x8.toml idle --corner tt                     # energy of an idle, a write and a read cycle
signoff sim signoff/hub16x8.toml wake_check                           # EN to READY and the inrush, at tt, ss and ff
signoff sim signoff/hub16x8.toml droop_check --corner ss              # VDDP's lowest level over six writes
make race                                                             # race of two pointer rings with skewed clocks
make drawn-cases                                                      # drc, lvs and pex of the layout size cases and hub8x8
```

Six scripts report on a tile or a run's files. Each stops with a message and a non-zero exit when an input is missing or garbled.

| Command | Reads | Prints |
|---|---|---|
| `python3 -m argsizer.netcap NETLIST --nets 'WBL*' --dq` | An extracted netlist | Wiring capacitance of named nets, and the largest D-to-Q coupling |
| `python3 -m argsizer.energy NETLIST benches/activity_hub16x8.toml` | An extracted netlist and an activity table | Energy of an idle, a write and a read cycle, estimated by part |
| `python3 -m argsizer.runstats RUN_FOLDER` | A signoff run folder, run again with `rusage all` | Transistors, Newton iterations, time points and CPU seconds |
| `python3 -m argsizer.loads --words 16 --bits 8 --sizes tests/cases/hand_sizes.json --nets 'WWL*'` | The tile's drawn geometry, built in memory | Wiring by layer and wiring capacitance of named nets, from the kit's extraction rules |
| `python3 -m argsizer.domains build/hub16x8/hub16x8.spice` | A tile netlist | The supply of each instance's pmos n-wells and sources; fails where the always-on part is off VDD or another periphery cell off VDDP |
| `python3 -m argsizer.supply build/signoff/hub16x8.sim.sizer/spec/sizer/ss` | A sizer bench run folder at ss | The worst edge's header current, written to argsizer/data/supply_current.json, which the sizer sizes the header from (sizer notes) |

## Device constants

The sizer's device and wire constants live in argsizer/data/device_constants.json. The file is generated: after a kit update you measure it again with `build/venv/bin/argsizer characterise --out argsizer/data/device_constants.json` and commit the result. doc/characterise.md gives the definitions and the figures.

## Repository

| Path | Contents |
|---|---|
| argsizer/ | The Python package; argsizer/cells/ holds one module per leaf cell, argsizer/data/ the generated device constants |
| specs/ | Specification files for the sizer |
| benches/ | ngspice decks with a title line, run by `signoff sim` and `signoff run` |
| signoff/ | hub16x8.toml, hub8x8.toml, the locked limits files and the pending list |
| tests/ | pytest; tests/cases/ holds the inputs the tests use, among them the hand-set sizes of the first tiles |
| doc/ | Design notes, the design-review table and the datasheets |
| .ci/run | Installs, tests, builds every design and signs each off |
