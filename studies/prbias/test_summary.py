import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import summary  # noqa: E402


def test_one_crossing_is_counted_once():
    assert summary.sign_changes([-3e-12, -1e-17, 2e-17, 5e-9]) == 1


def test_two_crossings_show_a_second_state():
    assert summary.sign_changes([-1.0, 1.0, -1.0]) == 2
    assert summary.sign_changes([1.0, -1.0, 1.0]) == 2


def test_an_exact_zero_carries_the_previous_sign():
    assert summary.sign_changes([-1.0, 0.0, 0.0, 1.0]) == 1
    assert summary.sign_changes([-1.0, 0.0, -1.0]) == 0


def test_settling_time_is_the_last_time_outside_the_band():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    early = np.array([0.5, 0.0015, 0.0, 0.0, 0.0])
    late = np.array([0.0, 0.0, 0.0015, 0.0, 0.0])
    assert summary.settling_time(time, early, 0.0, release=0.0) == 2.0
    assert summary.settling_time(time, late, 0.0, release=0.0) == 3.0


def test_a_band_just_missed_at_the_end_never_settles():
    time = np.array([0.0, 1.0, 2.0])
    assert summary.settling_time(time, [0.0, 0.0, 0.00101], 0.0) is None
    assert summary.settling_time(time, [0.0, 0.0, 0.00099], 0.0) == 0.0


def test_two_element_model_at_equal_conductances():
    conductance, transfer = summary.two_element_model(1e-14, 1e-14)
    assert transfer == pytest.approx(1 / 7)
    assert conductance == pytest.approx(1.75e-14)


def test_two_element_model_either_side_of_the_transfer_limit():
    ratio = (0.4 + math.sqrt(0.88)) / 1.8
    assert summary.two_element_model(ratio * 1.001, 1.0)[1] > summary.TRANSFER_MINIMUM
    assert summary.two_element_model(ratio * 0.999, 1.0)[1] < summary.TRANSFER_MINIMUM


def test_two_element_model_refuses_a_zero_conductance():
    with pytest.raises(summary.SummaryError):
        summary.two_element_model(0.0, 1e-14)


def test_figures_read_pairs_and_need_the_last_line():
    found = summary.figures("figure a vsg 0.2 transfer 0.3\ndone\n", "log")
    assert found == {"a": {"vsg": 0.2, "transfer": 0.3}}
    with pytest.raises(summary.SummaryError, match="last line"):
        summary.figures("figure a vsg 0.2\n", "log")


def test_garbled_figures_fail():
    for text in ("figure a vsg\ndone\n", "figure a vsg zero\ndone\n", "figure a vsg nan\ndone\n",
                 "figure a vsg 0.2\nfigure a vsg 0.3\ndone\n"):
        with pytest.raises(summary.SummaryError):
            summary.figures(text, "log")


def test_a_missing_figure_names_itself():
    with pytest.raises(summary.SummaryError, match="transfer"):
        summary.need({"a": {"vsg": 0.2}}, "a", "transfer", "log")


def test_missing_or_short_data_files_fail(tmp_path):
    with pytest.raises(summary.SummaryError, match="no data file"):
        summary.columns(tmp_path / "absent.txt", 1)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(summary.SummaryError, match="columns"):
        summary.columns(short, 4)
