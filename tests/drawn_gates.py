"""Gates of a drawn layout, read back from its layers for the layout tests."""

import klayout.db as db

from jambit.cells import drawing


def region(drawn, name):
    top = drawn.top_cell()
    return db.Region(top.begin_shapes_rec(drawn.layer(*drawing.LAYERS[name]))).merged()


def gates(drawn):
    """(model, W, L) of every poly-over-diffusion region, named from its implants."""
    implants = {name: region(drawn, name) for name in ("nsdm", "psdm", "lvtn", "hvtp", "nwell")}
    found = []
    for gate in (region(drawn, "poly") & region(drawn, "diff")).merged().each():
        one = db.Region(gate)
        kind = "nfet" if not (one & implants["nsdm"]).is_empty() else "pfet"
        assert (one & implants["psdm"]).is_empty() == (kind == "nfet")
        assert (one - implants["nwell"]).is_empty() == (kind == "pfet")
        model = f"sky130_fd_pr__{kind}_01v8"
        if not (one & implants["lvtn"]).is_empty():
            model += "_lvt"
        if not (one & implants["hvtp"]).is_empty():
            model += "_hvt"
        box = gate.bbox()
        found.append((model, round(box.height() * drawn.dbu, 3), round(box.width() * drawn.dbu, 3)))
    return sorted(found)
