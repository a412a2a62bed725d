import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from luzprim import cli, kit, rings
from luzprim.rings import Ring, RingError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LISTS = CASES / "rings"

sys.path.insert(0, str(CASES))
import ring_cases  # noqa: E402
import ring_review  # noqa: E402

KINDS = ["nwell", "psub"]


def judged(tmp_path, entries):
    return [rings.judge(Ring(**item), tmp_path) for item in entries]


def only(tmp_path, entries):
    [verdict] = judged(tmp_path, entries)
    return verdict


# closed and tied

@pytest.mark.parametrize("kind", KINDS)
def test_closed_tied_ring_passes(tmp_path, kind):
    verdict = only(tmp_path, ring_cases.closed(tmp_path, kind))
    assert verdict.passed, verdict.text
    net = ring_cases.NETS[kind]
    assert verdict.text == (f"ring gr_closed_{kind} ({kind} around {ring_cases.PROTECTS[kind]}, net {net}): "
                            f"closed, one hole holds the instance, tied to {net}")


@pytest.mark.parametrize("kind", KINDS)
def test_ring_against_the_instance_passes(tmp_path, kind):
    verdict = only(tmp_path, ring_cases.abutting(tmp_path, kind))
    assert verdict.passed, verdict.text


@pytest.mark.parametrize("tied", ["inner", "outer"])
@pytest.mark.parametrize("kind", KINDS)
def test_either_of_two_closed_rings_may_carry_the_tie(tmp_path, kind, tied):
    verdict = only(tmp_path, ring_cases.double(tmp_path, kind, tied))
    assert verdict.passed, verdict.text


@pytest.mark.parametrize("metal", ring_cases.METALS[1:])
def test_label_up_the_via_stack_ties(tmp_path, metal):
    verdict = only(tmp_path, ring_cases.lifted(tmp_path, "nwell", metal))
    assert verdict.passed, verdict.text


@pytest.mark.parametrize("metal, missing", [("Metal3", "Via2"), ("Metal4", "Via3"), ("TopMetal1", "Via4"),
                                            ("TopMetal1", "TopVia1")])
def test_label_above_a_missing_cut_is_not_tied(tmp_path, metal, missing):
    verdict = only(tmp_path, ring_cases.lifted(tmp_path, "nwell", metal, missing=missing))
    assert not verdict.passed
    assert " is not tied: its closed loop of " in verdict.text


def test_metal4_label_through_via3_ties_and_fails_without_it(tmp_path):
    assert only(tmp_path, ring_cases.lifted(tmp_path, "psub", "Metal4")).passed
    verdict = only(tmp_path, ring_cases.lifted(tmp_path, "psub", "Metal4", missing="Via3"))
    assert not verdict.passed
    assert verdict.text.endswith("its closed loop of p+ Activ on the substrate reaches no label vss "
                                 "through Cont and metal")


# open

@pytest.mark.parametrize("kind", KINDS)
def test_one_grid_gap_is_open(tmp_path, kind):
    verdict = only(tmp_path, ring_cases.gap(tmp_path, kind, width=5))
    assert not verdict.passed
    assert " is open: no closed loop of " in verdict.text


def test_open_message_wording(tmp_path):
    verdict = only(tmp_path, ring_cases.gap(tmp_path, "nwell"))
    assert verdict.text == ("ring gr_gap_nwell (nwell around dp_pmos_input, net b) is open: "
                            "no closed loop of n+ Activ in NWell encloses the instance")


@pytest.mark.parametrize("kind", KINDS)
def test_gap_filled_by_other_implant_is_open(tmp_path, kind):
    verdict = only(tmp_path, ring_cases.tapped_gap(tmp_path, kind))
    assert not verdict.passed
    assert " is open: " in verdict.text


@pytest.mark.parametrize("kind", KINDS)
def test_side_without_well_or_implant_is_open(tmp_path, kind):
    verdict = only(tmp_path, ring_cases.bare_side(tmp_path, kind))
    assert not verdict.passed
    assert " is open: " in verdict.text


def test_substrate_ring_under_nwell_is_open(tmp_path):
    verdict = only(tmp_path, ring_cases.under_well(tmp_path))
    assert not verdict.passed
    assert " is open: " in verdict.text


