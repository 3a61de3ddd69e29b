import math
import re

import gdstk

from layout import kit

CELL = "khobridge_passives"
SCHEMATIC = kit.ROOT / "cells" / f"{CELL}.sp"

# RESISTOR ARRAY
RES_PITCH = 3.0
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.4
TRACK_OFFSET = 1.2              # first track from the head's outer edge

# CAPACITOR ARRAY
CAP_GAP = 2.0                   # between Metal5 rims, above the 0.6 um wide-metal space
TM2_STRIPE = 6.0
TOPVIA2 = 0.9
TOPVIA2_PITCH = 2.0
TOPMETAL2_PAD = 2.2

# FLOORPLAN
ARRAY_GAP = 14.0                # resistor array to capacitor array, holds the joining stacks
JOINT_OFFSET = 3.0              # joining stacks, from the resistor array's edge
TAP_WIDTH = 0.78


def box(cell, layer, x0, y0, x1, y1):
    kit.rect(cell, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def stack(cell, x, y, bottom, top):
    """Via stack centred on (x, y). kit.via stops at TopMetal1, so TopVia2 is drawn here."""
    upper = "TopMetal1" if top == "TopMetal2" else top
    if bottom != upper:
        # TopVia1 needs a 2 x 2 array to give TopMetal1 its 1.64 um width.
        half = 1.05 if upper == "TopMetal1" else 0.4
        kit.via(cell, bottom, upper, x - half, y - half, x + half, y + half)
    if top == "TopMetal2":
        kit.rect(cell, "TopVia2", x - TOPVIA2 / 2, y - TOPVIA2 / 2, x + TOPVIA2 / 2, y + TOPVIA2 / 2)
        half = TOPMETAL2_PAD / 2
        kit.rect(cell, "TopMetal2", x - half, y - half, x + half, y + half)


def topvia2_array(cell, x, y):
    for dx in (-TOPVIA2_PITCH / 2, TOPVIA2_PITCH / 2):
        for dy in (-TOPVIA2_PITCH / 2, TOPVIA2_PITCH / 2):
            kit.rect(cell, "TopVia2", x + dx - TOPVIA2 / 2, y + dy - TOPVIA2 / 2,
                     x + dx + TOPVIA2 / 2, y + dy + TOPVIA2 / 2)


# SCHEMATIC

def read_devices():
    ports, found = kit.read_subckt(SCHEMATIC, CELL)
    devices = []
    for name, device in found.items():
        if device["model"] not in ("rppd", "cap_cmim") or set(device["params"]) != {"w", "l"}:
            raise kit.LayoutError(f"{SCHEMATIC}: {name} must be an rppd or cap_cmim with w and l only")
        group = re.sub(r"\d+$", "", name[1:].lower())
        devices.append(dict(device, name=name, group=group))
    for model in ("rppd", "cap_cmim"):
        sizes = {(device["params"]["w"], device["params"]["l"]) for device in devices if device["model"] == model}
        if len(sizes) != 1:
            raise kit.LayoutError(f"{SCHEMATIC}: every {model} must be one unit size, found {sorted(sizes)}")
    return ports, devices


def grouped(devices, group):
    members = [device for device in devices if device["group"] == group]
    if not members:
        raise kit.LayoutError(f"{SCHEMATIC}: no devices of group {group}")
    return members


def unit_cell(devices, model, pcell):
    params = next(device["params"] for device in devices if device["model"] == model)
    return kit.pcell(pcell, w=kit.pcell_value(kit.um(params["w"])), l=kit.pcell_value(kit.um(params["l"])))


# RESISTOR ARRAY

def resistor_order(devices):
    ra, rb, rf = (grouped(devices, group) for group in ("ra", "rb", "rf"))
    dummies = grouped(devices, "rdummy")
    if len(ra) % 2 or len(rb) % 2 or len(rf) % 2 == 0 or len(dummies) != 2:
        raise kit.LayoutError("the resistor array needs even Ra and Rb counts, an odd Rf count and two dummies, "
                              f"not {len(ra)}, {len(rb)}, {len(rf)} and {len(dummies)}")
    side = (len(rf) - 1) // 2
    centre = ra[:len(ra) // 2] + rb[:len(rb) // 2] + [rf[side]] + rb[len(rb) // 2:] + ra[len(ra) // 2:]
    return [dummies[0]] + rf[:side] + centre + rf[side + 1:] + [dummies[1]]


def orient(chain):
    """End (bottom or top) of every net, so that each unit has one terminal at each end."""
    ends = {}
    for device in chain:
        first, second = device["nets"][:2]
        if first in ends and second in ends:
            if ends[first] == ends[second]:
                raise kit.LayoutError(f"{device['name']}: {first} and {second} fall on one end")
        elif second in ends:
            ends[first] = "top" if ends[second] == "bottom" else "bottom"
        else:
            ends.setdefault(first, "bottom")
            ends[second] = "top" if ends[first] == "bottom" else "bottom"
    return ends


def tracks(spans):
    """Greedy channel tracks: nets whose spans overlap get different tracks."""
    taken, index = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for number, right in enumerate(taken):
            if low > right + TRACK_PITCH:
                taken[number] = high
                index[net] = number
                break
        else:
            taken.append(high)
            index[net] = len(taken) - 1
    return index


def draw_resistors(top, devices, ports, cap_nets):
    order = resistor_order(devices)
    device_cell = unit_cell(devices, "rppd", "rppd")
    heads = sorted(kit.shapes(device_cell, "Metal1"), key=lambda shape: shape[1])
    bottom_head, top_head = heads[0], heads[-1]
    body = kit.shapes(device_cell, "PolyRes")[0]
    centre_x = (body[0] + body[2]) / 2
    ends = orient([device for device in order if device["group"] != "rdummy"])
    joint_x = len(order) * RES_PITCH + JOINT_OFFSET

    terminals = {}
    for position, device in enumerate(order):
        top.add(gdstk.Reference(device_cell, (position * RES_PITCH, 0)))
        if device["group"] != "rdummy":
            for net in device["nets"][:2]:
                terminals.setdefault(net, []).append(position)

    def head(end):
        return bottom_head if end == "bottom" else top_head

    def track_y(end, number):
        step = TRACK_OFFSET + number * TRACK_PITCH
        return bottom_head[1] - step if end == "bottom" else top_head[3] + step

    # NEIGHBOUR STRAPS
    spans = {"bottom": {}, "top": {}}
    for net, positions in terminals.items():
        positions.sort()
        end = ends[net]
        if net not in ports and len(positions) == 2 and positions[1] - positions[0] == 1:
            shape = head(end)
            box(top, "Metal1", positions[0] * RES_PITCH + shape[0], shape[1],
                positions[1] * RES_PITCH + shape[2], shape[3])
            continue
        low, high = positions[0] * RES_PITCH + centre_x, positions[-1] * RES_PITCH + centre_x
        if net in cap_nets:
            high = joint_x
        elif net in ports:
            low = -RES_PITCH
        spans[end][net] = (low, high)

    # CHANNEL TRACKS
    joints, lowest = {}, 0.0
    for end in ("bottom", "top"):
        index = tracks(spans[end])
        for net, (low, high) in spans[end].items():
            y = track_y(end, index[net])
            lowest = min(lowest, y)
            box(top, "Metal2", low - 0.4, y - TRACK_WIDTH / 2, high + 0.4, y + TRACK_WIDTH / 2)
            shape = head(end)
            for position in terminals[net]:
                x = position * RES_PITCH + centre_x
                box(top, "Metal1", x - STUB_WIDTH / 2, shape[1] if end == "bottom" else shape[3],
                    x + STUB_WIDTH / 2, y)
                stack(top, x, y, "Metal1", "Metal2")
            if net in cap_nets:
                joints[net] = (high, y)
            elif net in ports:
                kit.label(top, "Metal2", net, low, y)

    # DUMMIES TO VSS
    # Both heads of each end dummy join a Metal1 riser outside the array, which runs down to the tap.
    risers = []
    for position, outward in ((0, -1), (len(order) - 1, 1)):
        x = position * RES_PITCH + centre_x + outward * (RES_PITCH / 2 + 0.6)
        for shape in (bottom_head, top_head):
            edge = position * RES_PITCH + (shape[0] if outward < 0 else shape[2])
            box(top, "Metal1", edge, shape[1], x + outward * 0.3, shape[3])
        risers.append((x, top_head[3]))

    return {"width": len(order) * RES_PITCH, "joints": joints, "risers": risers, "low": lowest}


# CAPACITOR ARRAY

def draw_capacitors(top, devices, origin_x, sum_y, joint_x):
    cf, cinj, dummies = (grouped(devices, group) for group in ("cf", "cinj", "cdummy"))
    if len(cf) % 4 or len(cinj) != 2 or len(dummies) != 4:
        raise kit.LayoutError("the capacitor array needs a Cf count divisible by four, two Cinj and four dummies, "
                              f"not {len(cf)}, {len(cinj)} and {len(dummies)}")
    cfa, fb = cf[0]["nets"][:2]
    sum_net, cinj_net = cinj[0]["nets"][:2]
    device_cell = unit_cell(devices, "cap_cmim", "cmim")
    rim = kit.shapes(device_cell, "Metal5")[0]
    plate = kit.shapes(device_cell, "TopMetal1")[0]
    pitch_x = rim[2] - rim[0] + CAP_GAP
    pitch_y = rim[3] - rim[1] + CAP_GAP
    quarter = len(cf) // 4
    columns = 2 * quarter + 3
    centre_column = quarter + 1
    cf_columns = list(range(1, quarter + 1)) + list(range(quarter + 2, 2 * quarter + 2))

    # Row 0 is placed so that the summing-node bus below it lines up with the resistor array's sum track.
    sum_top = sum_y + 1.5
    sum_bottom = sum_top - 3.0
    x0 = origin_x - rim[0]
    y0 = sum_top + 2.0 - rim[1]

    def at(column, row):
        return x0 + column * pitch_x, y0 + row * pitch_y

    for row in range(2):
        for column in range(columns):
            top.add(gdstk.Reference(device_cell, at(column, row)))

    def rim_x(column):
        return at(column, 0)[0] + rim[0], at(column, 0)[0] + rim[2]

    def centre(column, row):
        x, y = at(column, row)
        return x + (plate[0] + plate[2]) / 2, y + (plate[1] + plate[3]) / 2

    bottom_rim = y0 + rim[1]
    top_rim = y0 + pitch_y + rim[3]

    # BOTTOM PLATES
    groups = [(1, quarter), (quarter + 2, 2 * quarter + 1)]
    for first, last in groups + [(centre_column, centre_column), (0, 0), (columns - 1, columns - 1)]:
        box(top, "Metal5", rim_x(first)[0], bottom_rim, rim_x(last)[1], top_rim)
    bus_low, bus_high = top_rim + 1.0, top_rim + 4.0
    for first, last in groups:
        box(top, "Metal5", rim_x(first)[0], top_rim, rim_x(last)[1], bus_low)
    box(top, "Metal5", joint_x - 0.4, bus_low, rim_x(2 * quarter + 1)[1], bus_high)
    cinj_x = centre(centre_column, 0)[0]
    cinj_low = sum_bottom - 4.0
    box(top, "Metal5", cinj_x - TM2_STRIPE / 2, cinj_low, cinj_x + TM2_STRIPE / 2, bottom_rim)
    kit.label(top, "Metal5", cinj_net, cinj_x, cinj_low + 1.0)

    # TOP PLATES
    stripe_low = y0 + plate[1]
    stripe_high = y0 + pitch_y + plate[3]
    cfa_low, cfa_high = top_rim + 6.0, top_rim + 10.0
    for column in range(columns):
        x = centre(column, 0)[0]
        low, high = stripe_low, stripe_high
        if column in cf_columns:
            high = cfa_high
        elif column == centre_column:
            low = sum_bottom
        box(top, "TopMetal2", x - TM2_STRIPE / 2, low, x + TM2_STRIPE / 2, high)
        for row in range(2):
            topvia2_array(top, *centre(column, row))
    first_cf, last_cf = centre(cf_columns[0], 0)[0], centre(cf_columns[-1], 0)[0]
    box(top, "TopMetal2", first_cf - TM2_STRIPE / 2, cfa_low, last_cf + TM2_STRIPE / 2, cfa_high)
    kit.label(top, "TopMetal2", cfa, (first_cf + last_cf) / 2, (cfa_low + cfa_high) / 2)
    box(top, "TopMetal2", joint_x - TOPMETAL2_PAD / 2, sum_bottom, cinj_x + TM2_STRIPE / 2, sum_top)

    # DUMMIES TO VSS
    # The end columns' top plates reach a stack outside the array, which takes the bottom plates down too.
    risers = []
    middle_y = y0 + (rim[3] + pitch_y + rim[1]) / 2
    for column, outward in ((0, -1), (columns - 1, 1)):
        x = centre(column, 0)[0]
        rim_edge = rim_x(column)[0 if outward < 0 else 1]
        stack_x = rim_edge + outward * 4.0
        box(top, "TopMetal2", x, middle_y - TM2_STRIPE / 2, stack_x, middle_y + TM2_STRIPE / 2)
        box(top, "Metal5", rim_edge, middle_y - 2.0, stack_x, middle_y + 2.0)
        stack(top, stack_x, middle_y, "Metal1", "TopMetal2")
        risers.append((stack_x, middle_y))

    return {"fb_bus": (bus_low + bus_high) / 2, "risers": risers, "low": cinj_low, "right": rim_x(columns - 1)[1] + 4.0}


# TOP CELL

def draw():
    ports, devices = read_devices()
    cap_nets = {net for device in devices if device["model"] == "cap_cmim" for net in device["nets"]}
    sum_net = grouped(devices, "cinj")[0]["nets"][0]
    fb = grouped(devices, "cf")[0]["nets"][1]
    top = gdstk.Cell(CELL)

    resistors = draw_resistors(top, devices, ports, cap_nets)
    joints = resistors["joints"]
    if set(joints) != {sum_net, fb}:
        raise kit.LayoutError(f"the resistors meet the capacitors on {sorted(joints)}, not {sum_net} and {fb}")
    joint_x = resistors["width"] + JOINT_OFFSET
    capacitors = draw_capacitors(top, devices, resistors["width"] + ARRAY_GAP, joints[sum_net][1], joint_x)

    # JOINING STACKS
    x, y = joints[fb]
    stack(top, x, y, "Metal2", "Metal5")
    box(top, "Metal5", x - 0.4, capacitors["fb_bus"], x + 0.4, y)
    kit.label(top, "Metal5", fb, x, capacitors["fb_bus"])
    x, y = joints[sum_net]
    stack(top, x, y, "Metal2", "TopMetal2")
    kit.label(top, "TopMetal2", sum_net, x, y)

    # SUBSTRATE TIE
    tap_y = min(resistors["low"], capacitors["low"]) - 3.0
    left, right = -RES_PITCH - 1.0, capacitors["right"] + 1.0
    tap = kit.pcell("ptap1", w=kit.pcell_value(TAP_WIDTH), l=kit.pcell_value(right - left))
    top.add(gdstk.Reference(tap, (right, tap_y), rotation=math.pi / 2))
    rail = kit.shapes(tap, "Metal1")[0]
    for x, y in resistors["risers"] + capacitors["risers"]:
        box(top, "Metal1", x - 0.3, tap_y + rail[0], x + 0.3, y)
    kit.label(top, "Metal1", "vss", left + 2.0, tap_y + (rail[0] + rail[2]) / 2)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    return library
