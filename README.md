<!-- ---------------------------------------------------------------------------
  README.md                Trillage, SKY130 analog layout primitives
---------------------------------------------------------------------------- -->

# Trillage

## 1 Overview

Trillage is a Rust library of SKY130 analog layout primitives, with its own
netlister, and the blocks built from them. Its first customer is the column
readout of an image sensor, a programmable-gain amplifier ahead of a 14-bit
two-step SAR ADC. Each cell is described once in Rust and writes its SPICE
netlist, its GDS through gds21 and its LEF abstract through lef21. A golden
schematic for each cell is drawn apart in xschem, so that LVS compares the
layout with a netlist that the same code did not write.

## 2 Set-up

The whole set-up is two commands, run from the repository's root.

| Command     | What it does                                                          |
|-------------|-----------------------------------------------------------------------|
| `make`      | builds every view and golden netlist, and signs everything off        |
| `make test` | runs `cargo test`, and then the same as `make`                        |

The project needs the sign-off command `signoff` on the PATH, beside the
SKY130 kit under `$PDK_ROOT` (sky130A), Rust, xschem, ngspice, Magic, netgen
and KLayout. `signoff` runs the kit's KLayout DRC deck and Magic's full rules,
extracts with Magic, compares with netgen and runs the benches of `benches/`
on the extracted netlists over the corners of the specification. Only a run
whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF
OPEN` has failed only on rows of `signoff/pending`, which `make` prints.

`make` runs each configuration once, whole, against the xschem golden, and
then `signoff run signoff/NAME.toml -D source=netlister --only lvs` against
the netlister's output. After the run of `signoff/primitives.toml` it writes
the datasheet of that run with `trillage datasheet` and fails unless it
equals the committed `doc/primitives_datasheet.rst`. When the figures change,
`make datasheet-update` copies the run's `spec/values.csv` and `report.json`
into `tests/cases/` and rewrites the datasheet, for committing together.

Before the sign-off, `make` draws the fixed parameter sets of the array
generator and of the MOS unit cell in `tests/cases/sweep_cells.txt` with
`trillage sweep`, beside the catalogue's views in `build/`. Each set is a cell of
`signoff/primitives.toml` through the included `signoff/sweep_cells.toml`,
which `make sweep-config` generates from the sweep file. The run of the
primitives judges the sets with the catalogue's cells in DRC, extraction,
LVS against the netlister's output and the LEF check, and no bench measures
them. The run against the netlister repeats their LVS. The sweep's three
faults are planted with those of the catalogue. The datasheet gives the
catalogue's cells alone.

`make test` also runs the bench tests of
`tests/bench/`, the binary test of `tests/binary/`, the test of the gm/ID
table writer in `tests/gmid/` and the tests of the amplifier's loop probe,
offset summary, second-source records and operating-point check in
`tests/opamp/`. It writes the gm/ID tables
before `cargo test`, whose sizing test reruns `trillage size` on them.
`.ci/run` installs
patch and git where they are missing, checks that every tool is present,
creates `$HOME/.xschem` and calls `make test`.

Cargo builds into `target/` of each checkout, and of each copy that signoff
makes for a fault, so that each runs only a binary built from its own
sources. `make views` and `make rings` first run `make binary`, which builds
the binary and refuses it unless `trillage source-hash` prints the hash that
`tools/source-hash` gives of the checkout's sources.

A fresh target folder took 66 s and 69 s to build in two runs of
`taskset -c 0,1 cargo build --release` on this machine, of the sources of
the parent of the commit that wrote this paragraph. In a run of `signoff run
signoff/primitives.toml --only faults` on the same commit and all eight
cores, signoff copied the built target folder with the project, so that each
fault copy rebuilt only the trillage crate, in about 7 s, and the fault check
caught both faults in 67 s.

The sweep's share of a two-core CI run is the difference between the
primitives' sign-off with the sweep and without it. The following table
gives runs with `taskset -c 0,1` on this machine, each of the whole
sign-off and of its LVS against the netlister. The first two were made back
to back in the folders that a run of `.ci/run` had left, with nothing else
running, and the one without the sweep used a copy of
`signoff/primitives.toml` without the sweep's cells and faults. The third
is the run of section 5.

| Sweep    | Source                                | Sign-off | LVS against the netlister | Fault check |
|----------|---------------------------------------|----------|---------------------------|-------------|
| none     | clone of 53f80e5                      | 134 s    | 6 s                       | 43 s        |
| 158 sets | the same clone, with 158 sets         | 450 s    | 68 s                      | 257 s       |
| 122 sets | the run of `.ci/run` of section 5     | 327 s    | 45 s                      | 192 s       |

The 158 sets took 379 s, over the 6 minutes, and the sweep was thinned to
the 122 sets that "MOS arrays, mirrors and pair, datasheet", section 8,
lists. In the run of section 5 they took about 232 s, or 3 min 52 s, more
than the run without the sweep. That run's sign-off times are taken from
the times of the files that it wrote, so they are a few seconds short. The
sweep's three faults cost most of its share, because the copy of each
fault runs DRC on every cell, not only on the set that it names. The
separate sign-off of 223 sets that the sweep had before took 323 s on two
cores.

## 3 Crates

The library uses the following crates from crates.io, at the versions that
`Cargo.lock` holds.

| Crate      | Version | Use                                          |
|------------|---------|----------------------------------------------|
| gds21      | 0.2.0   | GDS writer and reader                        |
| lef21      | 0.2.0   | LEF writer and reader                        |
| chrono     | 0.4.46  | the fixed GDS timestamps                     |
| clap       | 4.6.10  | the command line                             |
| serde_json | 1.0.157 | the sign-off report that the datasheet reads |
| toml       | 0.8.23  | the configuration that the datasheet reads   |

lef21 0.2.0 ends a MACRO line with a semicolon, which its own reader refuses.
The LEF writer removes it.

## 4 Repository

| Path                        | Contents                                           |
|-----------------------------|----------------------------------------------------|
| `src/tech/`                 | layer map and periphery rule values                |
| `src/geom/`, `src/layout/`  | rectangles, transforms, cells, GDS and LEF writers |
| `src/netlist/`              | subcircuits, device cards and the SPICE writer     |
| `src/devices/`              | MOS finger, poly resistor, MIM unit, pnp, contacts |
| `src/prims/`                | MOS arrays, rings, DNW pocket, string, MIM array   |
| `src/tile/`                 | row stacking with alternate rows mirrored          |
| `src/route/`                | straps, trunks, risers and via arrays              |
| `src/check/`                | the ring closure check                             |
| `src/catalogue.rs`          | the cells that `trillage build` writes             |
| `src/sweep.rs`              | the sweep file reader and its sign-off entries     |
| `src/records.rs`            | whitespace-separated records of the table readers  |
| `src/datasheet.rs`          | the primitives datasheet from a sign-off run       |
| `src/size/`                 | gm/ID tables, device sizer and amplifier sizing    |
| `sizes/`                    | amplifier sizes and their simulated records        |
| `study/gmid/`               | the ngspice sweep that writes the gm/ID tables     |
| `study/opamp/`              | loop, offset and start-up decks of the amplifier   |
| `lef/`                      | committed LEF views of the catalogue cells         |
| `tools/`                    | the hash of the sources that the binary carries    |
| `xschem/`                   | golden schematics                                  |
| `benches/`                  | ngspice benches of the specification               |
| `models/`                   | the corrected copy of the kit's poly resistor      |
| `signoff/`                  | configuration, locked limits and `pending`         |
| `tests/`                    | unit tests, cases and fault patches                |
| `doc/`                      | datasheets, checks and the review table            |

`trillage build` writes `build/gds/CELL.gds`, `build/lef/CELL.lef` and
`build/netlister/CELL.spice` for every catalogue cell, or for the cells that
it names, and `make xschem` writes `build/xschem/CELL.spice`. `trillage
--help` and the `--help` of each command give their arguments. Help exits
with status 0, a usage error or an unknown cell with 2, and a failed build or
check with 1. The LEF views are also committed in `lef/`, and sign-off holds
them equal to the built ones, so that a change of an abstract fails until
`make lef-views` has copied the new views and they are committed. `make
rings` runs `trillage check rings` on the GDS of every cell of the catalogue
and of the sweep. The catalogue and each set's enclosure state the rings of
a cell with the netlist instances that each guards, and the check fails
when a ring is open or missing or when a device lies outside a closed ring
stated for it, as "Deep n-well pocket and guard-ring check, datasheet",
section 5, describes. `make sweep-views`
writes the same three views of every set of the sweep file into the same
folders with `trillage sweep`, which refuses a set that has a catalogue
cell's name. Only the catalogue's LEF views are committed and compared.
`make sweep-config` writes the sweep's cell entries of the sign-off with
`trillage sweep --config`. `make gmid` sweeps the kit's two MOS models into the gm/ID tables of
`build/gmid/`, ten ngspice runs that took 56.6 s with `make -j 2` on two cores
from clean, and `trillage gmid` sizes a device from them, as "gm/ID tables and
sizer, datasheet" describes. `make` runs both.

`trillage netlist --form lvs|simulation --out FILE` writes the subcircuits
`bias` and `opamp` of the column amplifier, bias first, from the sizes file
of `--sizes`, by default `sizes/opamp.toml`, on the nets of
`src/size/topology.rs`. Its LVS form is that of the kit's LVS netlists. Its
simulation form is that of the kit's xschem symbols, with the diffusion areas
and perimeters, and with `mult` beside `m` so that a device repeated m times
draws the mismatch of its whole area.

The amplifier's studies run under signoff's own simulator settings. `make
opamp-headers` has `signoff sim` run the one bench of the study
configuration `study/opamp/headers.toml`, whose command keeps the header and
the `.spiceinit` that signoff writes for each of the 15 corners of
`signoff/opamp_full.limits.toml` and for 40 mismatch samples at tt, and
`study/opamp/run.sh` runs every study deck under them. `make opamp-loop`
runs the simulation form as a unity-gain follower with a Tian loop probe and
a 2 pF load at tt, the four passive-extreme corners and the four skewed
corners, at inputs of 0.8, 0.9 and 1.2 V, and prints the loop gain at 1 mHz,
the crossover, the phase margin, the supply current and the current of the
bias resistor. `make opamp-offset` runs the follower at 0.9 V over the 40
samples, proves the seed honoured by running seed 1 twice, and prints each
offset, their mean and their standard deviation. `make opamp-release` solves
the bias and its start-up alone at all 15 corners and the 40 samples, reads
the start-up path's current against the bias branch current, and starts two
more copies of the bias on VDD ramps of 1 µs and 1 ms. Every deck writes its
operating point, and `run.sh` voids a run with any node outside −0.1 V to
VDD + 0.1 V. `make gmid-body` prints the body effect that the sizing's
closed form is fitted to. None of them is part of `make`.

`trillage size` sizes the column amplifier and its bias from the gm/ID
tables, predicts every sizing target at the 15 corners of
`signoff/opamp_full.limits.toml` and at inputs of 0.8, 0.9 and 1.2 V, and writes
`sizes/opamp.toml` and the report "Column amplifier sizing, report". Given
`--second-source sizes/opamp_check.toml`, the report compares its prediction
with the figures that `make opamp-check` records from `make opamp-loop` and
`make opamp-offset`, and given `--release sizes/opamp_release.toml` it
refuses a design whose start-up does not let go in the runs that `make
opamp-release` records. `make opamp-sizing-update` runs them in turn, for
committing together. `cargo test` reruns the search and fails unless both
files equal the committed ones and both records name the committed sizes by
their hash.

## 5 Status

The figures below were recorded from one run of `.ci/run` on a clean clone,
on this machine, limited to two cores with `taskset -c 0,1`, with an empty
HOME and an empty Cargo target folder. The run was of the parent of the
commit that recorded this table, which changed documents only. The sign-off
figures are those of `signoff run signoff/primitives.toml` inside that run,
and every row is held at the three corners tt, ss_hot_rchi and ff_cold_rclo.
The clone lay in a temporary folder with no `../shared/lock` beside it, so
that run marked its lock check not applicable. `signoff lock` in the
checkout passed, and so did the lock check of an earlier clean-clone run
made beside the checkout. Its sizing test, which reruns the search of
`trillage size`, took 625 s of the run. The start-up and second-source rows are those of
the committed records of `make opamp-release` and `make opamp-check`, which
the sizing test reads and CI does not rerun. Their miss is the phase margin
at sf_hot, 1.2 V, which the sizing predicts 5.03° under its second source
against a bound of 5°. The offset σ of 40 samples has no bound of its own
and is held to 15 %, one standard error of such a σ being 11 %.

| Item                                                   | Figure                                     | Limit        | State   |
|--------------------------------------------------------|--------------------------------------------|--------------|---------|
| thirteen cells: drc, lvs with both sources, pex, lef   | clean and matched                          |              | passed  |
| committed LEF views of the thirteen cells              | equal to the rebuilt ones                  |              | passed  |
| `doc/primitives_datasheet.rst`                         | equal to the generator's output on the run |              | passed  |
| ring check, 148 rings of 13 cells and 122 sweep sets   | closed, each device in its stated rings    |              | passed  |
| sweep, 122 sets: drc, lvs against the netlister, pex   | clean and matched                          |              | passed  |
| sweep, 122 sets: lef                                   | true to the layout                         |              | passed  |
| `make gmid`, ten tables, and `trillage gmid` from them | written and read                           |              | passed  |
| `trillage size`, 15 corners at 0.8, 0.9 and 1.2 V      | every sizing target met, margin 0.1 %      |              | passed  |
| `sizes/opamp.toml`, `doc/opamp_sizing.rst`             | equal to a fresh run of `trillage size`    |              | passed  |
| start-up release, 55 runs of `make opamp-release`      | at most 8.7·10⁻¹¹ of the bias current      | 1 %          | met     |
| second sources, 45 figures at nine corners             | 44 agree                                   | item bounds  | 1 miss  |
| second sources, 243 node voltages                      | largest error +10.6 mV                     | 15 mV        | met     |
| second sources, offset σ over 40 samples at tt         | 1.890 mV against 1.499 mV predicted        | 15 %         | differs |
| binary test, the binary of a `ring_gap` copy           | refused, both hashes named                 |              | passed  |
| `nmos_current_ratio`                                   | 0.9846 to 0.9911, least at ff_cold_rclo    | 0.98 to 1.01 | met     |
| `pmos_current_ratio`                                   | 0.9942 to 0.9999, least at ss_hot_rchi     | 0.98 to 1.01 | met     |
| `nmirror_ratio_error`                                  | +0.056 % to +0.079 %, most at ff_cold_rclo | ±1 %         | met     |
| `pmirror_ratio_error`                                  | −0.0005 % to −0.0003 %                     | ±1 %         | met     |
| `pair_offset`                                          | −2.8·10⁻⁶ mV to −2.7·10⁻⁶ mV               | ±0.1 mV      | met     |
| `string_tap_error`                                     | +0.01178 % to +0.01181 %, at tap 3         | ±0.5 %       | met     |
| `mim_ratio_error`                                      | −0.033 % to −0.024 %, most at ff_cold_rclo | ±0.5 %       | met     |
| `resistor_temperature`, own row of finding R12         | −0.280 % to +0.156 %, most at ff_cold_rclo | ±1 %         | met     |
| `pair_offset_sigma`, 40 samples at tt                  | 1.416 mV                                   |              | stretch |
| `nmos_array_match`, `pmos_array_match`                 | +0.0031 % to +0.0040 %, under 10⁻⁵ %       |              | stretch |
| `dnw_pair_offset`                                      | −2.9·10⁻⁶ mV to −2.7·10⁻⁶ mV               |              | stretch |
| `dnw_pair_offset_sigma`, 40 samples at tt              | 1.355 mV                                   |              | stretch |
| `mim_unit_capacitance`                                 | 31.169 fF to 42.085 fF, 36.346 fF at tt    |              | stretch |
| `resistor_temperature_kit`                             | −14.39 % to +29.72 %                       |              | stretch |
| `pnp_vbe`                                              | 572.4 mV to 849.8 mV, 742.7 mV at tt       |              | stretch |
| `pnp_vbe_slope`                                        | 55.02 mV to 97.64 mV, 71.65 mV at tt       |              | stretch |
| areas of `nmos_unit`, `pmos_unit`                      | 23.25 µm², 30.54 µm²                       |              |         |
| areas of `nmos_interdigitated`, `pmos_common_centroid` | 112.32 µm², 181.71 µm²                     |              |         |
| areas of `nmirror`, `pmirror`, `ndiffpair`             | 104.81 µm², 164.67 µm², 245.86 µm²         |              |         |
| area of `ndiffpair_dnw`                                | 345.27 µm²                                 |              |         |
| areas of `ncascode_pair`, `pcascode_pair`              | 172.65 µm², 223.02 µm²                     |              |         |
| areas of `rstring`, `mim_array`, `pnp_unit`            | 135.02 µm², 1309.70 µm², 13.91 µm²         |              |         |
| fault `sparse_contacts`                                | caught by `nmos_current_ratio`             |              | passed  |
| fault `ring_gap`                                       | caught by the ring check                   |              | passed  |
| sweep faults `bus_follows_pads`, `unbridged_diode`     | caught by drc of `draw_02`, `draw_08`      |              | passed  |
| sweep fault `licon_space_only`                         | caught by drc of `edge_01`                 |              | passed  |
| `.ci/run` on two cores                                 | 36 min 28 s                                | 60 min       | met     |

Every row and cell of the run is given in "Layout primitives, datasheet",
which `trillage datasheet` generates. The unit cells are described in "MOS
unit cells, datasheet", the vertical pnp in "Vertical pnp, datasheet", the
arrays, mirrors and pair in "MOS arrays, mirrors and pair, datasheet", and
the deep n-well pocket, `ndiffpair_dnw` and the ring check in "Deep n-well
pocket and guard-ring check, datasheet", and the resistor string, the MIM
array, the choice of the MIM unit and the corrected resistor model in
"Resistor string and MIM array, datasheet", the gm/ID tables and the
sizer in "gm/ID tables and sizer, datasheet", and the amplifier's sizing
with its second sources in "Column amplifier sizing, report". The review findings with the
tests that cover them are in "Trillage design review findings".
