import argparse
import os
import re


def cores():
    return len(os.sched_getaffinity(0))


def count(text):
    """A number of workers from --jobs (make's JOBS): a whole number of at least 1."""
    if not re.fullmatch(r"[0-9]+", text.strip()) or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of at least 1")
    return int(text)
