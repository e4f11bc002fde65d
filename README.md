# becket-coil

becket-coil is a Python library of SKY130 layout primitives and the 2.4 GHz VCO core built from
them. The macro is a cross-coupled NMOS LC oscillator for a transmitter that sleeps most of the
time and must oscillate soon after it wakes. Its specification is `signoff/vco.limits.toml`, and
the open items are listed in `signoff/pending`.

## Setting up and running

The project needs Python 3.11, the sky130A kit under `$PDK_ROOT`, Magic, KLayout, ngspice and
the `signoff` command. Only the last line `SIGNOFF PASS` of a signoff run means signed off.

```
python3 -m pip install -e ".[test]"
make
```

`make` draws every layout, writes every schematic into `build/` and runs
`signoff run signoff/vco.toml`. The tests are run with

```
make test
```

which runs the geometry checks on the built coil and on the guard rings of the pair, the bank and the
varactors, pytest, and then the whole signoff run.

## Generators

The differential inductor is drawn by `python3 -m becket_coil.inductor.generate`, which takes the
size as `-D turns=2 -D width=40 -D spacing=2 -D inner=269.08` (um) and the options as
`-D shunt=met4` (a met4 shunt winding under the turns, the default) and `-D shield=li` (a patterned
li ground shield); `-D shunt=` turns the shunt off. It writes `build/gds/ind_diff.gds`, its geometry
in `build/gds/ind_diff.json` and its schematic in `build/spice/ind_diff.spice`. A size that can't be
drawn within the kit's rules is refused with an error and nothing is written.

`python3 -m becket_coil.checks.geometry build/gds/ind_diff.gds --expect build/gds/ind_diff.json`
measures every side of the drawn met5, checks every crossunder's via arrays, the shunt and the
shield, and the slit guard ring, and compares them with the generator's record.

The layouts of the core's primitives are drawn in Magic. `becket_coil/magic.py` renders a Tcl
template from `templates/magic/` and runs it in Magic 8.3 in batch, in a folder of its own under
`build/magic/`. The transistors come from Magic's sky130 device generators, while the placement,
dummies, wiring and guard rings are our own. A run that reports an error, stops before the end of
its script or writes no GDS is refused, and then no GDS of that cell is left in `build/gds/`.

`python3 -m becket_coil.cells.pair` draws the cross-coupled pair into `build/gds/nmos_xpair.gds`,
with the sizes of `VcoParams` (`-D pair_w=60 -D pair_nf=12`), and the schematic generator writes its
netlist to `build/spice/nmos_xpair.spice`. A finger count that is no multiple of 4, a finger below
the generator's minimum width or a width that is no whole number of fingers on the grid is
refused before Magic runs.

`python3 -m becket_coil.cells.bank` draws the switched capacitor bank into `build/gds/cap_bank.gds`
and `python3 -m becket_coil.cells.varactor` draws the varactor pair into `build/gds/varactor.gds`,
both with the sizes of `VcoParams`, and the schematic generator writes `build/spice/cap_bank.spice`
and `build/spice/varactor.spice`. The bank refuses a MIM side outside the generator's limits or off
the 0.01 um steps that it draws exactly, an odd bit count, which its three-row array can't hold
point symmetric, and a switch width that is no whole number of fingers, all before Magic runs. The
schematic counts the varactor's fingers with m, because the generator draws each finger as a device
of its own and LVS multiplies by m alone.

`python3 -m becket_coil.cells.guard` draws `guard_rings`, a p+ substrate ring and an n-well ring
each around one transistor, which signoff checks as a cell of its own until the pfet cells use the
n-well ring.

Extraction can't see a missing or open guard ring, so `python3 -m becket_coil.checks.ring GDS` checks
it on the flattened top cell (`--cell NAME` for another). The p+ ring must be one tap polygon with
exactly one hole under psdm, closed on tap, li and met1, contacted by licon and mcon on every side,
around every device diffusion of the cell and labelled vss on its met1. `--kind n` checks an n-well
ring tied to vdd instead, around the diffusion in the well. The check prints the ring's box, hole,
width and contact counts and exits with 1 on a fault and 2 on a GDS it can't read.

`python3 -m becket_coil.inductor.greenhouse -D ...` prints the Greenhouse inductance of a drawn coil
beside the current-sheet value. `make budget` prints the tank budget over sizes and options and the
coil it chooses.

## Testbenches

