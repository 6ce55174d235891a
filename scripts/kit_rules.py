#!/usr/bin/env python3
# ==============================================================================
# kit_rules.py    Own check of LU.b and wide-metal spacing
# ==============================================================================

import argparse
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (tech/sg13g2.lyp, tech/drc/rule_decks/layers_def.drc)
# ------------------------------------------------------------------------------

ACTIV       = ("Activ.drawing",     1,   0)
CONT        = ("Cont.drawing",      6,   0)
NSD_BLOCK   = ("nSD.block",         7,   21)
METAL1      = ("Metal1.drawing",    8,   0)
METAL2      = ("Metal2.drawing",    10,  0)
PSD         = ("pSD.drawing",       14,  0)
IND         = ("IND.drawing",       27,  0)
METAL3      = ("Metal3.drawing",    30,  0)
NWELL       = ("NWell.drawing",     31,  0)
PWELL_BLOCK = ("PWell.block",       46,  21)
METAL4      = ("Metal4.drawing",    50,  0)
METAL5      = ("Metal5.drawing",    67,  0)
TOPMETAL2   = ("TopMetal2.drawing", 134, 0)

# ------------------------------------------------------------------------------
# Rule values (tech/drc/rule_decks/sg13g2_tech_default.json)
# ------------------------------------------------------------------------------

LU_B_REACH = 20.0

# rule, width above, parallel run above, space (um)
M1_RULES  = [("M1.e",   0.30, 1.0,  0.22),
             ("M1.f",   10.0, 10.0, 0.60)]
MN_RULES  = [("Mn.e",   0.39, 1.0,  0.24),
             ("Mn.f",   10.0, 10.0, 0.60)]
TM2_RULES = [("TM2.bR", 5.0,  50.0, 5.0)]

WIDE_RULES = [(METAL1,    M1_RULES),
              (METAL2,    MN_RULES),
              (METAL3,    MN_RULES),
              (METAL4,    MN_RULES),
              (METAL5,    MN_RULES),
              (TOPMETAL2, TM2_RULES)]

EXIT_CLEAN     = 0
EXIT_VIOLATION = 1
EXIT_INPUT     = 2


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

GDS_HEADER = b"\x00\x06\x00\x02"


def load(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"no such file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"not a GDSII stream: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"unreadable GDS {path}: {error}") from None

    top = layout.cell(top_name)
    if top is None:
        raise InputError(f"no cell {top_name} in {path}")
    return layout, top


def shapes(layout, top, layer, required=True):
    name, number, datatype = layer
    index = layout.find_layer(number, datatype)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if required and region.is_empty():
        raise InputError(f"no {name} ({number}/{datatype}) shapes under {top.name}")
    return region


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def where(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"


# ------------------------------------------------------------------------------
# LU.b: N+ in PWell within reach of a substrate tie
# ------------------------------------------------------------------------------

def latchup(layout, top):
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    nwell = shapes(layout, top, NWELL)
    cont = shapes(layout, top, CONT)
    nsd_block = shapes(layout, top, NSD_BLOCK, required=False)
    pwell_block = shapes(layout, top, PWELL_BLOCK, required=False)

    # Same derivation as the deck's nactiv, ptap and nact_fet.
    outside = nwell + pwell_block
    n_diff = (activ - (psd + nsd_block)) - outside
    p_diff = (activ & psd) - outside

    # The kit deck takes every P+ island in PWell as a tie. An island without
    # a contact is no tie, so only contacted islands are kept.
    ties = p_diff.interacting(cont)

    # The kit deck flags only N+ shapes that touch no sized tie at all. Every
    # part of N+ beyond the reach is flagged here, which is stricter.
    reach = to_dbu(layout, LU_B_REACH)
    far = (n_diff - sized_ties(ties, reach)).merged()
    count = far.count()

    if n_diff.is_empty():
        return count, "worst none (no N+ outside NWell)"
    if ties.is_empty():
        return count, "worst none (no contacted tie)"

    worst, spot = farthest(n_diff, ties)
    return count, (f"worst {worst * layout.dbu:.3f} um at {where(layout, spot)}, "
                   f"limit {LU_B_REACH:.3f} um")


def sized_ties(ties, distance):
    # Mode 1 cuts every right-angle corner into an octagon, like the deck's
    # octagon_limit, so the reach along a diagonal is close to Euclidean.
    return ties.sized(distance, distance, 1)


def farthest(n_diff, ties):
    # Bisect on the sizing distance in database units, so the worst value
    # uses exactly the metric of the check itself.
    low = 0
    high = n_diff.bbox() + ties.bbox()
    high = high.width() + high.height()
    while high - low > 1:
        middle = (low + high) // 2
        if (n_diff - sized_ties(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    spot = (n_diff - sized_ties(ties, low)).bbox()
    return high, spot


# ------------------------------------------------------------------------------
# Space beside a wide line
# ------------------------------------------------------------------------------

def wide_part(layout, metal, width):
    half = to_dbu(layout, width / 2)
    return metal.sized(-half).sized(half)


def beside(layout, metal, wide, run, distance):
    # Shielding stays off. With it on, a wide line's own metal edge hides its
    # wide part, so two wide lines side by side are never reported (the kit
    # deck misses them for this reason).
    return metal.separation_check(wide, to_dbu(layout, distance),
                                  min_projection=to_dbu(layout, run) + 1,
                                  shielded=False)


def wide_space(layout, top):
    markers = 0
    worst = None
    checked = []

    for layer, rules in WIDE_RULES:
        metal = shapes(layout, top, layer, required=layer is METAL1)
        if metal.is_empty():
            continue
        name = layer[0].split(".")[0]
        checked.append(name)

        # TM2.bR is not checked within inductors, as in the deck.
        wide_source = metal
        if layer is TOPMETAL2:
            wide_source = metal - shapes(layout, top, IND, required=False)

        found = db.Region()
        for rule, width, run, space in rules:
            label = rule.replace("Mn", name.replace("Metal", "M"))
            wide = wide_part(layout, wide_source, width)
            found += beside(layout, metal, wide, run, space).polygons(1)

            # Look out to twice the space for the closest wide-line neighbour.
            window = beside(layout, metal, wide, run, 2 * space)
            for pair in window.each():
                gap = pair.distance() * layout.dbu
                if worst is None or gap - space < worst[0] - worst[2]:
                    worst = (gap, name, space, label, pair.bbox())
        markers += found.merged().count()

    layers = " ".join(checked)
    if worst is None:
        return markers, f"worst none (no wide line within twice its space), layers {layers}"
    gap, name, space, label, box = worst
    return markers, (f"worst {gap:.3f} um on {name} at {where(layout, box)}, "
                     f"{label} needs {space:.3f} um, layers {layers}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
        lub_count, lub_note = latchup(layout, top)
        wide_count, wide_note = wide_space(layout, top)
    except InputError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return EXIT_INPUT

    print(f"lub_violations = {lub_count}    {lub_note}")
    print(f"wide_space_violations = {wide_count}    {wide_note}")
    if lub_count:
        print(f"kit_rules: LU.b not met at {lub_count} places", file=sys.stderr)
    if wide_count:
        print(f"kit_rules: wide-metal spacing not met at {wide_count} places", file=sys.stderr)
    return EXIT_VIOLATION if lub_count or wide_count else EXIT_CLEAN


if __name__ == "__main__":
    sys.exit(main())
