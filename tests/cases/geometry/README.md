# Planted geometry faults

Each TOML file here describes one coil with one fault planted in it. The test builds the coil from
`[params]` with the generator, plants the fault, runs the geometry check on the result and expects
it to fail with the text in `says`. A case must change the GDS, the record or both.

| Key | Required | Meaning |
| --- | --- | --- |
| `says` | yes | text that one of the check's messages must contain |
| `[params]` | yes | generator parameters (`turns`, `width`, `spacing`, `inner`, in um) |
| `[[change]]` | no | one edit of the GDS, applied in the order written |
| `[record]` | no | edits of the generator's JSON record, as dotted keys |
| `[figures]` | no | figures that the check must still report, as printed |
| `status` | no | exit status of the command line, 1 (the default) for a failing check, 2 for a record or GDS that cannot be read |

A `[[change]]` has an `action` (`add` or `remove`), a list of GDS `layers` as `[number, datatype]`
pairs and a `box_um` of `[left, bottom, right, top]`. The layout is flattened first, and the box
is added to or cut out of every listed layer.

A key in `[record]` names a value in the record by its path, with list items by position
(`"params.turns"`, `"crossings.0.half_length_um"`). Its value replaces the recorded one. With
`status = 2` the check must refuse the input with an error that contains `says`.

The coordinates of a case follow from the generator's layout of the square winding: turn k of
N (outer = 0) runs from l_in / 2 + (N - 1 - k) (W + S) to that plus W from the centre.
