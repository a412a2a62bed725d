"""Rows of MOS fingers with their own tie rows, tracks and net bars."""

import math
from dataclasses import dataclass

import klayout.db as db

from .. import draw, kit
from ..cell import Port

# Vertical plan of one row, in nm above the bottom of its diffusion
HEAD_CONTACT = 300          # gate contact above the tallest finger (Cnt.e with margin)
TRACK_WIDTH = 400
TRACK_PITCH = 700
GATE_TRACK_START = 1100     # first gate track centre above the tallest finger
GATE_TRACK_CLEARANCE = 500  # last gate track centre to the tie row above
TIE_HEIGHT = 500
TIE_BELOW = 700             # tie diffusion below the next row (pSD.d plus the PCell's pSD)
STRIPE_LEAST = 570          # Metal1 of a 0.16 um stripe for 0.09 um2 (M1.d)

# Horizontal plan
ISLAND_GAP = kit.RULES["Act.b"]
TIE_GAP = 600               # dummy diffusion to the tie column
BAR_WIDTH = 500
BAR_PITCH = 1000
BAR_GAP = 800               # tie column to the first Metal3 bar
WELL_MARGIN = 700           # NWell and ThickGateOx beyond the ties (NW.e1, 0.62 um inside ThickGateOx)
TIE_CONTACT_INSET = 130     # tie edge to its contacts, so Metal1 ends enclose them (M1.c1)

# stripe pitch of the PCells: the gate length plus a 380 nm source or drain
STRIPE = 380

DUMMY = "D"


def nm(value_um):
    return int(round(value_um * 1000))


def tie_gap_above(gate_tracks):
    """Top of the tallest finger to the tie row above it."""
    return GATE_TRACK_START + (gate_tracks - 1) * TRACK_PITCH + GATE_TRACK_CLEARANCE


def latchup_rule(model):
    return "LU.a" if kit.device(model).well == "nwell" else "LU.b"


def width_limit(model, gate_tracks):
    """Widest finger whose every point lies within the latch-up distance of a tie row.

    The farthest point sits between the tie rows below and above, so half of the two
    gaps plus the width must stay within the rule.
    """
    return 2 * kit.RULES[latchup_rule(model)] - TIE_BELOW - tie_gap_above(gate_tracks)


def check_length(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name}: {value!r} is not a size in um")
    if nm(value) % 10 or abs(nm(value) - value * 1000) > 1e-6:
        raise ValueError(f"{name}: {value} um is not a multiple of 0.01 um")
    if nm(value) < minimum:
        raise ValueError(f"{name}: {value} um is below the kit minimum of {minimum / 1000:g} um")


def check_width(name, value, model, sd_tracks, gate_tracks):
    """A finger width on the grid, within the kit's and the latch-up limits, wide enough for its tracks."""
    check_length(name, value, kit.device(model).w_min)
    widest = width_limit(model, gate_tracks)
    if nm(value) > widest:
        rule = latchup_rule(model)
        raise ValueError(
            f"{name}: {value} um is above {widest / 1000:g} um, beyond which the middle of a finger lies "
            f"more than {kit.RULES[rule] / 1000:g} um from both tie rows (latch-up rule {rule})")
    narrowest = sd_tracks * TRACK_PITCH
    if nm(value) < narrowest:
        raise ValueError(
            f"{name}: {value} um is below {narrowest / 1000:g} um, the width that "
            f"{sd_tracks} source and drain tracks need over the diffusion")


def check_count(name, value, minimum):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"{name}: {value!r} is not a whole number")
    if value < minimum:
        raise ValueError(f"{name}: {value} is below the limit of {minimum}")


def check_patterns(patterns, rows, counts):
    """Explicit rows of unit keys: the row count, only known keys, and each key's total count.

    counts maps each key to (its count, the parameter text that sets it).
    """
    if len(patterns) != rows:
        raise ValueError(f"patterns: {len(patterns)} rows drawn for rows = {rows}")
    keys = " and ".join(counts)
    for pattern in patterns:
        if not pattern or set(pattern) - set(counts):
            raise ValueError(f"patterns: row {pattern!r} holds something other than {keys} units")
    text = "".join(patterns)
    if any(text.count(key) != count for key, (count, _setting) in counts.items()):
        drawn = " and ".join(f"{text.count(key)} {key}" for key in counts)
        settings = " and ".join(dict.fromkeys(setting for _count, setting in counts.values()))
        raise ValueError(f"patterns: {drawn} units drawn for {settings}")