@pytest.mark.parametrize("kind", KINDS)
def test_gap_against_the_instance_is_open(tmp_path, kind):
    # The instance's own tie frame touches this ring, and must neither close it nor hide the gap.
    verdict = only(tmp_path, ring_cases.abutting(tmp_path, kind, gap=5))
    assert not verdict.passed
    assert " is open: " in verdict.text


@pytest.mark.parametrize("kind", KINDS)
def test_corners_that_only_touch_are_open(tmp_path, kind):
    verdict = only(tmp_path, ring_cases.kissing_corners(tmp_path, kind))
    assert not verdict.passed
    assert " is open: " in verdict.text


# not tied

@pytest.mark.parametrize("kind", KINDS)
def test_ring_without_contacts_is_not_tied(tmp_path, kind):
    verdict = only(tmp_path, ring_cases.no_contacts(tmp_path, kind))
    assert not verdict.passed
    assert " is not tied: its closed loop of " in verdict.text


@pytest.mark.parametrize("kind", KINDS)
def test_ring_without_label_is_not_tied(tmp_path, kind):
    verdict = only(tmp_path, ring_cases.no_label(tmp_path, kind))
    assert not verdict.passed
    assert f" is not tied: gr_nolabel_{kind} holds no label {ring_cases.NETS[kind]} " in verdict.text


def test_label_of_another_net_does_not_tie(tmp_path):
    [item] = ring_cases.closed(tmp_path, "nwell")
    verdict = only(tmp_path, [dict(item, net="vdd")])
    assert not verdict.passed
    assert " is not tied: gr_closed_nwell holds no label vdd " in verdict.text


def test_label_off_metal_is_not_tied(tmp_path):
    verdict = only(tmp_path, ring_cases.stray_label(tmp_path, "nwell"))
    assert not verdict.passed
    assert " is not tied: no label b sits on a shape of its metal" in verdict.text


# not found, and the near margin

@pytest.mark.parametrize("kind", KINDS)
def test_absent_ring_is_not_found(tmp_path, kind):
    verdict = only(tmp_path, ring_cases.absent(tmp_path, kind))
    assert not verdict.passed
    assert " is not found: " in verdict.text


@pytest.mark.parametrize("kind", KINDS)
def test_loop_inside_the_instance_box_is_not_a_ring(tmp_path, kind):
    verdict = only(tmp_path, ring_cases.loop_inside(tmp_path, kind))
    assert not verdict.passed
    assert " is not found: " in verdict.text


@pytest.mark.parametrize("distance, words", [(10000, " is open: "), (10005, " is not found: ")])
@pytest.mark.parametrize("kind", KINDS)
def test_near_margin(tmp_path, kind, distance, words):
    verdict = only(tmp_path, ring_cases.bar_at(tmp_path, kind, distance))
    assert not verdict.passed
    assert words in verdict.text


# loops that close but do not hold the instance alone

@pytest.mark.parametrize("kind", KINDS)
def test_ring_with_two_holes_fails(tmp_path, kind):
    verdict = only(tmp_path, ring_cases.two_holes(tmp_path, kind))
    assert not verdict.passed
    assert " has more than one hole: " in verdict.text


@pytest.mark.parametrize("kind", KINDS)
def test_ring_across_the_instance_fails(tmp_path, kind):
    verdict = only(tmp_path, ring_cases.crossing(tmp_path, kind))
    assert not verdict.passed
    assert " does not hold the whole instance: " in verdict.text


# two rings in one GDS, in both orders

@pytest.mark.parametrize("order", ["listed", "reversed"])
@pytest.mark.parametrize("broken", ["small", "large"])
def test_two_rings_side_by_side(tmp_path, broken, order):
    entries = ring_cases.pair(tmp_path, broken)
    if order == "reversed":
        entries.reverse()
    verdicts = judged(tmp_path, entries)
    for item, verdict in zip(entries, verdicts):
        assert verdict.passed is (item["protects"] != f"dp_pmos_{broken}"), verdict.text
        if not verdict.passed:
            assert " is open: " in verdict.text


@pytest.mark.parametrize("order", ["listed", "reversed"])
@pytest.mark.parametrize("broken", ["inner", "outer"])
def test_ring_inside_ring(tmp_path, broken, order):
    entries = ring_cases.nested(tmp_path, broken)
    if order == "reversed":
        entries.reverse()
    verdicts = judged(tmp_path, entries)
    broken_kind = "nwell" if broken == "inner" else "psub"
    for item, verdict in zip(entries, verdicts):
        assert verdict.passed is (item["kind"] != broken_kind), verdict.text


