import klayout.db as db

LICON_TO_PSDM = 0.11   # licon.9, which neither the KLayout deck nor Magic codes against psdm itself


def poly_licon_to_psdm(regions, dbu=0.001, spacing=LICON_TO_PSDM):
    """Poly licons closer to psdm than licon.9 allows, as (x, y, distance) in um."""
    for layer in ("licon", "poly", "psdm"):
        if layer not in regions:
            raise ValueError(f"no {layer} shapes to judge licon.9")
    poly_licons = regions["licon"].interacting(regions["poly"]) - regions["licon"].interacting(
        regions.get("diff", db.Region()) + regions.get("tap", db.Region()))
    errors = []
    limit = int(round(spacing / dbu))
    for pair in poly_licons.separation_check(regions["psdm"], limit).each():
        center = pair.bbox().center()
        errors.append((center.x * dbu, center.y * dbu, pair.distance() * dbu))
    for overlap in (poly_licons & regions["psdm"]).each():
        center = overlap.bbox().center()
        errors.append((center.x * dbu, center.y * dbu, 0.0))
    return errors
