from brick7 import tie


def build(rules):
    return tie.build(rules, False)
