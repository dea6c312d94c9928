"""XOR of the library's npn13G2 unit against the kit's SG13_dev npn13G2 PCell.

Run with klayout -zz (KLAYOUT_PATH set to the kit's klayout folder):
  klayout -zz -rd gds_dir=build/gds -rd nx="1 2 4 8 10" -r tiles/xor/xor.py
For each Nx it builds the PCell, reads build/gds/npn13G2_nxN.gds, aligns both on the centre
of the emitter window layer (33/0), and XORs every layer the PCell draws; a layer that only
the library draws is a difference too. Texts are compared as (layer, string, position), since
the kit's rule decks recognise the device by them; the PCell's rotated area note ("Ae=...")
is left out and listed. Exit status 1 on any difference or missing input.
"""
import os
import sys

import pya

EMWIND = (33, 0)


def fail(msg):
    print(f"xor: FAIL: {msg}", flush=True)
    sys.exit(1)


def merged_regions(layout, cell):
    """Merged region of each (layer, datatype) that holds polygons, in dbu."""
    out = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        reg = pya.Region(cell.begin_shapes_rec(li))
        if not reg.is_empty():
            out[(info.layer, info.datatype)] = reg.merged()
    return out


def texts(layout, cell):
    """Set of (layer, datatype, string, x, y) of the cell's texts, the area note left out."""
    out = set()
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        for sh in cell.shapes(li).each():
            if sh.is_text() and not sh.text_string.startswith("Ae="):
                out.add((info.layer, info.datatype, sh.text_string, sh.text.x, sh.text.y))
    return out


def emitter_centre(regions, what):
    if EMWIND not in regions:
        fail(f"{what} has no emitter window layer 33/0")
    return regions[EMWIND].bbox().center()


def compare(nx, gds_dir):
    kit = pya.Layout()
    kit.technology_name = "sg13g2"
    kit.dbu = 0.001
    pcell = kit.create_cell("npn13G2", "SG13_dev", {"Nx": str(nx)})
    if pcell is None:
        fail("the kit's SG13_dev npn13G2 PCell could not be built")
    path = os.path.join(gds_dir, f"npn13G2_nx{nx}.gds")
    if not os.path.isfile(path):
        fail(f"{path} is missing (run make layout)")
    lib = pya.Layout()
    lib.read(path)
    if abs(lib.dbu - kit.dbu) > 1e-12:
        fail(f"{path} has dbu {lib.dbu}, the kit {kit.dbu}")
    name = f"npn13G2_nx{nx}"
    cell = lib.cell(name)
    if cell is None:
        fail(f"{path} holds no cell {name}")
    a = merged_regions(kit, pcell)
    b = merged_regions(lib, cell)
    shift = emitter_centre(a, "the PCell") - emitter_centre(b, name)
    bad = 0
    for key in sorted(a):
        ra = a[key]
        rb = b.get(key, pya.Region()).moved(shift.x, shift.y)
        x = ra ^ rb
        area = x.area() * kit.dbu * kit.dbu
        status = "ok" if x.is_empty() else "DIFF"
        bad += status != "ok"
        print(f"nx={nx} layer {key[0]}/{key[1]}: pcell {ra.area() * 1e-6:.4f} um2, "
              f"library {rb.area() * 1e-6:.4f} um2, xor {area:.4f} um2 {status}")
    extra = sorted(set(b) - set(a))
    for key in extra:
        print(f"nx={nx} layer {key[0]}/{key[1]}: drawn by the library, not by the PCell: DIFF")
        bad += 1
    ta = {(l, d, t, x - shift.x, y - shift.y) for (l, d, t, x, y) in texts(kit, pcell)}
    tb = texts(lib, cell)
    for item in sorted(ta ^ tb):
        where = "PCell only" if item in ta else "library only"
        print(f"nx={nx} text {item[0]}/{item[1]} '{item[2]}' at ({item[3]}, {item[4]}) dbu: {where}: DIFF")
        bad += 1
    print(f"nx={nx} texts: {len(ta)} compared, equal: {ta == tb}; left out: the PCell's area note 'Ae=...'")
    return bad


def main():
    gds_dir = globals().get("gds_dir", "build/gds")
    nxs = globals().get("nx", "1 2 4 8 10").split()
    if not nxs:
        fail("no Nx given")
    bad = 0
    for nx in nxs:
        bad += compare(int(nx), gds_dir)
    print(f"xor: {len(nxs)} units, {bad} differing layers")
    sys.exit(1 if bad else 0)


try:
    main()
except SystemExit:
    raise
except Exception as exc:  # a crash is a failure, never a pass
    print(f"xor: FAIL: {exc}", flush=True)
    sys.exit(1)