def test_nested_rings_both_pass(tmp_path):
    entries = ring_cases.nested(tmp_path, None)
    assert all(verdict.passed for verdict in judged(tmp_path, entries))


# a loop counts only when it holds no other device

@pytest.mark.parametrize("neighbour", ["instance", "top"])
@pytest.mark.parametrize("order", ["inner", "outer"])
@pytest.mark.parametrize("kind", KINDS)
def test_own_ring_inside_a_shared_ring_passes(tmp_path, kind, order, neighbour):
    verdict = only(tmp_path, ring_cases.shared(tmp_path, kind, "closed", order, neighbour))
    assert verdict.passed, verdict.text


@pytest.mark.parametrize("neighbour, owner", [("instance", "dp_other"), ("top", "Activ drawn in gr_shared"),
                                             ("both", "dp_other, Activ drawn in gr_shared")])
@pytest.mark.parametrize("order", ["inner", "outer"])
@pytest.mark.parametrize("kind", KINDS)
def test_cut_ring_inside_a_shared_ring_is_open(tmp_path, kind, order, neighbour, owner):
    verdict = only(tmp_path, ring_cases.shared(tmp_path, kind, "cut", order, neighbour))
    assert not verdict.passed
    assert verdict.text.endswith(f" is open: every closed loop of {rings.KINDS[kind]} around the instance "
                                 f"also holds other devices ({owner})")


@pytest.mark.parametrize("order", ["inner", "outer"])
def test_own_ring_with_two_holes_inside_a_shared_ring_says_so(tmp_path, order):
    verdict = only(tmp_path, ring_cases.shared(tmp_path, "psub", "barred", order))
    assert not verdict.passed
    assert " has more than one hole: " in verdict.text


@pytest.mark.parametrize("reach, passed", [(0, True), (-5, False)])
@pytest.mark.parametrize("kind", KINDS)
def test_top_cell_activ_counts_as_a_ring_only_when_it_wraps_the_instance(tmp_path, kind, reach, passed):
    verdict = only(tmp_path, ring_cases.cupped(tmp_path, kind, reach))
    assert verdict.passed is passed, verdict.text
    if not passed:
        assert verdict.text.endswith(f"also holds other devices (Activ drawn in gr_cupped_{kind})")


# what else the hole holds

OWNERS = {"mos": "Activ", "resistor": "a poly resistor", "mim": "MIM"}


@pytest.mark.parametrize("what", list(OWNERS))
@pytest.mark.parametrize("kind", KINDS)
def test_device_in_the_hole_opens_the_ring(tmp_path, kind, what):
    verdict = only(tmp_path, ring_cases.device(tmp_path, kind, what, "inside"))
    assert not verdict.passed
    assert verdict.text.endswith(f" is open: every closed loop of {rings.KINDS[kind]} around the instance "
                                 f"also holds other devices ({OWNERS[what]} drawn in gr_device_{kind})")


@pytest.mark.parametrize("what", [*OWNERS, "poly"])
@pytest.mark.parametrize("kind", KINDS)
def test_device_against_the_outer_edge_passes(tmp_path, kind, what):
    verdict = only(tmp_path, ring_cases.device(tmp_path, kind, what, "outside"))
    assert verdict.passed, verdict.text


@pytest.mark.parametrize("kind", KINDS)
def test_gatpoly_without_resistor_marker_in_the_hole_passes(tmp_path, kind):
    verdict = only(tmp_path, ring_cases.device(tmp_path, kind, "poly", "inside"))
    assert verdict.passed, verdict.text


@pytest.mark.parametrize("reach, passed", [(-5, True), (0, False)])
@pytest.mark.parametrize("kind", KINDS)
def test_gatpoly_across_the_ring_cuts_it(tmp_path, kind, reach, passed):
    verdict = only(tmp_path, ring_cases.gated(tmp_path, kind, reach))
    assert verdict.passed is passed, verdict.text
    if not passed:
        assert " is open: no closed loop of " in verdict.text


# labels of the net away from the ring

