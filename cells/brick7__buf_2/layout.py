from brick7 import buffer

# two pfet fingers and two nfets in the first stage; four of each at the output
FIRST_LENGTH = 0.25
SECOND_LENGTH = 0.15


def build(rules):
    return buffer.build(rules, "brick7__buf_2", 2, 2, FIRST_LENGTH, SECOND_LENGTH)
