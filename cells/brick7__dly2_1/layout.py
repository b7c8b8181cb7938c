from brick7 import dly2


def build(rules):
    return dly2.build(rules, 1)