@pytest.mark.parametrize("tied, reached, missed", [("inner", "-1.25", "-2.75"), ("outer", "-2.75", "-1.25")])
@pytest.mark.parametrize("kind", KINDS)
def test_label_on_metal_the_ring_does_not_reach_splits_the_net(tmp_path, kind, tied, reached, missed):
    verdict = only(tmp_path, ring_cases.double(tmp_path, kind, tied, both_labelled=True))
    assert not verdict.passed
    net = ring_cases.NETS[kind]
    assert verdict.text.endswith(f" is not tied: {net} is split: its closed loop of {rings.KINDS[kind]} reaches the "
                                 f"label {net} at (2.00, {reached}) µm on Metal1 but not the one at "
                                 f"(2.00, {missed}) µm on Metal1, on metal the ring does not reach")


@pytest.mark.parametrize("kind", KINDS)
def test_label_off_metal_beside_a_tied_label_splits_the_net(tmp_path, kind):
    verdict = only(tmp_path, ring_cases.stray_beside(tmp_path, kind))
    assert not verdict.passed
    assert verdict.text.endswith("but not the one at (-20.00, -20.00) µm on Metal1, which sits on no Metal1 shape")


# labels of other nets on the ring's metal

@pytest.mark.parametrize("metal", ["Metal1", "Metal5"])
@pytest.mark.parametrize("kind", KINDS)
def test_label_of_another_net_on_the_ring_is_a_short(tmp_path, kind, metal):
    verdict = only(tmp_path, ring_cases.foreign(tmp_path, kind, metal=metal))
    assert not verdict.passed
    net = ring_cases.NETS[kind]
    assert verdict.text == (f"ring gr_foreign_{kind} ({kind} around {ring_cases.PROTECTS[kind]}, net {net}) shorts "
                            f"{net} to vdd: its closed loop of {rings.KINDS[kind]} reaches the label vdd at "
                            f"(1.00, 4.25) µm on {metal}, as well as the label {net} at (2.00, -1.25) µm on Metal1")


@pytest.mark.parametrize("missing", ["Via1", "Via4"])
@pytest.mark.parametrize("kind", KINDS)
def test_label_of_another_net_above_a_missing_cut_passes(tmp_path, kind, missing):
    verdict = only(tmp_path, ring_cases.foreign(tmp_path, kind, missing=missing))
    assert verdict.passed, verdict.text


@pytest.mark.parametrize("distance, passed", [(0, False), (5, True)])
@pytest.mark.parametrize("kind", KINDS)
def test_pad_of_another_net_touching_the_strap_is_a_short(tmp_path, kind, distance, passed):
    verdict = only(tmp_path, ring_cases.beside(tmp_path, kind, distance))
    assert verdict.passed is passed, verdict.text
    if not passed:
        assert f" shorts {ring_cases.NETS[kind]} to vdd: " in verdict.text


@pytest.mark.parametrize("names", [("vdd", "iout"), ("iout", "vdd")])
@pytest.mark.parametrize("kind", KINDS)
def test_two_other_nets_are_named_alike_in_either_drawing_order(tmp_path, kind, names):
    verdict = only(tmp_path, ring_cases.foreign(tmp_path, kind, names=names))
    assert not verdict.passed
    net = ring_cases.NETS[kind]
    assert verdict.text.endswith(f" shorts {net} to iout and vdd: its closed loop of {rings.KINDS[kind]} reaches the "
                                 "label iout at (3.00, 4.25) µm on Metal5 and the label vdd at (1.00, 4.25) µm on "
                                 f"Metal5, as well as the label {net} at (2.00, -1.25) µm on Metal1")


@pytest.mark.parametrize("order", ["inner", "outer"])
@pytest.mark.parametrize("inner_short, words", [
    (True, "vdd: its closed loop of {material} reaches the label vdd at (2.00, 4.25) µm on Metal5, "
           "as well as the label {net} at (2.00, -1.25) µm on Metal1"),
    (False, "iout: its closed loop of {material} reaches the label iout at (2.00, -2.75) µm on Metal1"),
])
@pytest.mark.parametrize("kind", KINDS)
def test_shorted_inner_loop_is_named_before_the_outer_one(tmp_path, kind, order, inner_short, words):
    verdict = only(tmp_path, ring_cases.shorted_loops(tmp_path, kind, order, inner_short))
    assert not verdict.passed
    net = ring_cases.NETS[kind]
    assert verdict.text.endswith(f" shorts {net} to " + words.format(material=rings.KINDS[kind], net=net))


