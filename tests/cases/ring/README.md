# Planted guard ring faults

Each TOML file here describes one nmos_xpair layout with one fault planted in its guard ring. The
test draws the pair from `[params]` with the generator, applies the changes, runs the ring check
on the result and expects it to fail with the text in `says`.

| Key | Required | Meaning |
| --- | --- | --- |
| `says` | yes | text that one of the check's messages must contain, or a list of such texts |
| `count` | no | the number of problems the check must report |
| `[params]` | no | sizes of `VcoParams` (`pair_w`, `pair_nf`, `pair_l`); the defaults when left out |
| `[[change]]` | yes | one edit of the GDS, applied in the order written |

A `[[change]]` with `action` `add` or `remove` has a list of GDS `layers` as `[number, datatype]`
pairs and a `box_um` of `[left, bottom, right, top]`. The layout is flattened first, and the box
is added to or cut out of every listed layer. A `move_label` change has a `text` and a `to_um` of
`[x, y]`, and moves every label of that text on met1 (68/5 and 68/16) there.

At the default size the ring's tap runs from 5.135 to 5.545 um on either side of x = 0 and from
6.22 to 6.63 um on either side of y = 0. The li is 0.04 um and the met1 0.06 um inside the tap's
edges, and the vss label is at (0, -6.425) um. At pair_w = 40 and pair_nf = 8 the sides lie at
4.175 to 4.585 um and the top and bottom are unchanged.
