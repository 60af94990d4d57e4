# ==============================================================================
# pcells.py  Access to the SG13_dev PCell library
# ==============================================================================

import os

import klayout.db as db

from andlay import tech

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


class KitMissing(RuntimeError):
    pass


def library():
    """The SG13_dev library; present only under klayout -zz with KLAYOUT_PATH at the kit."""
    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        hint = os.environ.get("KLAYOUT_PATH", "(unset)")
        raise KitMissing(f"PCell library {LIBRARY} not loaded; run under 'klayout -zz -r' with "
                         f"KLAYOUT_PATH at the kit's klayout folder (now {hint})")
    return found


def new_layout():
    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = tech.DBU
    return layout


def place(layout, name, parameters):
    """A PCell variant of SG13_dev; every parameter goes in as given (strings such as '2u')."""
    library()
    cell = layout.create_cell(name, LIBRARY, parameters)
    if cell is None:
        raise KitMissing(f"PCell {name} not found in {LIBRARY}")
    return cell


def mos(layout, kind, finger_width, length, fingers):
    model = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}[kind]
    return place(layout, {"n": "nmos", "p": "pmos"}[kind], {
        "model": model,
        "w": tech.um_text(finger_width * fingers),
        "ws": tech.um_text(finger_width),
        "l": tech.um_text(length),
        "ng": str(fingers),
        "m": "1",
    })


def tap(layout, kind, width, length):
    return place(layout, {"p": "ptap1", "n": "ntap1"}[kind],
                 {"w": tech.um_text(width), "l": tech.um_text(length)})


def via_stack(layout, bottom, top, columns=1, rows=1):
    return place(layout, "via_stack", {"b_layer": bottom, "t_layer": top,
                                       "vn_columns": columns, "vn_rows": rows})
