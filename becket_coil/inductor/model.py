import math
from dataclasses import asdict, dataclass

from becket_coil import kit
from becket_coil.inductor.crowding import filament_factor
from becket_coil.inductor.geometry import CoilParams, outer_dimension

MU0 = 4e-7 * math.pi
EPSILON_SI = 11.7 * 8.854e-12  # F/m

# Mohan et al., Simple accurate expressions for planar spiral inductances, Table II
CURRENT_SHEET = {
    "square": (1.27, 2.07, 0.18, 0.13),
    "hexagonal": (1.09, 2.23, 0.00, 0.17),
    "octagonal": (1.07, 2.29, 0.00, 0.19),
    "circle": (1.00, 2.46, 0.00, 0.20),
}

# The kit gives no substrate resistivity. We take 10 ohm cm, the value Xue et al. simulate in
# Layout Design and Optimization of RF Spiral Inductors on Silicon Substrate, section 2, for a
# Bi/CMOS substrate (they give 10 to 30 ohm cm as the usual range).
SUBSTRATE_RESISTIVITY = 0.10  # ohm m

MET5 = "sky130_fd_pr__res_generic_m5"
MET4 = "sky130_fd_pr__res_generic_m4"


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
    outer = outer_dimension(params.turns, params.width, params.spacing, params.inner)
    return current_sheet_inductance(params.turns, outer, params.inner, params.shape)


def skin_factor(thickness_um, sheet_ohm, frequency_hz):
    """t / (delta (1 - exp(-t / delta))), with delta from the sheet resistance times t."""
    thickness = thickness_um * 1e-6
    delta = math.sqrt(sheet_ohm * thickness / (math.pi * frequency_hz * MU0))
    return thickness / (delta * (1 - math.exp(-thickness / delta)))


def crowding_onset(width_um, spacing_um, sheet_ohm):
    """f_crit = 3.1 (W + S) Rsheet / (2 pi mu0 W^2), in Hz.

    Kuhn and Ibrahim, Analysis of current crowding effects in multiturn spiral inductors, cited as
    reference 4 of Yang, Design Considerations of Differential Inductors in CMOS Technology for RFIC.
    """
    width, spacing = width_um * 1e-6, spacing_um * 1e-6
    return 3.1 * (width + spacing) * sheet_ohm / (2 * math.pi * MU0 * width * width)


@dataclass(frozen=True)
class Corner:
    res: str = "nom"
    temp: float = 27.0


@dataclass(frozen=True)
class HalfModel:
    met5_squares: float  # skin factor included
    met4_squares: float
    via_ohm: float
    resistance: float  # ohm at the corner, temperature and frequency
    oxide_c: float  # F, winding to substrate
    substrate_r: float  # ohm, under the winding to the guard ring
    substrate_c: float  # F, in parallel with substrate_r


@dataclass(frozen=True)
class CoilModel:
    frequency: float
    ls: float
    rs: float
    cs: float
    halves: dict
    skin_met5: float  # AC over DC resistance applied to the winding, the larger of the two below
    skin_met4: float
    crowding_met5: float  # filament estimate of the winding's AC over DC resistance
    rsh_met5: float
    rsh_met4: float
    dw_met5: float
    dw_met4: float

    def substrate_branch(self, net, omega):
        half = self.halves[net]
        bulk = 1 / (1 / half.substrate_r + 1j * omega * half.substrate_c)
        return 1 / (1 / (1j * omega * half.oxide_c) + bulk)

    def y11(self, frequency=None):
        """Y11 of the pi model with port n grounded and the centre tap open."""
        omega = 2 * math.pi * (frequency or self.frequency)
        series = 1 / (self.rs + 1j * omega * self.ls) + 1j * omega * self.cs
        return series + self.substrate_branch("p", omega)

    def tank_admittance(self, frequency, tank):
        """Current into p per volt between the ports driven at +0.5 V and -0.5 V, with a capacitor tank
        across them; the substrate branches return to ground."""
        omega = 2 * math.pi * frequency
        series = 1 / (self.rs + 1j * omega * self.ls) + 1j * omega * (self.cs + tank)
        return series + 0.5 * self.substrate_branch("p", omega)

    def l_q(self, frequency=None):
        f = frequency or self.frequency
        y = self.y11(f)
        return -1 / (2 * math.pi * f * y.imag), -y.imag / y.real

    def differential(self):
        """Ls, Rs, Cf, Rf of the differential equivalent circuit.

        Yang, Design Considerations of Differential Inductors in CMOS Technology for RFIC, Figure 2.
        """
        omega = 2 * math.pi * self.frequency
        # the two substrate branches are in series between the ports
        shunt = 1 / (1 / self.substrate_branch("p", omega) + 1 / self.substrate_branch("n", omega))
        return dict(ls=self.ls, rs=self.rs, cf=self.cs + shunt.imag / omega, rf=1 / shunt.real)

    def record(self):
        l, q = self.l_q()
        omega = 2 * math.pi * self.frequency
        return dict(frequency_hz=self.frequency, ls_h=self.ls, rs_ohm=self.rs, cs_f=self.cs,
                    l_closed_h=l, q_closed=q, q_bare=omega * self.ls / self.rs,
                    skin_met5=self.skin_met5, skin_met4=self.skin_met4, crowding_met5=self.crowding_met5,
                    differential=self.differential(), halves={k: asdict(v) for k, v in self.halves.items()})


