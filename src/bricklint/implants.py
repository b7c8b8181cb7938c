import klayout.db as db

LICON_TO_PSDM = 0.11   # licon.9, which neither the KLayout deck nor Magic codes against psdm itself
HVTP_GATE_ENCLOSURE = 0.18   # hvtp.3


def poly_licons(regions):
    """licons on poly and on no diffusion or tap."""
    empty = db.Region()
    licon = regions.get("licon", empty)
    return licon.interacting(regions.get("poly", empty)) - licon.interacting(
        regions.get("diff", empty) + regions.get("tap", empty))


def poly_licon_to_psdm(regions, dbu=0.001, spacing=LICON_TO_PSDM):
    """Poly licons closer to psdm than licon.9 allows, as (x, y, distance) in um."""
    for layer in ("licon", "poly", "psdm"):
        if layer not in regions:
            raise ValueError(f"no {layer} shapes to judge licon.9")
    contacts = poly_licons(regions)
    errors = []
    limit = int(round(spacing / dbu))
    for pair in contacts.separation_check(regions["psdm"], limit).each():
        center = pair.bbox().center()
        errors.append((center.x * dbu, center.y * dbu, pair.distance() * dbu))
    for overlap in (contacts & regions["psdm"]).each():
        center = overlap.bbox().center()
        errors.append((center.x * dbu, center.y * dbu, 0.0))
    return errors


def hvtp_gate_enclosure(regions, dbu=0.001, enclosure=HVTP_GATE_ENCLOSURE):
    """pfet gates that hvtp encloses by less than hvtp.3 allows, as (x, y, least enclosure) in um."""
    for layer in ("poly", "diff", "psdm", "hvtp"):
        if layer not in regions:
            raise ValueError(f"no {layer} shapes to judge hvtp.3")

    # a pfet gate is poly and diff inside psdm, as the kit's deck takes it
    gates = regions["poly"] & regions["diff"] & regions["psdm"]
    hvtp = regions["hvtp"]
    limit = int(round(enclosure / dbu))

    # the deck passes a gate clear of hvtp as a standard-threshold pfet, but here every pfet
    # must be hvt, so a gate that hvtp leaves even partly uncovered is reported with no enclosure
    errors = []
    for gate in gates.each():
        single = db.Region(gate)
        if (single - hvtp).is_empty():
            least = min((pair.distance() for pair in hvtp.enclosing_check(single, limit).each()), default=None)
        else:
            least = 0
        if least is not None:
            center = gate.bbox().center()
            errors.append((center.x * dbu, center.y * dbu, least * dbu))
    return errors
