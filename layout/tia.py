# Layout of the tia cell: klayout -zz -r layout/tia.py -rd params=SIZES.json -rd gds=OUT.gds
import json
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import PSD_OVER_ACTIV, Canvas, Mos, Resistor, guard_ring, snap, um, use_kit, via, vias_across

LANE = 0.8
GATE_LANE = 0.32
BUS = 0.4
LINK = 0.3
RAIL = 0.26
RAIL_GAP = 0.25
TRACK = 0.3
TRACK_PITCH = 0.6
RING = 0.5
RES_GAP = 1.0
PTAP_HEIGHT = 0.78
PTAP_METAL = (0.09, 0.69)
NTAP_HEIGHT = 1.0
NWELL_OVER_TAP = 0.62
INVERTER_PITCH = 3.0
PSD_SPACE = 0.31
TIE_OXIDE = 0.3
OXIDE_SPACE = 0.86


def fail(message):
    sys.stderr.write("tia.py: %s\n" % message)
    sys.exit(1)


def load_sizes(path):
    if not path:
        fail("no params file given (-rd params=FILE)")
    try:
        with open(path) as handle:
            sizes = json.load(handle)
    except OSError as error:
        fail("cannot read params file %s (%s)" % (path, error.strerror))
    except ValueError as error:
        fail("params file %s is not JSON (%s)" % (path, error))

    def need(*keys):
        node = sizes
        for key in keys:
            try:
                node = node[key]
            except (KeyError, IndexError, TypeError):
                fail("params file %s lacks %s" % (path, ".".join(str(k) for k in keys)))
        return node

    # a resistor's kind is the kit key of its PCell
    others = ("technology", "library", "nmos", "pmos", "ptap", "ntap")

    def resistor(*keys):
        for key in ("kind", "w", "l"):
            need(*keys, key)
        kind = need(*keys, "kind")
        if not isinstance(kind, str) or kind in others or kind not in sizes["kit"]:
            fail("params file %s: %s.kind is %r, which has no PCell in its kit"
                 % (path, ".".join(str(k) for k in keys), kind))

    for key in others:
        need("kit", key)
    transistor = ("w", "l", "ng", "m")
    for key in transistor:
        need("input", key)
    for group in ("feedback", "load"):
        resistor(group)
    if len(need("taps")) != 3:
        fail("params file %s has %d taps, the cell has 3" % (path, len(sizes["taps"])))
    for index in range(3):
        for group in ("feedback", "load"):
            resistor("taps", index, group)
        for group in ("nswitch", "pswitch", "loadswitch"):
            for key in transistor:
                need("taps", index, group, key)
    for group in ("nmos", "pmos"):
        for key in transistor:
            need("inverter", group, key)
    return sizes


def transistor(kind, size):
    # m parallel copies are drawn as one device with m times the fingers
    return Mos(kind, size["w"] * size["m"], size["l"], size["ng"] * size["m"])


def resistor(layout, part, name):
    try:
        return Resistor(layout, part["kind"], part["w"], part["l"])
    except ValueError as error:
        raise ValueError("%s: %s" % (name, error))


def column_step(left, right):
    return snap((left.w + right.w) / 2 + RES_GAP)


