import re
from pathlib import Path

import pytest

from kisa_gmid import spice

DECK = Path(__file__).resolve().parent / "cases" / "stack_transient_ff_hot.sp"
STOP = 20e-3
CEILING = 100e-6


def figure(log, name):
    found = re.findall(rf"^figure {re.escape(name)} (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise spice.SpiceError(f"the log has {len(found)} lines 'figure {name}', not one")
    return spice.number(found[0])


def reached(log, stop):
    """The last time point of the run, failing when it stops short of stop."""
    end = figure(log, "end_time")
    if end < stop * (1 - 1e-9):
        raise spice.SpiceError(f"the transient stopped at {end} s, short of {stop} s")
    return end


def test_deck_holds_the_transient_settings_of_the_plan():
    text = DECK.read_text()
    assert re.search(r"^\.option abstol=1e-15 gmin=1e-18 reltol=1e-5$", text, re.MULTILINE)
    assert re.search(r"^\.lib \S+sky130\.lib\.spice ff$", text, re.MULTILINE)
    assert re.search(r"^\.temp 100$", text, re.MULTILINE)
    assert re.search(r"^tran 100u 20m 0 100u uic$", text, re.MULTILINE)


def test_short_transient_at_ff_hot_completes(tmp_path):
    log = spice.run(DECK.read_text(), tmp_path, "stack_transient_ff_hot")
    assert reached(log, STOP) == pytest.approx(STOP, rel=1e-9)
    assert figure(log, "time_points") >= STOP / CEILING


def test_a_run_that_stops_short_fails():
    assert reached("figure end_time 0.02\n", STOP) == 0.02
    with pytest.raises(spice.SpiceError, match="short of"):
        reached("figure end_time 0.0199\n", STOP)
    with pytest.raises(spice.SpiceError, match="0 lines"):
        reached("figure time_points 201\n", STOP)
    with pytest.raises(spice.SpiceError, match="not a number"):
        reached("figure end_time 2e-2s\n", STOP)
