import math

import pytest

from lowrail.ring_balance import BalanceError, main, read_capacitors, spread, weighted_loads

CASES = "tests/cases"


def loads(name):
    plain, weighted = weighted_loads(read_capacitors(f"{CASES}/{name}"))
    return [1e15 * value for value in plain], [1e15 * value for value in weighted]


def test_known_answer():
    plain, weighted = loads("balance_known.spice")
    # p0: 10 fF to vss once, 2 fF to its complement twice, 1 fF to p1 (22.5 degrees, a piece of p0) and 3 fF to p4 (90 degrees) once
    assert plain[0] == pytest.approx(16.0)
    assert weighted[0] == pytest.approx(10 + 2 * 2 + (1 - math.cos(math.pi / 8)) + 3)
    assert weighted[8] == pytest.approx(12 + 2 * 2)
    assert weighted[1] == pytest.approx(10 + (1 - math.cos(math.pi / 8)))
    assert weighted[4] == pytest.approx(13.0)
    assert weighted[15] == pytest.approx(10.5)


def test_heaviest_and_lightest_in_either_order():
    assert spread([1.0, 3.0, 2.0]) == ((1, 3.0), (0, 1.0))
    assert spread([3.0, 1.0, 2.0]) == ((0, 3.0), (1, 1.0))


def test_printed_spread(capsys):
    main([f"{CASES}/balance_known.spice"])
    printed = capsys.readouterr().out
    assert "weighted: mean" in printed
    assert "to p0 17.08 fF" in printed


@pytest.mark.parametrize("name", ["balance_no_p14.spice", "balance_garbled.spice", "no_such.spice"])
def test_missing_or_garbled_netlist_fails(name):
    with pytest.raises(BalanceError):
        weighted_loads(read_capacitors(f"{CASES}/{name}"))
