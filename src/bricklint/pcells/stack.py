import math

import klayout.db as db

from .devices import box_writer, devices


def column_pitch(device, contacted):
    return device.licon_gate + device.licon + device.licon_gate if contacted else device.poly_space


def end_length(device, contacted):
    return device.licon_diff_end + device.licon + device.licon_gate if contacted else device.diff_past_gate


def stack_length(rules, gates, length, contacts):
    """Diffusion length along x of a stack of gates of the given length."""
    if len(contacts) != gates + 1:
        raise ValueError("contacts needs one flag for each of the gates + 1 diffusion columns")
    device = devices(rules)
    total = gates * length
    for index, flag in enumerate(contacts):
        contacted = flag == "1"
        if index in (0, gates):
            total += end_length(device, contacted)
        else:
            total += column_pitch(device, contacted)
    return total


def licon_rows(rules, width):
    """Count and first offset of licons in a column across a diffusion of this width."""
    device = devices(rules)
    licon, space = device.licon, device.licon_space
    count = max(1, int((width - 2 * device.licon_diff_side + space) / (licon + space) + 1e-9))
    span = count * licon + (count - 1) * space
    return count, math.floor((width - span) / 2 / device.grid + 1e-9) * device.grid


def draw_stack(rules, box, w, l, gates, contacts, li, endcap_bottom, endcap_top):
    """Diffusion, gates, licon columns and their li1 of a stack, through box(layer, left, bottom, right, top)."""
    device = devices(rules)
    licon, space, li_licon = device.licon, device.licon_space, device.li_licon
    box("diff", 0, 0, stack_length(rules, gates, l, contacts), w)
    count, offset = licon_rows(rules, w)

    x = 0.0
    for index, flag in enumerate(contacts):
        contacted = flag == "1"
        if index == 0:
            span = end_length(device, contacted)
            licon_left = device.licon_diff_end
        elif index == gates:
            span = end_length(device, contacted)
            licon_left = x + device.licon_gate
        else:
            span = column_pitch(device, contacted)
            licon_left = x + device.licon_gate
        if contacted:
            strap = not li or li[index] == "1"
            for row in range(count):
                bottom = offset + row * (licon + space)
                box("licon", licon_left, bottom, licon_left + licon, bottom + licon)
            top = offset + count * licon + (count - 1) * space
            if strap:
                box("li1", licon_left, offset - li_licon, licon_left + licon, top + li_licon)
        x += span
        if index < gates:
            box("poly", x, -endcap_bottom, x + l, w + endcap_top)
            x += l


class Stack(db.PCellDeclarationHelper):
    """Gates in a row along x over one diffusion, with licon columns where a node leaves."""

    def __init__(self, rules):
        super().__init__()
        self.rules = rules
        endcap = rules.get("devices.poly_endcap")
        self.param("kind", self.TypeString, "n or p", default="n")
        self.param("w", self.TypeDouble, "Width (um)", default=0.42)
        self.param("l", self.TypeDouble, "Length (um)", default=0.15)
        self.param("gates", self.TypeInt, "Gates in series or as fingers", default=1)
        self.param("contacts", self.TypeString, "1 where a column has licons, one flag a column", default="11")
        self.param("li", self.TypeString, "1 where a contacted column gets its li1 strip; empty for every one", default="")
        self.param("endcap_bottom", self.TypeDouble, "Poly below the diffusion (um)", default=endcap)
        self.param("endcap_top", self.TypeDouble, "Poly above the diffusion (um)", default=endcap)

    def display_text_impl(self):
        return f"stack {self.kind} {self.gates}x w={self.w} l={self.l} {self.contacts}"

    def coerce_parameters_impl(self):
        if len(self.contacts) != self.gates + 1:
            self.contacts = "1" * (self.gates + 1)
        if self.li and len(self.li) != self.gates + 1:
            self.li = ""

    def produce_impl(self):
        draw_stack(self.rules, box_writer(self.layout, self.cell, self.rules), self.w, self.l, self.gates,
                   self.contacts, self.li, self.endcap_bottom, self.endcap_top)