@dataclass(frozen=True)
class Finger:
    drain: str
    gate: str
    source: str
    width: int              # nm


@dataclass(frozen=True)
class Row:
    pattern: str            # finger keys from left to right, dummies left out
    length: int             # nm
    sd_tracks: tuple        # source and drain nets over the diffusion, bottom to top
    gate_tracks: tuple      # gate nets above the fingers, bottom to top
    island_lengths: tuple = None    # fingers in each diffusion island, left to right; None splits the row


def islands(pattern, fingers, lengths=None):
    """Split a row into diffusion islands.

    Each island is (keys, stripes): the fingers' keys and the net of every stripe from
    its left end to its right end. A finger joins its left neighbour where the shared
    stripe carries one of its own nets and the widths agree. A row that reads the same
    both ways is split as a mirror image about its centre, so the gaps between islands
    fall symmetrically and an odd middle finger stands alone. lengths, when given, sets
    the number of fingers in each island, so a row can take the gaps of the row it mirrors.
    """
    if lengths is not None:
        return _split(pattern, fingers, lengths)
    if len(pattern) < 2 or pattern != pattern[::-1]:
        return _greedy_islands(pattern, fingers)
    half = len(pattern) // 2
    left = _greedy_islands(pattern[:half], fingers)
    right = [(keys[::-1], stripes[::-1]) for keys, stripes in reversed(left)]
    if len(pattern) % 2:
        middle = fingers[pattern[half]]
        return left + [([pattern[half]], [middle.source, middle.drain])] + right

    # both halves end on the same net at the centre, so their middle islands merge
    keys, stripes = left[-1]
    merged = (keys + right[0][0], stripes + right[0][1][1:])
    return left[:-1] + [merged] + right[1:]


def _run(pattern, fingers, source_left):
    """The longest island from the start of pattern, its first finger turned as asked."""
    first = fingers[pattern[0]]
    stripes = [first.source, first.drain] if source_left else [first.drain, first.source]
    keys = [pattern[0]]
    for key in pattern[1:]:
        finger = fingers[key]
        if finger.width != fingers[keys[-1]].width or stripes[-1] not in (finger.drain, finger.source):
            break
        stripes.append(finger.source if stripes[-1] == finger.drain else finger.drain)
        keys.append(key)
    return keys, stripes


def _greedy_islands(pattern, fingers):
    """Islands from left to right, each started in the orientation that lets it run further."""
    result = []
    start = 0
    while start < len(pattern):
        by_source = _run(pattern[start:], fingers, True)
        by_drain = _run(pattern[start:], fingers, False)
        keys, stripes = by_drain if len(by_drain[0]) > len(by_source[0]) else by_source
        result.append((keys, stripes))
        start += len(keys)
    return result


def _split(pattern, fingers, lengths):
    """Islands of the given lengths, each turned as the greedy split would turn it."""
    if sum(lengths) != len(pattern) or min(lengths, default=1) < 1:
        raise ValueError(f"island_lengths: {tuple(lengths)} do not split the {len(pattern)} fingers "
                         f"of row {pattern!r}")
    result = []
    start = 0
    for length in lengths:
        part = pattern[start:start + length]
        for source_left in (True, False):
            keys, stripes = _run(part, fingers, source_left)
            if len(keys) == length:
                break
        else:
            raise ValueError(f"island_lengths: fingers {part!r} of row {pattern!r} cannot share one diffusion")
        result.append((keys, stripes))
        start += length
    return result


