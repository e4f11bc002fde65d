import math

MU0 = 4e-7 * math.pi

# Mohan et al., Simple accurate expressions for planar spiral inductances, Table II
CURRENT_SHEET = {
    "square": (1.27, 2.07, 0.18, 0.13),
    "hexagonal": (1.09, 2.23, 0.00, 0.17),
    "octagonal": (1.07, 2.29, 0.00, 0.19),
    "circle": (1.00, 2.46, 0.00, 0.20),
}


def current_sheet_inductance(turns, outer_um, inner_um, shape="square"):
    """L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2), in henry."""
    if shape not in CURRENT_SHEET:
        raise ValueError(f"no current-sheet coefficients for shape {shape!r}")
    if turns <= 0 or inner_um <= 0 or outer_um <= inner_um:
        raise ValueError(f"current sheet needs turns > 0 and 0 < d_in < d_out (n = {turns}, "
                         f"d_out = {outer_um}, d_in = {inner_um})")
    c1, c2, c3, c4 = CURRENT_SHEET[shape]
    d_avg = (outer_um + inner_um) / 2 * 1e-6
    fill = (outer_um - inner_um) / (outer_um + inner_um)
    return MU0 * turns ** 2 * d_avg * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def coil_inductance(params):
    from becket_coil.inductor.geometry import outer_dimension
    outer = outer_dimension(params.turns, params.width, params.spacing, params.inner)
    return current_sheet_inductance(params.turns, outer, params.inner, params.shape)