@pytest.mark.parametrize("text", ["", " vdd", "vdd "])
def test_label_that_names_no_net_cannot_be_judged(tmp_path, text):
    [item] = ring_cases.blank_label(tmp_path, "psub", text)
    with pytest.raises(RingError, match="which names no net") as caught:
        rings.judge(Ring(**item), tmp_path)
    assert f"gr_blank_psub holds a label {text!r} at (2.00, 4.25) µm on Metal1" in str(caught.value)


# labels inside placed cells

@pytest.mark.parametrize("where, passed", [("cell", False), ("top", True), ("beside", True)])
@pytest.mark.parametrize("kind", KINDS)
def test_tie_must_reach_a_label_of_the_top_cell(tmp_path, kind, where, passed):
    net = ring_cases.NETS[kind]
    verdict = only(tmp_path, ring_cases.pinned(tmp_path, kind, net, where))
    assert verdict.passed is passed, verdict.text
    if not passed:
        assert verdict.text.endswith(f" is not tied: gr_pinned_{kind} holds no label {net} of its own, only labels "
                                     f"{net} inside pin_{net}, which name ports of their cells")


@pytest.mark.parametrize("kind", KINDS)
def test_top_label_off_metal_does_not_tie_through_a_cell_label(tmp_path, kind):
    net = ring_cases.NETS[kind]
    verdict = only(tmp_path, ring_cases.pinned_stray(tmp_path, kind))
    assert not verdict.passed
    assert verdict.text.endswith(f" is not tied: no label {net} of gr_pinned_{kind} itself sits on a shape of its "
                                 f"metal, only the labels {net} inside pin_{net}")


@pytest.mark.parametrize("kind", KINDS)
def test_port_of_a_placed_cell_under_another_name_on_the_ring_passes(tmp_path, kind):
    # as in the LNA, where the input pair's body b is wired to vdd with the ring
    verdict = only(tmp_path, ring_cases.pinned(tmp_path, kind, "body", "beside"))
    assert verdict.passed, verdict.text


@pytest.mark.xfail(strict=True, reason="a label inside a placed cell names that cell's own port, so a ring wired to a "
                   "net that the top cell does not label (here the cell's gate g) looks like a ring wired to a body "
                   "port under another name, and only LVS can tell the two apart")
@pytest.mark.parametrize("kind", KINDS)
def test_ring_joined_to_a_gate_port_of_a_placed_cell_fails(tmp_path, kind):
    verdict = only(tmp_path, ring_cases.pinned(tmp_path, kind, "g", "beside"))
    assert not verdict.passed


# contacts along the ring

@pytest.mark.parametrize("gap, passed", [(12000, True), (12010, False)])
@pytest.mark.parametrize("kind", KINDS)
def test_contact_gap_at_the_tie_rule(tmp_path, kind, gap, passed):
    # The middle of the gap lies gap / 2 from the contacts at its ends, and the lower
    # contact's top edge is at 3.75 µm.
    verdict = only(tmp_path, ring_cases.sparse(tmp_path, kind, gap))
    assert verdict.passed is passed, verdict.text
    if not passed:
        assert verdict.text == (f"ring gr_sparse_{kind} ({kind} around {ring_cases.PROTECTS[kind]}, net "
                                f"{ring_cases.NETS[kind]}) breaks {rings.TIE_RULES[kind]}: a stretch of its "
                                f"{rings.KINDS[kind]} lies more than 6.00 µm from every Cont on the loop, "
                                "between (-1.50, 9.75) and (-1.00, 9.76) µm")


@pytest.mark.parametrize("kind", KINDS)
def test_gaps_in_both_columns_name_the_left_one_first(tmp_path, kind):
    verdict = only(tmp_path, ring_cases.sparse(tmp_path, kind, 16000, both=True))
    assert not verdict.passed
    assert verdict.text.endswith(f" breaks {rings.TIE_RULES[kind]}: 2 stretches of its {rings.KINDS[kind]} lie "
                                 "more than 6.00 µm from every Cont on the loop, the first between "
                                 "(-1.50, 7.71) and (-1.00, 11.71) µm")