class Plan:
    """Floorplan worked out from the sizes.

    The pair sits on the axis at the bottom, each half's resistors stand in
    columns beside it, and the switches and inverters share two rows on top.
    Half coordinates run outward from the axis; the signal half is the mirror
    image of the dummy half.
    """

    def __init__(self, sizes, layout):
        taps = sizes["taps"]

        # devices
        pair = sizes["input"]
        self.unit = Mos("n", pair["w"], pair["l"], pair["ng"])
        self.feedback = resistor(layout, sizes["feedback"], "feedback")
        self.load = resistor(layout, sizes["load"], "load")
        self.tap_res = [resistor(layout, t["feedback"], "taps.%d.feedback" % k) for k, t in enumerate(taps)]
        self.load_res = [resistor(layout, t["load"], "taps.%d.load" % k) for k, t in enumerate(taps)]
        self.nswitch = [transistor("n", t["nswitch"]) for t in taps]
        self.pswitch = [transistor("p", t["pswitch"]) for t in taps]
        self.loadswitch = [transistor("p", t["loadswitch"]) for t in taps]
        self.inv_n = transistor("n", sizes["inverter"]["nmos"])
        self.inv_p = transistor("p", sizes["inverter"]["pmos"])

        self.plan_pair(pair)
        self.plan_columns()
        self.plan_rows()
        self.inv_x = [snap((k - 1) * INVERTER_PITCH - self.inv_n.width / 2) for k in range(3)]

    def plan_pair(self, pair):
        unit = self.unit
        finger = unit.finger
        if finger < 3.0:
            fail("input finger of %g um leaves no room for two drain lanes" % finger)
        self.units = 2 * pair["m"]
        # units with an even number of fingers share their outer sources
        if pair["ng"] % 2 == 0:
            self.unit_step = snap(unit.width - 2 * 0.07 - 0.16)
        else:
            self.unit_step = snap(unit.width + 0.5)
        width = snap(self.unit_step * (self.units - 1) + unit.width)
        self.pair_x0 = snap(-width / 2)
        if pair["m"] % 2 == 0:
            half = ["ABBA"[u % 4] for u in range(pair["m"])]
            self.pattern = half + half[::-1]
        else:
            self.pattern = ["AB"[u % 2] for u in range(self.units)]

        self.lane = {"A": snap(finger / 2 - 1.1), "B": snap(finger / 2 + 1.1)}
        self.gate_lane = {"A": -0.79, "B": -1.75}
        self.ring = (snap(self.pair_x0 - 0.6), snap(self.gate_lane["B"] - 0.55),
                     snap(-self.pair_x0 + 0.6), snap(finger + 0.6))
        self.half_start = snap(self.ring[2] + RING + 0.3)
        self.inp_y = self.gate_lane["A"]
        self.outp_y = self.lane["A"]

    def plan_columns(self):
        # transmission gates, widest next to the pair, each over its tap resistor
        self.order = [2, 1, 0]
        self.feedback_x = snap(self.half_start + 0.4 + 0.5 + self.feedback.w / 2)
        self.tap_x, self.tg_left, self.tg_right = [0.0] * 3, [0.0] * 3, [0.0] * 3
        previous, edge = self.feedback, self.feedback_x
        column = self.feedback_x
        for k in self.order:
            column = snap(max(column + column_step(previous, self.tap_res[k]), edge + 0.5 + RAIL / 2))
            self.tap_x[k] = column
            self.tg_left[k] = snap(column + RAIL / 2 + RAIL_GAP)
            width = max(self.nswitch[k].width, self.pswitch[k].width)
            self.tg_right[k] = snap(self.tg_left[k] + width + RAIL_GAP + RAIL / 2)
            previous, edge = self.tap_res[k], self.tg_right[k] + RAIL / 2

        # riser under the outer gate's outp rail, then the load resistor and load switches
        outer = self.order[-1]
        self.riser_x = snap(max(self.tg_right[outer], self.tap_x[outer] + self.tap_res[outer].w / 2 + 0.9))
        self.load_x = snap(self.riser_x + 1.2 + self.load.w / 2)
        self.load_sw_x = [0.0] * 3
        previous, column, edge = self.load, self.load_x, self.load_x + LINK / 2 + 0.3
        for k in range(3):
            device = self.loadswitch[k]
            column = snap(max(column + column_step(previous, self.load_res[k]),
                              edge - 0.07 + device.width + RAIL_GAP + RAIL / 2))
            self.load_sw_x[k] = column
            previous, edge = self.load_res[k], column + RAIL / 2 + 0.35
        self.half_width = snap(column + self.load_res[2].w / 2 + 1.0)

    def plan_rows(self):
        self.feedback_y = snap(self.inp_y - self.feedback.bottom_head.center().y)
        self.tap_y = [snap(self.inp_y - r.bottom_head.center().y) for r in self.tap_res]
        self.load_res_y = [snap(self.outp_y - r.bottom_head.center().y) for r in self.load_res]
        tops = [self.feedback_y + self.feedback.top_head.top]
        tops += [y + r.top_head.top for y, r in zip(self.tap_y, self.tap_res)]
        tops += [y + r.top_head.top for y, r in zip(self.load_res_y, self.load_res)]
        res_top = max(tops)

        # A tall pair with short resistors would put the substrate rail on the
        # ring, so the band is raised until the pSD of the two lies apart.
        rail_over_band = 0.4 + BUS + 0.4 + 0.145 + 0.23 - PTAP_METAL[0]
        clearance = PSD_SPACE + 2 * PSD_OVER_ACTIV
        res_top = max(res_top, snap(self.ring[3] + RING + clearance - rail_over_band))
        self.load_y = snap(res_top - self.load.top_head.top)

        # outp bus, then the substrate rail crossed on Metal2 between two vias
        self.bus = (snap(res_top + 0.4), snap(res_top + 0.4 + BUS))
        self.low_via = snap(self.bus[1] + 0.4)
        self.ptap_y = snap(self.low_via + 0.145 + 0.23 - PTAP_METAL[0])
        self.ptap_metal_top = snap(self.ptap_y + PTAP_METAL[1])
        self.high_via = snap(self.ptap_metal_top + 0.18 + 0.145 + 0.05)

        # nmos row hangs from n_top, pmos row stands on p_bottom, gate tracks between
        n_finger = max(d.finger for d in self.nswitch + [self.inv_n])
        self.n_top = snap(self.high_via - 0.145 + 0.46 + n_finger)
        first_track = snap(self.n_top + 0.92 + 0.35 + TRACK / 2)
        # t1..t3 lie below t1_b..t3_b, so an nmos and a pmos gate stub never meet
        self.track = {}
        for k in range(3):
            self.track["t%d" % (k + 1)] = snap(first_track + k * TRACK_PITCH)
            self.track["t%d_b" % (k + 1)] = snap(first_track + (k + 3) * TRACK_PITCH)
        self.p_bottom = snap(first_track + 5 * TRACK_PITCH + TRACK / 2 + 0.35 + 0.92)

        # nBuLay of the n-well tie keeps 0.5 um from p+ Activ
        p_finger = max(d.finger for d in self.pswitch + self.loadswitch + [self.inv_p])
        p_top = self.p_bottom + p_finger
        self.ntap_y = snap(max(p_top + 0.24 + 0.55, p_top + 0.46 + 0.18 + 0.08))
        self.vdd_y = snap(self.ntap_y + NTAP_HEIGHT / 2)
        self.nwell = (snap(self.p_bottom - 0.62), snap(self.ntap_y + NTAP_HEIGHT + NWELL_OVER_TAP))


