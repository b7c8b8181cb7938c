import math

from brick7 import drawing

# forward path and transmission gates at the widest pfet, clocked feedback at 0.43 (see cel2_1's keepers)
P_WIDTH, FEEDBACK_P_WIDTH = 0.895, 0.43
# the output nfet is lengthened to slow Q's fall, which follows S rising through the slave gate's nfet
# before CKB has opened its pfet
OUT_N_LENGTH = 0.16
PINS = {"CLK": "input", "D": "input", "Q": "output"}

# free met1 tracks, counted from the bottom
TRACK = {"M": 0, "S": 0, "CLK": 1, "CKB": 2, "MB": 3, "Q": 3}


def columns_of(rules):
    plan = drawing.Plan(rules)

    # master gate, open while CLK is low
    plan.add("d", "c", "D", "D")
    plan.add("tm_p", "g", None, "CLK", pad="p")
    plan.add("tm_n", "g", "CKB", None)
    plan.add("m", "c", "M", "M")

    # master feedback from MB, on while CLK is high; its nfet clock sits by the rail, so that its
    # poly runs through the band to the clock inverter's pad
    plan.add("fm_p", "g", None, "CKB", pad="p", li="mid")
    plan.add("fm_d", "g", "MB", "MB", pad="both", li="up")
    plan.add("fm_n", "g", "CLK", None)
    plan.add("rail0", "c", "VGND", "VPWR")

    # clock inverter
    plan.add("clk0", "g", "CLK", "CLK", pad="both")
    # room between CLK's landing on the second free track and CKB's on the third
    plan.add("ckb", "c", "CKB", "CKB", space=0.04)
    plan.add("clk1", "g", "CLK", "CLK")
    plan.add("rail1", "c", "VGND", "VPWR")

    # master inverter and slave gate, open while CLK is high
    plan.add("mi", "g", "M", "M", pad="both", li="down")
    plan.add("mb", "c", "MB", "MB")
    # CLK's pin, whose access point on the fourth free track lies just past the end of MB's wire
    plan.add("ts_n", "g", "CLK", None, pad="n", li="up", align=True)
    plan.add("ts_p", "g", None, "CKB")
    plan.add("s", "c", "S", "S")

    # slave feedback from Q, on while CLK is low
    plan.add("fs_n", "g", "CKB", None, pad="n", li="mid")
    plan.add("fs_p", "g", None, "CLK", pad="p")
    plan.add("fs_q", "g", "Q", "Q", pad="both", li="up")
    plan.add("rail2", "c", "VGND", "VPWR")

    # output
    plan.add("out", "g", "S", "S", ln=OUT_N_LENGTH, pad="both", li="down")
    plan.add("q", "c", "Q", "Q")
    return plan


def build(rules):
    plan = columns_of(rules)
    named, spans = plan.named, plan.spans
    cell = drawing.placed("brick7__dff_1", plan, PINS)
    feedback = [named[name] for name in ("fm_p", "fm_d", "fs_p", "fs_q")]

    def p_width(column):
        return FEEDBACK_P_WIDTH if any(column is other for other in feedback) else P_WIDTH

    stops = {"M": ["m", "mi"], "S": ["s", "out"], "CLK": ["tm_p", "clk0", "ts_n", "fs_p"],
             "CKB": ["fm_p", "ckb", "fs_n"], "MB": ["fm_d", "mb"], "Q": ["fs_q", "q"]}
    free = rules.get("tracks.horizontal_free")
    routes = [(free[TRACK[net]], [named[name].x for name in names], None) for net, names in stops.items()]
    # gates without a pad of their own reach a neighbour's pad under the contact between them
    bridges = [(named[left], named[right]) for left, right in
               (("tm_n", "fm_p"), ("fm_n", "clk0"), ("clk0", "clk1"), ("ts_p", "fs_n"))]
    drawing.draw(cell, plan, p_width, bridges, routes, [("CLK", named["ts_n"], *spans.pad_li["up"])],
                 stripped=("D", "Q"))

    # D and Q sit at the ends off the vertical tracks, which saves a site, so each pin widens outwards
    # over the next track's access point
    licon, cut = spans.licon, rules.get("access.cut")
    pitch, offset = rules.get("tracks.vertical_pitch"), rules.get("tracks.vertical_offset")
    for name, outwards in (("D", math.floor), ("Q", math.ceil)):
        x = named[name.lower()].x
        track = round(offset + outwards((x - offset) / pitch) * pitch, 6)
        cell.pin(name, "li1", min(x - licon / 2, track - cut / 2), spans.n_contact[0],
                 max(x + licon / 2, track + cut / 2), spans.p_contact[1])
    return cell.finish()
