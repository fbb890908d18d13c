import pytest

from lowrail.supply_density import DensityError, densities, main, read_current, read_segments

CASES = "tests/cases"
KNOWN = f"{CASES}/supply_segments_known.txt"


def test_known_answer():
    rows = {row["name"]: row for row in densities(read_segments(KNOWN), 8.0)}
    # 8 mA over 8 cells, so a cell carries 1 mA
    assert rows["trunk"]["density"] == pytest.approx(2.0)
    assert rows["trunk"]["unit"] == "mA/um"
    assert rows["feed"]["density"] == pytest.approx(1.0 / 0.36)
    assert rows["feed"]["share"] == pytest.approx(1.0 / 0.36 / 2.8)
    assert rows["stack"]["density"] == pytest.approx(2.0)
    assert rows["stack"]["unit"] == "mA/cut"
    assert rows["cell"]["density"] == pytest.approx(0.1)


def test_within_limits_passes(capsys):
    main([KNOWN, "--current-ma", "8.0", "--run", "known case"])
    printed = capsys.readouterr().out
    assert "worst feed at 99.2 %" in printed


def test_segment_over_the_limit_fails():
    # 8.1 mA puts 2.81 mA/um on the 0.36 um metal2 feed, over 2.8
    with pytest.raises(SystemExit, match="over the limit: feed"):
        main([KNOWN, "--current-ma", "8.1", "--run", "known case"])


def test_largest_current_of_the_logs_in_either_order(capsys):
    for logs in ([f"{CASES}/supply_current_4ma.log", f"{CASES}/supply_current_6ma.log"],
                 [f"{CASES}/supply_current_6ma.log", f"{CASES}/supply_current_4ma.log"]):
        main([KNOWN, *logs])
        assert "ring current 6.000 mA from tests/cases/supply_current_6ma.log" in capsys.readouterr().out


def test_current_read_from_a_log():
    assert read_current(f"{CASES}/supply_current_6ma.log") == pytest.approx(6.0)


@pytest.mark.parametrize("path", [f"{CASES}/supply_current_none.log", f"{CASES}/no_such.log"])
def test_missing_current_fails(path):
    with pytest.raises(DensityError):
        read_current(path)


@pytest.mark.parametrize("path", [f"{CASES}/supply_segments_garbled.txt", f"{CASES}/supply_segments_layer.txt",
                                  f"{CASES}/no_such.txt", f"{CASES}/supply_current_6ma.log"])
def test_missing_or_garbled_segments_fail(path):
    with pytest.raises(DensityError):
        read_segments(path)


def test_no_current_fails():
    with pytest.raises(SystemExit, match="no ring current"):
        main([KNOWN])
    with pytest.raises(SystemExit, match="needs --run"):
        main([KNOWN, "--current-ma", "6.0"])