# Devices

def draw_pair(top, plan):
    for u in range(plan.units):
        x = snap(plan.pair_x0 + u * plan.unit_step)
        plan.unit.draw(top.moved(x, 0.0), source_bar=False, drain_bar=False)
    x1, y1, x2, y2 = plan.ring
    guard_ring(top, x1, y1, x2, y2, RING)
    margin = RING + 0.3

    # thick oxide closer than TGO.e to the rail's is joined to it
    oxide_top = y2 + margin
    rail_oxide = plan.ptap_y - TIE_OXIDE
    if rail_oxide - oxide_top < OXIDE_SPACE:
        oxide_top = max(oxide_top, rail_oxide)
    top.box("ThickGateOx", x1 - margin, y1 - margin, x2 + margin, oxide_top)


def draw_feedback(half, plan):
    res = plan.feedback
    x, y = snap(plan.feedback_x - res.w / 2), plan.feedback_y
    half.place(res.cell, x, y)


def draw_resistors(half, plan):
    draw_feedback(half, plan)
    half.place(plan.load.cell, snap(plan.load_x - plan.load.w / 2), plan.load_y)
    for k in range(3):
        res = plan.tap_res[k]
        half.place(res.cell, snap(plan.tap_x[k] - res.w / 2), plan.tap_y[k])
        res = plan.load_res[k]
        half.place(res.cell, snap(plan.load_sw_x[k] - res.w / 2), plan.load_res_y[k])


def nmos_frame(canvas, x, plan):
    return canvas.moved(x, plan.n_top, mirror_y=True)


def pmos_frame(canvas, x, plan):
    return canvas.moved(x, plan.p_bottom)


def load_switch_left(plan, k):
    return snap(plan.load_sw_x[k] - RAIL / 2 - RAIL_GAP - plan.loadswitch[k].width)


def draw_switches(half, plan):
    for k in range(3):
        plan.nswitch[k].draw(nmos_frame(half, plan.tg_left[k], plan))
        plan.pswitch[k].draw(pmos_frame(half, plan.tg_left[k], plan))
        plan.loadswitch[k].draw(pmos_frame(half, load_switch_left(plan, k), plan), source_bar=False)


def draw_inverters(top, plan):
    for x in plan.inv_x:
        plan.inv_n.draw(nmos_frame(top, x, plan), source_bar=False)
        plan.inv_p.draw(pmos_frame(top, x, plan), source_bar=False)


