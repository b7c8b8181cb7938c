from brick7.template import CellLayout


def build(rules):
    return CellLayout(rules, "brick7__fill_4", 4, cls="fill").finish()
