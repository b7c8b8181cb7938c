from brick7.template import CellLayout


def build(rules):
    return CellLayout(rules, "brick7__fill_1", 1, cls="fill").finish()
