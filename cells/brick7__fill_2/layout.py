from brick7.template import CellLayout


def build(rules):
    return CellLayout(rules, "brick7__fill_2", 2, cls="fill").finish()