@pytest.mark.parametrize("order", ["inner", "outer"])
@pytest.mark.parametrize("sparse_ring, bridged, passed", [
    (None, True, True),
    ("outer", True, True),
    ("inner", True, True),
    ("outer", False, True),
    ("inner", False, False),
    ("both", True, False),
])
@pytest.mark.parametrize("kind", KINDS)
def test_any_tied_loop_contacted_all_round_is_the_ring(tmp_path, kind, sparse_ring, bridged, passed, order):
    verdict = only(tmp_path, ring_cases.two_loops(tmp_path, kind, sparse_ring, bridged, order))
    assert verdict.passed is passed, verdict.text
    if not passed:
        # the inner loop's stretch, whichever ring was drawn first
        assert f" breaks {rings.TIE_RULES[kind]}: a stretch of its {rings.KINDS[kind]} lies " in verdict.text
        assert " between (-1.50, " in verdict.text


@pytest.mark.xfail(strict=True, reason="a Cont with no metal over it counts toward the 6 µm reach, as it does in the "
                   "kit's LU.d and LU.d1, though it reaches the net only through the ring's own Activ")
@pytest.mark.parametrize("kind", KINDS)
def test_contacts_without_metal_leave_their_side_untied(tmp_path, kind):
    verdict = only(tmp_path, ring_cases.unstrapped(tmp_path, kind))
    assert not verdict.passed


# broken rings from the review, on the kit's cells

@pytest.fixture(scope="module")
def ring_cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_cell")
    entries = ring_review.clean_ring(folder)
    return folder / f"{ring_review.RING_CELL}.gds", entries


