import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import trim_search  # noqa: E402

TEMPS = (27, -40, 85)


def linear_points(step=0.005, drift=None, bias=0.6, held=None):
    """vout of an ideal trim: vref / 0.6 * 1.2 * (1 + step * (code - 8)), scaled by a drift a temperature.

    Every code at 27 C; at -40 and 85 C only the code held for each vref, by default the one nearest 1.2 V.
    """
    drift = drift or {27: 1.0, -40: 1.001, 85: 0.998}

    def vout(code, temp, vref):
        return vref / 0.6 * 1.2 * (1 + step * (code - 8)) * drift[temp]

    points = {(code, 27, vref): (vout(code, 27, vref), bias) for code in range(16) for vref in trim_search.VREFS}
    for vref in trim_search.VREFS:
        code = (held or {}).get(vref)
        if code is None:
            code = min(range(16), key=lambda c: abs(points[(c, 27, vref)][0] - 1.2))
        for temp in (-40, 85):
            points[(code, temp, vref)] = (vout(code, temp, vref), bias)
    return points


def lines(points):
    return "\n".join(f"trim point code {code} temp {temp} vref {vref} vout {vout:.9e} ibias {ibias}"
                     for (code, temp, vref), (vout, ibias) in sorted(points.items()))


def as_dict(pairs):
    out = {}
    for name, value in pairs:
        out.setdefault(name, []).append(value)
    return out


def test_known_answer():
    figures = as_dict(trim_search.figures(trim_search.parse(lines(linear_points()))))
    steps = figures["step_pct"]
    assert len(steps) == 15
    # 0.5% of 1.2 V over the lower code's output: 0.5 / 0.96 at code 0, 0.5 / 1.03 at code 14
    assert steps[0] == pytest.approx(0.5 / 0.96, abs=1e-4)
    assert steps[-1] == pytest.approx(0.5 / 1.03, abs=1e-4)
    assert figures["range_low_pct"] == [pytest.approx(4.0, abs=1e-6)]
    assert figures["range_high_pct"] == [pytest.approx(3.5, abs=1e-6)]
    # vref 0.585 needs 2.56% more, code 13; vref 0.615 needs 2.44% less, code 3
    assert figures["code_vref_585"] == [13.0]
    assert figures["code_vref_600"] == [8.0]
    assert figures["code_vref_615"] == [3.0]
    # -40, 27 and 85 C for each vref in turn; code 13 at 0.585 V gives 1.19925 V at 27 C
    errors = figures["trimmed_error_pct"]
    assert len(errors) == 9
    assert errors[1] == pytest.approx(100 * 0.00075 / 1.2, abs=1e-6)
    assert errors[0] == pytest.approx(100 * abs(1.19925 * 1.001 - 1.2) / 1.2, abs=1e-6)
    assert errors[2] == pytest.approx(100 * abs(1.19925 * 0.998 - 1.2) / 1.2, abs=1e-6)
    assert errors[4] == pytest.approx(0.0, abs=1e-9)
    assert errors[5] == pytest.approx(0.2, abs=1e-6)


def test_falling_code_gives_negative_steps():
    # bits swapped or a tree wired backwards: the output falls with the code
    figures = as_dict(trim_search.figures(trim_search.parse(lines(linear_points(step=-0.005)))))
    assert max(figures["step_pct"]) < 0
    assert figures["range_low_pct"][0] == pytest.approx(-4.0, abs=1e-6)
    assert figures["code_vref_585"] == [3.0]


@pytest.mark.parametrize("above", [False, True])
def test_nearest_code_on_either_side(above):
    # code 9 moved to just above or just below 1.2 V at vref 0.6, nearer than code 8 either way
    points = linear_points(held={0.6: 9})
    points[(9, 27, 0.6)] = (1.2 + (0.0004 if above else -0.0004), 0.6)
    points[(8, 27, 0.6)] = (1.2 + (-0.001 if above else 0.001), 0.6)
    figures = as_dict(trim_search.figures(points))
    assert figures["code_vref_600"] == [9.0]
    assert figures["trimmed_error_pct"][4] == pytest.approx(100 * 0.0004 / 1.2, abs=1e-6)