def coil_model(info, corner=Corner(), frequency=2.4e9, kit_name=kit.DEFAULT_KIT):
    """The pi model of a drawn coil from its geometry record (the generator's JSON)."""
    params = info["params"]
    width = params["width"]
    stack = kit.metal_stack(kit_name)
    met5 = kit.sheet_resistor(MET5, corner.res, kit_name)
    met4 = kit.sheet_resistor(MET4, corner.res, kit_name)
    met5_sheet, met4_sheet = met5.at(corner.temp), met4.at(corner.temp)
    met4_factor = skin_factor(stack.met4_thickness, met4_sheet, frequency)
    crowding = filament_factor(info["turn_centre_half_um"], width, stack.met5_thickness, met5_sheet, frequency)
    # skin effect and crowding across the width describe the same loss, so the larger one is taken
    met5_factor = max(skin_factor(stack.met5_thickness, met5_sheet, frequency), crowding)

    # the etch bias dw of the corner narrows every met5 and met4 line, the winding as well as a resistor
    met5_width = width - 2 * met5.dw
    met4_width = width - 2 * met4.dw

    # SUBSTRATE BRANCH
    # the substrate current returns to the guard ring, so its path is the ring distance
    path = info["ring"]["distance_um"] * 1e-6
    halves = {}
    for net, half in info["halves"].items():
        met5_squares = half["met5_length_um"] / met5_width * met5_factor
        met4_squares = half["met4_length_um"] / met4_width * met4_factor
        via = sum(stack.via4_resistance / count for count in half["via_arrays"])
        area = half["met5_area_um2"] * 1e-12
        # an edge that faces the other half across S fringes to it, not to the substrate
        exposed = half["met5_perimeter_um"] - info["facing_length_um"]
        halves[net] = HalfModel(
            met5_squares=met5_squares, met4_squares=met4_squares, via_ohm=via,
            resistance=met5_squares * met5_sheet + met4_squares * met4_sheet + via,
            oxide_c=(half["met5_area_um2"] * stack.met5_area + exposed * stack.met5_fringe) * 1e-18,
            substrate_r=SUBSTRATE_RESISTIVITY * path / area,
            substrate_c=EPSILON_SI * area / path)

    # BETWEEN THE HALVES
    spacing = params["spacing"]
    sidewall = info["facing_length_um"] * stack.met5_sidewall / (spacing + stack.met5_sidewall_offset)
    overlap = (info["crossing_overlap_um2"] * stack.met5_over_met4
               + info["crossing_edge_um"] * (stack.met5_edge_to_met4 + stack.met4_edge_to_met5))
    return CoilModel(frequency=frequency, ls=coil_inductance(CoilParams(**params)),
                     rs=halves["p"].resistance + halves["n"].resistance,
                     cs=(sidewall + overlap) * 1e-18, halves=halves, skin_met5=met5_factor,
                     skin_met4=met4_factor, crowding_met5=crowding, rsh_met5=met5_sheet, rsh_met4=met4_sheet,
                     dw_met5=met5.dw, dw_met4=met4.dw)
