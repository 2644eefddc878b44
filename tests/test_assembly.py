"""Drain coil on the macro"""

import klayout.db as kdb
import pytest

from conftest import ROOT, say

LAYOUT = ROOT / "build" / "layout"
ASSEMBLY = "lna_assembly"
MACRO = "lna"
COIL_PINS = ("tank", "vddl")
MET5 = (72, 20)

# Magic writes each use id as this GDS property of the instance
INSTANCE_NAME = 61

# sky130 purposes of a pin's label and of its shape
LABEL_DATATYPE = 5
PIN_DATATYPE = 16

POLYGONS = kdb.Shapes.SPolygons | kdb.Shapes.SBoxes | kdb.Shapes.SPaths


def read(name):
    path = LAYOUT / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make layout draws it")
    say(f"reading {path.relative_to(ROOT)}")
    layout = kdb.Layout()
    layout.read(str(path))
    if layout.cell(name) is None:
        pytest.fail(f"{path} holds no cell {name}")
    return layout


def instance(layout, name):
    found = [item for item in layout.cell(ASSEMBLY).each_inst() if item.property(INSTANCE_NAME) == name]
    assert len(found) == 1, f"{ASSEMBLY} holds {len(found)} instances named {name}"
    return found[0]


def flat(cell, layer, transformation=None):
    """Polygons of a cell and everything under it on one layer, texts left out."""
    iterator = cell.begin_shapes_rec(layer)
    iterator.shape_flags = POLYGONS
    region = kdb.Region(iterator)
    return region.transformed(transformation) if transformation is not None else region


def pin_box(layout, cell, name):
    """The pin shape under one of the cell's own labels, in the cell's coordinates."""
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        pins = layout.find_layer(info.layer, PIN_DATATYPE)
        if info.datatype != LABEL_DATATYPE or pins is None:
            continue
        for text in cell.shapes(layer).each(kdb.Shapes.STexts):
            if text.text_string != name:
                continue
            for pin in cell.shapes(pins).each():
                if pin.bbox().contains(text.text_pos):
                    return pin.bbox()
    pytest.fail(f"{cell.name} has no pin {name}")


def coil_contacts(layout):
    """Where the coil's shapes touch the macro's on the same layer outside the macro's tank and vddl pins, and
    the pins that they touch. Shapes that only abut count as touching."""
    macro = instance(layout, "xmacro")
    coil = instance(layout, "xcoil")
    pins = {name: pin_box(layout, macro.cell, name).transformed(macro.cplx_trans) for name in COIL_PINS}
    allowed = kdb.Region()
    for box in pins.values():
        allowed.insert(box.enlarged(1, 1))

    stray = kdb.Region()
    touched = set()
    for layer in layout.layer_indexes():
        coil_shapes = flat(coil.cell, layer, coil.cplx_trans)
        if coil_shapes.is_empty():
            continue
        contact = coil_shapes.sized(1) & flat(macro.cell, layer, macro.cplx_trans)
        stray += contact - allowed
        for name, box in pins.items():
            if not (contact & kdb.Region(box.enlarged(1, 1))).is_empty():
                touched.add(name)
    return stray.merged(), touched


def macro_difference(layout, reference):
    """Area in um2 of the XOR over every layer of the assembly's macro against the lna cell of reference, both
    flattened in the macro's own coordinates."""
    macro = instance(layout, "xmacro").cell
    signed_off = reference.cell(MACRO)
    keys = set()
    for source in (layout, reference):
        keys |= {(source.get_info(layer).layer, source.get_info(layer).datatype) for layer in source.layer_indexes()}
    area = 0.0
    for key in sorted(keys):
        ours = layout.find_layer(*key)
        theirs = reference.find_layer(*key)
        mine = flat(macro, ours) if ours is not None else kdb.Region()
        other = flat(signed_off, theirs) if theirs is not None else kdb.Region()
        area += (mine ^ other).area() * reference.dbu ** 2
    return area


def test_two_instances():
    layout = read(ASSEMBLY)
    found = sorted((item.property(INSTANCE_NAME), item.cell.name) for item in layout.cell(ASSEMBLY).each_inst())
    say(f"instances: {found}")
    assert found == [("xcoil", "ld_coil"), ("xmacro", "lna")]


def test_coil_touches_only_its_pins():
    stray, touched = coil_contacts(read(ASSEMBLY))
    say(f"coil touches {sorted(touched)}, {stray.count()} contacts elsewhere")
    assert stray.is_empty(), f"the coil touches the macro outside its pins at {[str(box) for box in stray.each()]}"
    assert touched == set(COIL_PINS)


def test_sliver_to_vss_is_caught():
    layout = read(ASSEMBLY)
    macro = instance(layout, "xmacro")
    coil = instance(layout, "xcoil")
    met5 = layout.find_layer(*MET5)

    # find the vss spine under the macro's vss pin
    vss = pin_box(layout, macro.cell, "vss").transformed(macro.cplx_trans)
    spine = flat(macro.cell, met5, macro.cplx_trans).merged().interacting(kdb.Region(vss))
    outline = coil.bbox()

    # draw a 1 um sliver in the coil from its middle to the spine, under the top of both
    y = min(spine.bbox().top, outline.top) - 4000
    sliver = kdb.Box(vss.center().x, y, outline.center().x, y + 1000)
    coil.cell.shapes(met5).insert(sliver.transformed(coil.cplx_trans.inverted()))
    say(f"sliver on met5 from ({sliver.left * layout.dbu}, {y * layout.dbu}) um to the coil's middle")

    stray, touched = coil_contacts(layout)
    say(f"coil touches {sorted(touched)}, {stray.count()} contacts elsewhere")
    assert not (stray & spine).is_empty(), "the sliver onto vss was not caught"


def test_macro_is_lna():
    difference = macro_difference(read(ASSEMBLY), read(MACRO))
    say(f"XOR of the macro against lna.gds: {difference:.6g} um2")
    assert difference == 0


def test_moved_shape_is_caught():
    layout = read(ASSEMBLY)
    macro = instance(layout, "xmacro").cell
    met5 = layout.find_layer(*MET5)

    # move the first met5 shape of the macro's own by 1 um
    shape = next(macro.shapes(met5).each(POLYGONS))
    say(f"moving {shape.dbbox()} right by 1 um")
    shape.transform(kdb.Trans(1000, 0))

    difference = macro_difference(layout, read(MACRO))
    say(f"XOR of the macro against lna.gds: {difference:.6g} um2")
    assert difference > 0
