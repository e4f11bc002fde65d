import gdstk

from becket_coil import kit
from becket_coil.inductor.geometry import NM, CoilParams, GeometryError, draw, outer_dimension

LAYERS = kit.GDS_LAYERS
MERGED = ("met5", "met4", "tap", "li", "met1", "psdm")


def _polygons(points_nm, layer):
    number, datatype = LAYERS[layer]
    return [gdstk.Polygon([(x / NM, y / NM) for x, y in p], layer=number, datatype=datatype) for p in points_nm]


def _union(polygons, layer):
    number, datatype = LAYERS[layer]
    return gdstk.boolean(polygons, [], "or", precision=1e-3, layer=number, datatype=datatype)


def build_cell(drawing, name="ind_diff"):
    cell = gdstk.Cell(name)
    bands, rest = [], []
    for group, shapes in drawing.met5_groups:
        (bands if group == "band" else rest).extend(shapes)
    winding = gdstk.boolean(_polygons(bands, "met5"), _polygons(drawing.windows, "met5"), "not",
                            precision=1e-3)
    met5 = _union(winding + _polygons(rest, "met5"), "met5")
    cell.add(*met5)
    for layer, shapes in drawing.shapes.items():
        polygons = _polygons(shapes, layer)
        cell.add(*(_union(polygons, layer) if layer in MERGED else polygons))
    for text, layer, x, y in drawing.labels:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.Label(text, (x / NM, y / NM), layer=number, texttype=datatype))
    return cell


def measured_odm(cell):
    number, datatype = LAYERS["met5"]
    xs = [x for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)
          for x, _ in polygon.points]
    return max(xs) - min(xs)


def build(params=CoilParams(), name="ind_diff", kit_name=kit.DEFAULT_KIT):
    drawing = draw(params, kit_name)
    cell = build_cell(drawing, name)

    odm = outer_dimension(params.turns, params.width, params.spacing, params.inner)
    drawn = measured_odm(cell)
    if abs(drawn - odm) > 1e-3:
        raise GeometryError(f"drawn outer dimension {drawn:.3f} um differs from ODM = {odm:.3f} um")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    info = dict(drawing.info)
    info["odm_drawn_um"] = round(drawn, 3)
    return library, info
