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

which runs pytest and then the whole signoff run.

## Generators

The differential inductor is drawn by `python3 -m becket_coil.inductor.generate`, which takes the
size as `-D turns=2 -D width=30 -D spacing=2 -D inner=210` (um) and writes
`build/gds/ind_diff.gds`, its geometry in `build/gds/ind_diff.json` and its schematic in
`build/spice/ind_diff.spice`. A size that can't be drawn within the kit's rules is refused with an
error and nothing is written.

## Layout of the repository

| folder | contents |
|---|---|
| `becket_coil/` | the generators, the kit reader and the views |
| `templates/` | Jinja2 templates of SPICE schematics and Magic scripts |
| `benches/` | testbenches and their measurement scripts |
| `signoff/` | the signoff configuration, the locked specification and the pending list |
| `tests/` | pytest, with `cases/` written here, `fixtures/` taken from elsewhere and `faults/` |
| `doc/` | the design notes and the project's table of the design review |