def draw_array(name, model, fingers, rows, dummies, bars, ports, full_bars=False):
    """Draw rows of fingers with dummies, tie rows and columns, tracks and Metal3 bars.

    fingers maps each key of the row patterns to a Finger, and DUMMY to the dummies' width.
    bars lists every net from the array outward at the left end; the right end takes the
    reverse order, so every net has one bar near the array and one far out. With full_bars
    every bar runs from the lowest track to the highest, so twin nets get bars of one length
    whatever their tracks' order. A finger narrower than the tallest of its row sits on the
    row's centre line, and its stripes reach tracks beyond its diffusion in Metal1. ports names
    the nets labelled on their left bar; "b" is the body, labelled on the bottom tie row.
    Returns the layout, the top cell and the ports in the order given.
    """
    spec = kit.device(model)
    layout = kit.new_layout()
    top = layout.create_cell(name)
    tie_rows = []
    tracks = {}             # net -> track y centres
    pcells = {}

    def finger_cell(width, length):
        if (width, length) not in pcells:
            pcells[width, length] = kit.mos_pcell(layout, model, width, length)
        return pcells[width, length]

    stripe_half = kit.CONTACT_INSET + kit.RULES["Cnt.a"] // 2      # active edge to stripe centre
    contact_half = kit.RULES["Cnt.a"] // 2
    stripe_metal = contact_half     # half the width of a PCell's source or drain Metal1
    riser = draw.via_pad("Via1")    # gate risers as wide as the Via1 pads they end in
    gap_pitch = 2 * stripe_half + ISLAND_GAP

    # islands and their x extent, so every row sits on one centre line
    plans = []
    for row in rows:
        pitch = row.length + STRIPE
        dummy_island = ([DUMMY] * dummies, [None] * (dummies + 1))
        row_islands = [dummy_island] + islands(row.pattern, fingers, row.island_lengths) + [dummy_island]
        span = sum((len(stripes) - 1) * pitch for _keys, stripes in row_islands)
        span += (len(row_islands) - 1) * gap_pitch
        plans.append((row, pitch, row_islands, span))
    widest_span = max(span for *_rest, span in plans)

    y = 0
    for number, (row, pitch, row_islands, span) in enumerate(plans):
        tallest = max(fingers[key].width for key in row.pattern + DUMMY)
        length = row.length

        def lift(key):
            # narrower fingers sit on the row's centre line
            return (tallest - fingers[key].width) // 2

        # source and drain tracks over the diffusion, gate tracks above
        track_y = {}
        first = tallest // 2 - (len(row.sd_tracks) - 1) * TRACK_PITCH // 2
        for index, net in enumerate(row.sd_tracks):
            track_y[net] = draw.on_grid(y + first + index * TRACK_PITCH)
        gate_y = {}
        for index, net in enumerate(row.gate_tracks):
            gate_y[net] = y + tallest + GATE_TRACK_START + index * TRACK_PITCH
        for net, position in list(track_y.items()) + list(gate_y.items()):
            tracks.setdefault(net, []).append(position)

        tie_above = y + tallest + tie_gap_above(len(row.gate_tracks))
        tie_below = y - TIE_BELOW - TIE_HEIGHT
        x = draw.on_grid((widest_span - span) / 2)
        for index_island, (keys, stripes) in enumerate(row_islands):
            if index_island:
                x += gap_pitch
            for index, key in enumerate(keys):
                origin = db.Point(x + index * pitch - kit.CONTACT_INSET - contact_half, y + lift(key))
                cell = finger_cell(fingers[key].width, length)
                top.insert(db.CellInstArray(cell.cell_index(), db.Trans(origin)))
            for index, net in enumerate(stripes):
                stripe_x = x + index * pitch
                if net is None:
                    # dummy source and drain down to the tie below
                    draw.box(top, "Metal1", stripe_x - stripe_metal, tie_below + TIE_HEIGHT // 2,
                             stripe_x + stripe_metal, y + lift(DUMMY) + 10)
                else:
                    draw.via(top, "Via1", stripe_x, track_y[net])
                    # a narrow finger's stripe runs out to a track beyond its diffusion
                    key = keys[min(index, len(keys) - 1)]
                    low = y + lift(key)
                    high = low + fingers[key].width
                    if track_y[net] - riser < low or track_y[net] + riser > high:
                        draw.box(top, "Metal1", stripe_x - stripe_metal, min(low, track_y[net]),
                                 stripe_x + stripe_metal, max(high, track_y[net]))
                    elif high - low < STRIPE_LEAST:
                        # Below 0.33 um the stripe and the Via1 pad inside it stay under M1.d, and
                        # nothing else joins them on Metal1, so the stripe runs on past the finger.
                        draw.box(top, "Metal1", stripe_x - stripe_metal, track_y[net] - STRIPE_LEAST // 2,
                                 stripe_x + stripe_metal, track_y[net] + STRIPE_LEAST // 2)
            for index, key in enumerate(keys):
                gate_x = x + index * pitch + pitch // 2
                head_bottom = y + lift(key) + fingers[key].width
                contact_y = y + tallest + HEAD_CONTACT
                half = length // 2
                draw.box(top, "GatPoly", gate_x - half, head_bottom, gate_x + half,
                         contact_y + kit.RULES["Cnt.a"] + kit.RULES["Cnt.d"])
                draw.box(top, "Cont", gate_x - contact_half, contact_y, gate_x + contact_half,
                         contact_y + kit.RULES["Cnt.a"])
                pad_bottom = contact_y - kit.RULES["M1.c1"]
                if key == DUMMY:
                    draw.box(top, "Metal1", gate_x - riser, pad_bottom, gate_x + riser, tie_above + TIE_HEIGHT // 2)
                else:
                    net = fingers[key].gate
                    draw.box(top, "Metal1", gate_x - riser, pad_bottom, gate_x + riser, gate_y[net])
                    draw.via(top, "Via1", gate_x, gate_y[net])
            x += (len(stripes) - 1) * pitch
        tie_rows.append(tie_below)
        if number == len(plans) - 1:
            tie_rows.append(tie_above)
        y = tie_above + TIE_HEIGHT + TIE_BELOW

    # tie rows and the tie columns that join them
    tie_left = -stripe_half - TIE_GAP - TIE_HEIGHT
    tie_right = widest_span + stripe_half + TIE_GAP + TIE_HEIGHT
    bottom, top_y = tie_rows[0], tie_rows[-1] + TIE_HEIGHT
    columns = ((tie_left, tie_left + TIE_HEIGHT), (tie_right - TIE_HEIGHT, tie_right))
    for column_x0, column_x1 in columns:
        tie(top, spec.well, column_x0, bottom, column_x1, top_y)
    for tie_y in tie_rows:
        # contacts stop short of the columns' own contacts
        tie(top, spec.well, tie_left, tie_y, tie_right, tie_y + TIE_HEIGHT,
             contacts_x=(columns[0][1] + kit.RULES["Cnt.b"], columns[1][0] - kit.RULES["Cnt.b"]))

    # wells around the whole array
    well = (tie_left - WELL_MARGIN, bottom - WELL_MARGIN, tie_right + WELL_MARGIN, top_y + WELL_MARGIN)
    draw.box(top, "ThickGateOx", *well)
    if spec.well == "nwell":
        draw.box(top, "NWell", *well)

    # Metal3 bars at both ends, one per net, joined to every track of the net
    if sorted(bars) != sorted(tracks):
        raise ValueError(f"bars: {sorted(bars)} do not name every net with a track, {sorted(tracks)}")
    found = []
    for index, net in enumerate(bars):
        left_x = tie_left - BAR_GAP - index * BAR_PITCH - BAR_WIDTH // 2
        right_x = tie_right + BAR_GAP + (len(bars) - 1 - index) * BAR_PITCH + BAR_WIDTH // 2
        span = [position for positions in tracks.values() for position in positions] if full_bars else tracks[net]
        low = min(span) - TRACK_WIDTH // 2
        high = max(span) + TRACK_WIDTH // 2
        for bar_x in (left_x, right_x):
            draw.box(top, "Metal3", bar_x - BAR_WIDTH // 2, low, bar_x + BAR_WIDTH // 2, high)
            for track_y in tracks[net]:
                draw.via(top, "Via2", bar_x, track_y)
        for track_y in tracks[net]:
            draw.box(top, "Metal2", left_x - BAR_WIDTH // 2, track_y - TRACK_WIDTH // 2,
                     right_x + BAR_WIDTH // 2, track_y + TRACK_WIDTH // 2)
        if net in ports:
            draw.label(top, "Metal3", net, left_x, (low + high) // 2)
            found.append(Port(net, "Metal3", db.Box(left_x - BAR_WIDTH // 2, low, left_x + BAR_WIDTH // 2, high)))
    if "b" in ports:
        draw.label(top, "Metal1", "b", (tie_left + tie_right) // 2, tie_rows[0] + TIE_HEIGHT // 2)
        found.append(Port("b", "Metal1", db.Box(tie_left, tie_rows[0], tie_right, tie_rows[0] + TIE_HEIGHT)))

    missing = [port for port in ports if port not in [found_port.name for found_port in found]]
    if missing:
        raise ValueError(f"ports: {missing} reach no bar")
    return layout, top, sorted(found, key=lambda port: ports.index(port.name))


def tie(cell, well, x0, y0, x1, y1, contacts_x=None):
    """A body tie strip: n+ in the NWell of a PMOS array, p+ beside an NMOS array."""
    draw.box(cell, "Activ", x0, y0, x1, y1)
    draw.box(cell, "Metal1", x0 + 50, y0 + 50, x1 - 50, y1 - 50)
    inset = TIE_CONTACT_INSET
    left, right = contacts_x if contacts_x else (x0 + inset, x1 - inset)
    draw.contacts(cell, left, y0 + inset, right, y1 - inset)
    if well == "psub":
        grow = kit.RULES["pSD.c"]
        draw.box(cell, "pSD", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
