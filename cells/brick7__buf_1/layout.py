from brick7 import buffer

# one pfet finger and an nfet in the first stage; two pfet fingers and two nfets at the output
FIRST_LENGTH = 0.15
SECOND_LENGTH = 0.16


def build(rules):
    return buffer.build(rules, "brick7__buf_1", 1, 1, FIRST_LENGTH, SECOND_LENGTH)
