from brick7.template import CellLayout


def build(rules):
    return CellLayout(rules, "brick7__fill_8", 8, cls="fill").finish()