def draw_ties(top, plan):
    width = snap(2 * plan.half_width - 1.0)
    top.pcell("ptap", {"w": um(width), "l": um(PTAP_HEIGHT)}, -width / 2, plan.ptap_y)
    width = snap(2 * (plan.half_width - NWELL_OVER_TAP - 0.2))
    top.pcell("ntap", {"w": um(width), "l": um(NTAP_HEIGHT)}, -width / 2, plan.ntap_y)
    top.box("Metal1", -width / 2, plan.ntap_y + 0.03, width / 2, plan.ntap_y + NTAP_HEIGHT - 0.03)
    top.box("NWell", -plan.half_width, plan.nwell[0], plan.half_width, plan.nwell[1])
    top.box("ThickGateOx", -plan.half_width, plan.ptap_y - TIE_OXIDE, plan.half_width, plan.nwell[1])


# Routing

def route_pair(top, plan):
    unit = plan.unit
    reach = {"A": [], "B": []}
    for u, side in enumerate(plan.pattern):
        x = snap(plan.pair_x0 + u * plan.unit_step)
        frame = top.moved(x, 0.0)

        # sources up into the ring
        for x1, x2 in unit.strips("S"):
            frame.box("Metal1", x1, unit.finger, x2, plan.ring[3])

        # drains onto their lane
        lane = plan.lane[side]
        for x1, x2 in unit.strips("D"):
            centre = (x1 + x2) / 2
            frame.box("Metal1", centre - 0.105, lane - LANE / 2, centre + 0.105, lane + LANE / 2)
            for dy in (-0.21, 0.21):
                frame.box("Via1", centre - 0.095, lane + dy - 0.095, centre + 0.095, lane + dy + 0.095)
            reach[side].append(x + centre)

        # gates onto their lane
        pad = unit.bar("G")
        centre = pad.center().x
        gate = plan.gate_lane[side]
        if side == "A":
            via(frame, centre, gate, nx=vias_across(pad.width()))
            # one finger's pad and via alone are under the 0.09 um2 of M1.d
            frame.box("Metal1", centre - 0.145, gate - 0.165, centre + 0.145, gate + 0.165)
        else:
            frame.box("Metal1", centre - 0.145, gate - 0.145, centre + 0.145, pad.top)
            via(frame, centre, gate)
        reach[side].append(x + centre)

    # lanes out of the ring, the dummy half's stepping onto the signal half's heights
    start = plan.half_start
    right = max(reach["A"]) + 0.3
    top.box("Metal2", -start - 0.1, plan.lane["A"] - LANE / 2, right, plan.lane["A"] + LANE / 2)
    top.box("Metal2", -start - 0.1, plan.inp_y - GATE_LANE / 2, right, plan.inp_y + GATE_LANE / 2)
    left = min(reach["B"]) - 0.3
    gate_b = plan.gate_lane["B"]
    top.box("Metal2", left, plan.lane["B"] - LANE / 2, start + 0.4, plan.lane["B"] + LANE / 2)
    top.box("Metal2", start, plan.lane["A"] - LANE / 2, start + 0.4, plan.lane["B"] + LANE / 2)
    top.box("Metal2", left, gate_b - GATE_LANE / 2, start + 0.4, gate_b + GATE_LANE / 2)
    top.box("Metal2", start, gate_b - GATE_LANE / 2, start + 0.4, plan.inp_y + GATE_LANE / 2)

    # ring up to the substrate rail
    top.box("Metal1", -0.5, plan.ring[3], 0.5, plan.ptap_metal_top)


def link_up(canvas, plan, x, y_from, y_to):
    """Metal1 up from a resistor head, Metal2 over the substrate rail, Metal1 again."""
    canvas.box("Metal1", x - LINK / 2, y_from, x + LINK / 2, plan.low_via)
    via(canvas, x, plan.low_via)
    canvas.box("Metal2", x - 0.145, plan.low_via, x + 0.145, plan.high_via)
    via(canvas, x, plan.high_via)
    canvas.box("Metal1", x - LINK / 2, plan.high_via, x + LINK / 2, y_to)


def head_vias(canvas, x, y, head):
    via(canvas, x + head.center().x, y + head.center().y, nx=vias_across(head.width()))


