# Planted geometry faults

Each TOML file here describes one coil with one fault planted in it. The test builds the coil from
`[params]` with the generator, plants the fault, runs the geometry check on the result and expects
it to fail with the text in `says`. A case must change the GDS, the record or both.

| Key | Required | Meaning |
| --- | --- | --- |
| `says` | yes | text that one of the check's messages must contain |
| `[params]` | yes | generator parameters (`turns`, `width`, `spacing`, `inner` in um, and `shunt` or `shield` for a coil with a shunt winding or a ground shield) |
| `[[change]]` | no | one edit of the GDS, applied in the order written |
| `[record]` | no | edits of the generator's JSON record, as dotted keys |
| `[figures]` | no | figures that the check must still report, as printed |
| `status` | no | exit status of the command line, 1 (the default) for a failing check, 2 for a record or GDS that cannot be read |

A `[[change]]` has an `action` (`add` or `remove`), a list of GDS `layers` as `[number, datatype]`
pairs and a `box_um` of `[left, bottom, right, top]`. The layout is flattened first, and the box
is added to or cut out of every listed layer.

A key in `[record]` names a value in the record by its path, with list items by position
(`"params.turns"`, `"crossings.0.half_length_um"`). Its value replaces the recorded one, and an
inline table can stand for a whole section such as `shunt` or `shield`. With `status = 2` the
check must refuse the input with an error that contains `says`.

A case that leaves out `shunt` is built without a shunt winding, whatever the generator's default,
so that its coordinates hold.

The coordinates of a case follow from the generator's layout of the square winding: turn k of
N (outer = 0) runs from l_in / 2 + (N - 1 - k) (W + S) to that plus W from the centre.
The shunt stops `shunt_gap` (2 um) short of every crossing window, link and centre-tap strap, and
the shield's top and bottom fingers are centred on x = 0 at a pitch of finger + slot (3 um) and
run out to the shield's edge at ODM / 2 + W / 2. The pieces of the shunt are numbered from the bottom up and then from the left,
like the crossunders.
