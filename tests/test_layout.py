"""Placement of the drawn core: the pairing of p and n cells and their common centroids."""

import dataclasses

import pytest

from colnotch import calc
from layout import core


def signed_sum(entries, signs):
    return sum(sign * x * w for sign, (x, w) in zip(signs, entries))


@pytest.mark.parametrize("count", [7, 40])
def test_balance_reaches_zero_in_both_orders(count):
    # k = 1..7 and k = 1..40 each split into two halves of equal sum, by every choice for the
    # few and by the greedy pass and its flips for the many
    entries = [(core.PITCH * k, 1.0) for k in range(1, count + 1)]
    for order in (entries, entries[::-1]):
        assert signed_sum(order, core.balance(order)) == pytest.approx(0.0, abs=1e-9)


def test_balance_weighs_the_pieces():
    # a unit at 1 and a unit at 2 against a piece of weight 3 at 1: only +1 +2 -3 balances
    entries = [(1.0, 1.0), (2.0, 1.0), (1.0, 3.0)]
    for order in (entries, entries[::-1]):
        signs = core.balance(order)
        assert signed_sum(order, signs) == pytest.approx(0.0)
        piece = order.index((1.0, 3.0))
        assert all(sign == -signs[piece] for n, sign in enumerate(signs) if n != piece)


def placed_counts(cells):
    counts = {}
    for p in cells:
        strip = p.cell.strips[0]
        if strip.top:
            key = (strip.top, strip.bottom, strip.w, strip.l)
            counts[key] = counts.get(key, 0) + 1
    return counts


def test_every_capacitor_is_placed_once():
    table = calc.read_table()
    counts = {}
    for roles in ("DCG", "BIAE"):
        cells, _ = core.place(table, core.plan(table, roles))
        counts.update(placed_counts(cells))
    for role in calc.ROLES:
        for side in calc.SIDES:
            cap = table[role, side]
            left, right = core.corenet.plate_nodes(role, side)
            assert counts.get((right, left, calc.UNIT_W, calc.UNIT_L), 0) == cap.units
            if cap.pieces:
                assert counts[right, left, cap.piece_w, cap.piece_l] == cap.pieces


def test_centroids_of_the_arrayed_capacitors_meet():
    table = calc.read_table()
    for roles in ("DCG", "BIAE"):
        cells, _ = core.place(table, core.plan(table, roles))
        points = core.centroids(cells)
        for role in roles:
            if table[role, "p"].units:
                assert abs(points[role, "p"] - points[role, "n"]) < 0.05
            # the centroid is the array's centre, where both sides are mirrored
            assert points[role, "p"] == pytest.approx(-points[role, "n"], abs=1e-9)


def test_plan_refuses_a_table_it_cannot_draw():
    table = calc.read_table()
    table[("D", "p")] = dataclasses.replace(table["D", "p"], pieces=1)
    with pytest.raises(ValueError, match="two fractions of D"):
        core.plan(table, "DCG")