| bench | cell | what it prints |
|---|---|---|
| `ind` (`benches/ind.py`) | ind_diff | self-resonance, L and Q from Y11 at 2.4 GHz and their distance from the closed form, and the ratio of extracted to modelled winding capacitance |
| `osc` (`benches/osc.py`) | vco_core | frequency at both ends of the range, and at each end the core current, the differential amplitude and the start-up time |
| `osc_mc` (`benches/osc.py --ends low`) | vco_core | the low end's current, amplitude and start-up time for each mismatch sample |
| `sleep` (`benches/sleep.spice`) | vco_core | supply current in sleep and in the illegal state at codes 0 and 15 and both vctrl ends, and the standby current |
| `wake` (`benches/wake.spice`, `benches/wake.py`) | vco_core | the bias wake time from sleep and the final bias current over its standby value |
| `start` (`benches/start.py`) | vco_core | the reference's equilibria with its loop broken at the gate line, the supply's branch on a ramp against a sweep down from standby, the current after a wake, a ramp and a supply dip, and the start-up's margin |

The `ind` bench merges the segmented coil model into signoff's extraction
(`becket_coil/inductor/merge.py`) and runs ngspice AC sweeps at each corner. The design of the coil,
its model and its figures are in `doc/inductor.rst`.

The VCO schematic is written by `python3 -m becket_coil.cells.vco` (sizes as `-D NAME=VALUE`, see
`VcoParams`) into `build/spice/vco_core.spice`, with the coil's subcircuit. `make mc` runs the
osc_mc and start benches on 300 mismatch samples and prints the spread of each row (`make mc-osc`
and `make mc-start` run one each). `make start-margin` prints, for each run of the start bench in the
last signoff run (or in `RUNS`), the share of the reference's current at which the start-up begins to
act, and `make loop-share`
prints the share of the tail reference that the amplitude loop takes at every corner of the last
signoff run. `make leakage` runs the sleep bench at one corner (`CORNER=fs_1v9_125` unless given)
and prints, for each of its points, the devices that draw the supply current and those that return
it to vss, largest first. The design of the core and its figures are in `doc/vco.rst`.

`make cell-caps` extracts nmos_xpair with `signoff extract` and runs `python3 -m benches.cell_caps
nmos_xpair --extracted build/extracted/nmos_xpair.spice`. It prints the wiring capacitance of outp and
outn to vss and between the two from the extraction, beside a hand estimate of each node's
capacitance to the substrate. The estimate takes the area and edge of the node's drawn poly, li and
metal, with the nets joined through the contacts and named by the labels, times the area and fringe
capacitance of Magic's technology file. Each node's differential load, C_vss + 2 C_between, is
printed as a share of the 160 fF that a tank node may carry before the fixed MIM is trimmed. The
script fails when the extraction and the estimate differ by more than a factor of 2 on either node,
or when a load exceeds the 160 fF.

`make tank-caps` extracts cap_bank and varactor and runs `python3 -m benches.tank_caps`. It prints the
capacitance that each cell puts on outp and on outn at both ends of the range at tt (codes 15 and 0
with run_b low, vctrl at 0.2 V and at vdd less 0.2 V), read as Im(Y)/omega at 2.4 GHz with the other
node held, from the extraction and from the schematic, and which node carries more. The difference
at the high end less that at the low end is printed as a share of the 160 fF that a tank node may
gain at code 0 alone. For the bank it also sums the MIMs drawn on each node with the area and edge
capacitance of the kit's generator, and it fails when the extraction at code 15 lies outside a factor
of 2 of that sum.

## Comparison with the reference documents

`make compare` prints the inductor tables of two reference documents beside the figures of our own
coil model. These are Tables I to V of Yang, Design Considerations of Differential Inductors in CMOS
Technology for RFIC, and Tables 1 to 4 of Xue et al., Layout Design and Optimization of RF Spiral
Inductors on Silicon Substrate. Their processes differ from sky130, so the comparison shows trends
and magnitudes only, and nothing fails on a difference. Yang's figures are read as the half circuit
from one port to the centre tap, so ours are converted as Ls/2, Rs/2, 2 Cf and Rf/2 beside them,
with the segmented model's inductance, energy-weighted capacitance and differential self-resonance.
What is left of the capacitance gap is printed and stated as open. Rows whose shape the text does
not give are drawn square and marked so. A size that our generator can't draw is
printed with the documents' figures and the reason.

The tables are read from `tests/fixtures/yang_tables.csv` and `tests/fixtures/xue_tables.csv`. These
files are written from the documents' text, never by hand, with

```
python3 tests/fixtures/make_document_tables.py REFERENCES
```

where `REFERENCES` is the folder that holds the documents as text files. A cell that the text lacks
is recorded in the CSV as a gap with a note. `make check-fixtures REFERENCES=folder` writes them
again from the text and compares them with the committed files. It is run by hand, because the
text is not part of the repository.

## Layout of the repository

| folder | contents |
|---|---|
| `becket_coil/` | the generators, the kit reader and the views |
| `templates/` | Jinja2 templates of SPICE schematics and Magic scripts |
| `benches/` | testbenches and their measurement scripts |
| `signoff/` | the signoff configuration, the locked specification and the pending list |
| `tests/` | pytest, with `cases/` written here, `fixtures/` taken from elsewhere and `faults/` |
| `doc/` | the design notes and the project's table of the design review |