def route_resistors(half, plan):
    # inp bus under the feedback and tap resistors
    east = plan.feedback_x
    feedback_left = snap(plan.feedback_x - plan.feedback.w / 2)
    head_vias(half, feedback_left, plan.feedback_y, plan.feedback.bottom_head)
    for k in range(3):
        res = plan.tap_res[k]
        head_vias(half, snap(plan.tap_x[k] - res.w / 2), plan.tap_y[k], res.bottom_head)
        east = max(east, plan.tap_x[k] + res.w / 2)
    half.box("Metal2", plan.half_start, plan.inp_y - GATE_LANE / 2, east, plan.inp_y + GATE_LANE / 2)

    # outp bus under the tap loads, riser, and top bus
    for k in range(3):
        res = plan.load_res[k]
        head_vias(half, snap(plan.load_sw_x[k] - res.w / 2), plan.load_res_y[k], res.bottom_head)
    east = plan.load_sw_x[2] + plan.load_res[2].w / 2
    riser = plan.riser_x
    half.box("Metal2", plan.half_start, plan.outp_y - BUS / 2, east, plan.outp_y + BUS / 2)

    # a load longer than the band above the outp bus hangs below it, and the riser follows
    head_y = plan.load_y + plan.load.bottom_head.center().y
    riser_bottom = min(plan.outp_y, head_y) - BUS / 2
    half.box("Metal2", riser - BUS / 2, riser_bottom, riser + BUS / 2, plan.bus[1])
    half.box("Metal2", plan.feedback_x - LINK / 2, plan.bus[0], riser + BUS / 2, plan.bus[1])
    head = plan.feedback_y + plan.feedback.top_head.bottom
    half.box("Metal1", plan.feedback_x - LINK / 2, head, plan.feedback_x + LINK / 2, plan.bus[1])
    via(half, plan.feedback_x, sum(plan.bus) / 2)

    # load resistor: outp onto the riser, vdd up to the n-well tie
    head = plan.load.bottom_head
    half.box("Metal1", riser, plan.load_y + head.bottom, plan.load_x, plan.load_y + head.top)
    via(half, riser, plan.load_y + head.center().y)
    link_up(half, plan, plan.load_x, plan.load_y + plan.load.top_head.bottom, plan.vdd_y)

    # tap and load links up to the switches
    for k in range(3):
        res = plan.tap_res[k]
        link_up(half, plan, plan.tap_x[k], plan.tap_y[k] + res.top_head.bottom, plan.high_via)
        res = plan.load_res[k]
        link_up(half, plan, plan.load_sw_x[k], plan.load_res_y[k] + res.top_head.bottom, plan.high_via)


def gate_to_track(canvas, mos, left, plan, track, nmos):
    x = snap(left + mos.gate_x())
    y = plan.track[track]
    pad = mos.bar("G")
    if nmos:
        canvas.box("Metal1", x - 0.08, plan.n_top - pad.bottom - 0.1, x + 0.08, y)
    else:
        canvas.box("Metal1", x - 0.08, y, x + 0.08, plan.p_bottom + pad.top + 0.1)
    via(canvas, x, y)


def route_switches(half, plan):
    for k in range(3):
        n_dev, p_dev = plan.nswitch[k], plan.pswitch[k]
        left = plan.tg_left[k]
        n_frame = nmos_frame(half, left, plan)
        p_frame = pmos_frame(half, left, plan)

        # sources to the tap rail, drains to the outp rail
        tap_rail = plan.tap_x[k] - left
        out_rail = plan.tg_right[k] - left
        for frame, device in ((n_frame, n_dev), (p_frame, p_dev)):
            source, drain = device.bar("S"), device.bar("D")
            frame.box("Metal1", tap_rail - RAIL / 2, source.bottom, source.left, source.top)
            frame.box("Metal1", drain.right, drain.bottom, out_rail + RAIL / 2, drain.top)
        x = plan.tap_x[k]
        half.box("Metal1", x - RAIL / 2, plan.high_via, x + RAIL / 2, plan.p_bottom + p_dev.bar("S").top)
        x = plan.tg_right[k]
        half.box("Metal1", x - RAIL / 2, plan.high_via, x + RAIL / 2, plan.p_bottom + p_dev.bar("D").top)
        via(half, x, plan.high_via)
        half.box("Metal2", x - 0.145, plan.bus[0], x + 0.145, plan.high_via)

        gate_to_track(half, n_dev, left, plan, "t%d" % (k + 1), nmos=True)
        gate_to_track(half, p_dev, left, plan, "t%d_b" % (k + 1), nmos=False)

        # load switch: sources up to vdd, drain down to its resistor
        device = plan.loadswitch[k]
        left = load_switch_left(plan, k)
        frame = pmos_frame(half, left, plan)
        for x1, x2 in device.strips("S"):
            frame.box("Metal1", x1, device.finger, x2, plan.vdd_y - plan.p_bottom)
        drain = device.bar("D")
        rail = plan.load_sw_x[k]
        frame.box("Metal1", drain.right, drain.bottom, rail - left + RAIL / 2, drain.top)
        half.box("Metal1", rail - RAIL / 2, plan.high_via, rail + RAIL / 2, plan.p_bottom + drain.top)
        gate_to_track(half, device, left, plan, "t%d_b" % (k + 1), nmos=False)