@pytest.fixture(scope="module")
def lna(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lna")
    entries = ring_review.clean_lna(folder)
    return folder / "lna.gds", entries


def test_review_ring_cell_passes_as_built(ring_cell):
    source, entries = ring_cell
    verdict = only(source.parent, entries)
    assert verdict.passed, verdict.text


@pytest.mark.parametrize("case, words", [
    ("left_side_bare", " breaks LU.d1: a stretch of its p+ Activ on the substrate lies more than 6.00 µm "
                       "from every Cont on the loop, between (-8.05, "),
    ("one_contact", " breaks LU.d1: a stretch of its p+ Activ on the substrate lies more than 6.00 µm "),
    ("butted_nmos", " is open: every closed loop of p+ Activ on the substrate around the instance also holds "
                    "other devices (Activ drawn in gr_dp_nmos_load)"),
    ("rppd_inside", " is open: every closed loop of p+ Activ on the substrate around the instance also holds "
                    "other devices (rppd)"),
    ("gate_across", " is open: no closed loop of p+ Activ on the substrate encloses the instance"),
])
def test_review_ring_cell_cases_fail(ring_cell, tmp_path, case, words):
    source, _entries = ring_cell
    verdict = only(tmp_path, getattr(ring_review, case)(source, tmp_path))
    assert not verdict.passed
    assert words in verdict.text


def test_review_one_contact_case_keeps_one(ring_cell, tmp_path):
    source, _entries = ring_cell
    ring_review.one_contact(source, tmp_path)
    assert ring_review.ring_contact_count(source) > 1
    assert ring_review.ring_contact_count(tmp_path / source.name) == 1


def test_review_lna_passes_as_drawn(lna):
    source, entries = lna
    verdicts = judged(source.parent, entries)
    assert all(verdict.passed for verdict in verdicts), [verdict.text for verdict in verdicts]


def test_review_lna_ring_cut_from_vdd_is_not_tied(lna, tmp_path):
    source, _entries = lna
    entries, removed = ring_review.lna_ring_cut_from_vdd(source, tmp_path)
    assert removed == 1
    verdict = only(tmp_path, entries)
    assert not verdict.passed
    assert " is not tied: vdd is split: its closed loop of n+ Activ in NWell reaches the label vdd at " in verdict.text
    assert verdict.text.endswith(", on metal the ring does not reach")


@pytest.fixture(scope="module")
def ptat_core(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ptat")
    entries = ring_review.clean_ptat(folder)
    return folder / "ptat.gds", entries


def top_label(source, name):
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    layer = layout.find_layer(*kit.LAYERS["Metal5.text"])
    found = [shape.text.trans.disp for shape in top.shapes(layer).each() if shape.is_text() and shape.text.string == name]
    assert len(found) == 1, (name, found)
    return f"({found[0].x * layout.dbu:.2f}, {found[0].y * layout.dbu:.2f})"


def test_review_ptat_passes_as_drawn(ptat_core):
    source, entries = ptat_core
    verdict = only(source.parent, entries)
    assert verdict.passed, verdict.text


def test_review_ptat_ring_stacked_onto_vdd_shorts_vss_to_vdd(ptat_core, tmp_path):
    source, _entries = ptat_core
    verdict = only(tmp_path, ring_review.ptat_ring_to_vdd(source, tmp_path))
    assert not verdict.passed
    vdd, vss = (top_label(source, name) for name in ("vdd", "vss"))
    assert verdict.text == ("ring ptat (psub around ptat_core, net vss) shorts vss to vdd: its closed loop of p+ Activ "
                            f"on the substrate reaches the label vdd at {vdd} µm on Metal5, as well as the "
                            f"label vss at {vss} µm on Metal5")


@pytest.mark.parametrize("missing", ["Via1", "Via4"])
def test_review_ptat_stack_less_one_cut_passes(ptat_core, tmp_path, missing):
    source, _entries = ptat_core
    verdict = only(tmp_path, ring_review.ptat_ring_to_vdd(source, tmp_path, missing))
    assert verdict.passed, verdict.text


def test_review_ptat_vss_pin_renamed_is_not_tied(ptat_core, tmp_path):
    source, _entries = ptat_core
    entries = ring_review.ptat_vss_pin_renamed(source, tmp_path)
    assert ring_review.top_labels(tmp_path / source.name, "ptat", "Metal5") == ["iout", "vdd", "vdd", "vptat"]
    verdict = only(tmp_path, entries)
    assert not verdict.passed
    assert verdict.text.endswith(" is not tied: ptat holds no label vss of its own, only labels vss inside "
                                 "ptat_bias_n and ptat_bias_p, which name ports of their cells")


# bad lists

@pytest.mark.parametrize("name, words", [
    ("empty.toml", "no rings"),
    ("no_entries.toml", "no rings"),
    ("garbled.toml", "garbled ring list"),
    ("single_table.toml", "array of tables"),
    ("stray_table.toml", "unknown key rings"),
    ("twice.toml", "listed twice"),
])
def test_bad_list(name, words):
    with pytest.raises(RingError, match=words):
        rings.read_list(LISTS / name)


@pytest.mark.parametrize("name, words", [
    ("nokind.toml", "kind 'nokind' is not one of nwell, psub"),
    ("missing_key.toml", "missing key net"),
    ("unknown_key.toml", "unknown key width"),
    ("wrong_type.toml", "net must be a string, not int"),
    ("empty_net.toml", "net is empty"),
    ("path_cell.toml", "must be a cell name, not a path"),
])
def test_bad_entry_names_the_ring(name, words):
    with pytest.raises(RingError, match=words) as caught:
        rings.read_list(LISTS / name)
    assert "entry 1, ring " in str(caught.value)
    assert "gr_dp_pmos_input" in str(caught.value)


def test_bad_second_entry_fails_the_list():
    with pytest.raises(RingError, match=r"entry 2, ring gr_dp_nmos_input \(psub around dp_nmos_input, net \?\)"):
        rings.read_list(LISTS / "second_bad.toml")


def test_missing_list(tmp_path):
    with pytest.raises(RingError, match="no such ring list"):
        rings.read_list(tmp_path / "absent.toml")


def test_list_that_is_a_folder(tmp_path):
    with pytest.raises(RingError, match="unreadable ring list"):
        rings.read_list(tmp_path)


def test_list_of_random_bytes(tmp_path):
    path = tmp_path / "noise.toml"
    path.write_bytes(random.Random(11).randbytes(512))
    with pytest.raises(RingError, match="unreadable ring list|garbled ring list"):
        rings.read_list(path)


def test_parameter_set_is_not_a_list():
    with pytest.raises(RingError, match="unknown key currents, input; the list holds only"):
        rings.read_list(LISTS / "parameter_set.toml")


def test_lna_list_reads():
    assert rings.read_list(ROOT / "blocks" / "lna" / "rings.toml") == [
        Ring("lna", "dp_pmos_input", "nwell", "vdd"),
        Ring("lna", "dp_nmos_load", "psub", "vss"),
    ]


def test_good_list_reads(tmp_path):
    entries = ring_cases.nested(tmp_path, None)
    path = ring_cases.write_list(tmp_path / "rings.toml", entries)
    assert rings.read_list(path) == [Ring(**item) for item in entries]


# bad layouts

GOOD = Ring("gr_closed_nwell", "dp_pmos_input", "nwell", "b")


def test_missing_gds(tmp_path):
    with pytest.raises(RingError, match="no such GDS file") as caught:
        rings.judge(GOOD, tmp_path)
    assert str(GOOD) in str(caught.value)


def test_garbled_gds(tmp_path):
    (tmp_path / "gr_closed_nwell.gds").write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(RingError, match="not a GDS file") as caught:
        rings.judge(GOOD, tmp_path)
    assert str(GOOD) in str(caught.value)


def test_truncated_gds(tmp_path):
    ring_cases.closed(tmp_path, "nwell")
    path = tmp_path / "gr_closed_nwell.gds"
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(RingError, match="unreadable GDS") as caught:
        rings.judge(GOOD, tmp_path)
    assert str(GOOD) in str(caught.value)


def test_top_cell_not_in_gds(tmp_path):
    ring_cases.closed(tmp_path, "nwell")
    (tmp_path / "gr_closed_nwell.gds").rename(tmp_path / "gr_other.gds")
    ring = GOOD._replace(cell="gr_other")
    with pytest.raises(RingError, match="holds no cell gr_other") as caught:
        rings.judge(ring, tmp_path)
    assert str(ring) in str(caught.value)


def test_protected_instance_not_placed(tmp_path):
    ring_cases.closed(tmp_path, "nwell")
    ring = GOOD._replace(protects="dp_pmos_other")
    with pytest.raises(RingError, match="dp_pmos_other is not placed in gr_closed_nwell") as caught:
        rings.judge(ring, tmp_path)
    assert str(ring) in str(caught.value)


def test_protected_instance_placed_twice(tmp_path):
    [item] = ring_cases.placed_twice(tmp_path, "nwell")
    with pytest.raises(RingError, match="placed 2 times"):
        rings.judge(Ring(**item), tmp_path)


# command

def run(capsys, *arguments):
    code = cli.main(["rings", *map(str, arguments)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_command_passes_good_rings(tmp_path, capsys):
    entries = ring_cases.closed(tmp_path, "nwell") + ring_cases.closed(tmp_path, "psub")
    code, out, err = run(capsys, ring_cases.write_list(tmp_path / "rings.toml", entries), "--gds", tmp_path)
    assert code == 0, err
    assert out.splitlines() == [
        "ring gr_closed_nwell (nwell around dp_pmos_input, net b): closed, one hole holds the instance, tied to b",
        "ring gr_closed_psub (psub around dp_nmos_input, net vss): closed, one hole holds the instance, tied to vss",
    ]


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_command_fails_an_open_ring(tmp_path, capsys, order):
    entries = ring_cases.closed(tmp_path, "psub") + ring_cases.gap(tmp_path, "nwell")
    if order == "reversed":
        entries.reverse()
    code, out, err = run(capsys, ring_cases.write_list(tmp_path / "rings.toml", entries), "--gds", tmp_path)
    assert code == 1
    assert len(out.splitlines()) == 2
    assert "ring gr_gap_nwell (nwell around dp_pmos_input, net b) is open: " in out


def test_command_fails_a_label_that_names_no_net(tmp_path, capsys):
    entries = ring_cases.blank_label(tmp_path, "nwell", "")
    code, out, err = run(capsys, ring_cases.write_list(tmp_path / "rings.toml", entries), "--gds", tmp_path)
    assert code == 1
    assert out == ""
    assert "gr_blank_nwell holds a label '' at " in err


def test_command_fails_a_bad_list(tmp_path, capsys):
    code, out, err = run(capsys, LISTS / "nokind.toml", "--gds", tmp_path)
    assert code == 1
    assert "kind 'nokind'" in err


def test_command_fails_a_missing_gds_and_judges_the_rest(tmp_path, capsys):
    entries = ring_cases.closed(tmp_path, "nwell") + [ring_cases.entry("gr_nowhere", "dp_pmos_input", "nwell", "b")]
    code, out, err = run(capsys, ring_cases.write_list(tmp_path / "rings.toml", entries), "--gds", tmp_path)
    assert code == 1
    assert "tied to b" in out
    assert "ring gr_nowhere (nwell around dp_pmos_input, net b)" in err


def test_module_command_prints_is_open(tmp_path):
    entries = ring_cases.gap(tmp_path, "nwell")
    path = ring_cases.write_list(tmp_path / "rings.toml", entries)
    result = subprocess.run([sys.executable, "-m", "luzprim", "rings", str(path), "--gds", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "is open" in result.stdout