def test_equal_distance_takes_the_lower_code():
    points = linear_points()
    points[(8, 27, 0.6)] = (1.2 - 0.001, 0.6)
    points[(9, 27, 0.6)] = (1.2 + 0.001, 0.6)
    assert as_dict(trim_search.figures(points))["code_vref_600"] == [8.0]


@pytest.mark.parametrize("order", [(0.31, 0.12), (0.12, 0.31)])
def test_progress_names_the_worst_error(order):
    pairs = [("trimmed_error_pct", order[0]), ("trimmed_error_pct", order[1]),
             ("code_vref_585", 13.0), ("code_vref_600", 8.0), ("code_vref_615", 3.0)]
    line = trim_search.progress("slow_cold", "4", pairs)
    assert "sample 4" in line and "codes 13 8 3" in line and "0.310%" in line


def test_dead_point_is_reported():
    points = linear_points()
    points[(5, -40, 0.585)] = (0.2, 0.01)
    dead = trim_search.alive(points)
    assert len(dead) == 1 and "code 5 at -40 C" in dead[0]
    assert trim_search.alive(linear_points()) == []


def test_missing_point_fails():
    points = linear_points()
    del points[(15, 27, 0.615)]
    with pytest.raises(trim_search.BenchError, match="code 15 at 27 C"):
        trim_search.parse(lines(points))


@pytest.mark.parametrize("extra", [0, 2])
def test_hold_must_be_one_code(extra):
    points = linear_points()
    del points[(3, 85, 0.615)]
    for code in range(extra):
        points[(code, 85, 0.615)] = (1.2, 0.6)
    with pytest.raises(trim_search.BenchError, match=f"{extra} held codes at 85 C, vref 0.615"):
        trim_search.parse(lines(points))


def test_hold_of_another_code_fails():
    # the deck held code 4 at vref 0.615 V, while 3 is nearest at 27 C
    points = trim_search.parse(lines(linear_points(held={0.615: 4})))
    with pytest.raises(trim_search.BenchError, match="code 3 is nearest"):
        trim_search.figures(points)


def test_garbled_point_fails():
    text = lines(linear_points()) + "\ntrim point code 3 temp 27 vref 0.6 vout nan(x) ibias 0.6"
    with pytest.raises(trim_search.BenchError, match="unreadable"):
        trim_search.parse(text)


def test_repeated_point_fails():
    text = lines(linear_points())
    text += "\n" + text.splitlines()[0]
    with pytest.raises(trim_search.BenchError, match="twice"):
        trim_search.parse(text)


def test_point_off_the_grid_fails():
    text = lines(linear_points()) + "\ntrim point code 2.5 temp 27 vref 0.6 vout 1.2 ibias 0.6"
    with pytest.raises(trim_search.BenchError, match="off the grid"):
        trim_search.parse(text)


def test_gray_sequence_sets_every_code_once():
    # the deck's bit expressions, evaluated as ngspice would for each swept step
    import math
    codes = []
    for step in range(16):
        def binary(bit):
            return math.floor((step + 0.5) / 2 ** bit) - 2 * math.floor((step + 0.5) / 2 ** (bit + 1))
        gray = [binary(bit) + binary(bit + 1) - 2 * binary(bit) * binary(bit + 1) for bit in range(4)]
        codes.append(sum(value << bit for bit, value in enumerate(gray)))
    assert sorted(codes) == list(range(16))
    assert all(bin(codes[index] ^ codes[index + 1]).count("1") == 1 for index in range(15))
    deck = trim_search.deck("header.spice", "cells.spice", 1.08)
    assert deck.count("bgray") == 4 and "vstep 0 15 1" in deck


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDIG"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(trim_search.BenchError, match="not set"):
        trim_search.main()