def route_inverters(top, plan):
    n_dev, p_dev = plan.inv_n, plan.inv_p
    for k, left in enumerate(plan.inv_x):
        n_frame = nmos_frame(top, left, plan)
        p_frame = pmos_frame(top, left, plan)

        # sources down to the substrate rail and up to the n-well tie
        for x1, x2 in n_dev.strips("S"):
            n_frame.box("Metal1", x1, n_dev.finger, x2, plan.n_top - plan.ptap_metal_top + 0.05)
        for x1, x2 in p_dev.strips("S"):
            p_frame.box("Metal1", x1, p_dev.finger, x2, plan.vdd_y - plan.p_bottom)

        # output rail joins the drains and drops onto t_b
        rail = snap(left + max(n_dev.width, p_dev.width) + RAIL_GAP + RAIL / 2)
        n_drain, p_drain = n_dev.bar("D"), p_dev.bar("D")
        n_frame.box("Metal1", n_drain.right, n_drain.bottom, rail - left + RAIL / 2, n_drain.top)
        p_frame.box("Metal1", p_drain.right, p_drain.bottom, rail - left + RAIL / 2, p_drain.top)
        top.box("Metal1", rail - RAIL / 2, plan.n_top - n_drain.top,
                rail + RAIL / 2, plan.p_bottom + p_drain.top)
        via(top, rail, plan.track["t%d_b" % (k + 1)])

        # input stub from the nmos gate pad to the pmos gate pad
        x = snap(left + n_dev.gate_x())
        top.box("Metal1", x - 0.08, plan.n_top - n_dev.bar("G").bottom - 0.1,
                x + 0.08, plan.p_bottom + p_dev.bar("G").top + 0.1)
        via(top, x, plan.track["t%d" % (k + 1)])


def route_tracks(top, plan):
    east = plan.load_sw_x[2]
    for y in plan.track.values():
        top.box("Metal2", -east, y - TRACK / 2, east, y + TRACK / 2)


# Pins

def label_pins(top, plan):
    for suffix, sign in (("p", -1), ("n", 1)):
        res = plan.feedback
        x = sign * plan.feedback_x
        top.label("in" + suffix, x, plan.feedback_y + res.bottom_head.center().y)
        top.label("out" + suffix, x, plan.feedback_y + res.top_head.center().y)
    for k, left in enumerate(plan.inv_x):
        x = snap(left + plan.inv_n.gate_x())
        top.label("t%d" % (k + 1), x, (plan.track["t%d" % (k + 1)] + plan.track["t%d_b" % (k + 1)]) / 2)
    top.label("vdd", 0.0, plan.vdd_y)
    top.label("vss", 0.0, plan.ring[1] - RING / 2)


def build(sizes, gds):
    layout = db.Layout()
    use_kit(sizes["kit"])
    layout.technology_name = sizes["kit"]["technology"]
    layout.dbu = 0.001
    try:
        plan = Plan(sizes, layout)
    except ValueError as error:
        fail(str(error))
    cell = layout.create_cell("tia")
    top = Canvas(layout, cell)
    halves = [top.moved(mirror_x=True), top]

    draw_pair(top, plan)
    for half in halves:
        draw_resistors(half, plan)
        draw_switches(half, plan)
    draw_inverters(top, plan)
    draw_ties(top, plan)

    route_pair(top, plan)
    for half in halves:
        route_resistors(half, plan)
        route_switches(half, plan)
    route_inverters(top, plan)
    route_tracks(top, plan)

    label_pins(top, plan)

    folder = os.path.dirname(gds)
    if folder:
        os.makedirs(folder, exist_ok=True)
    layout.write(gds)
    box = cell.dbbox()
    print("tia: %.2f x %.2f um, %.0f um2, %s" % (box.width(), box.height(), box.width() * box.height(), gds))


build(load_sizes(globals().get("params")), globals().get("gds") or "build/gds/tia.gds")
