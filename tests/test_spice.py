import pytest

from kisa_gmid import corners, spice


def test_a_clean_deck_runs(tmp_path):
    log = spice.run("divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho figure $&v(b)\n.endc\n.end\n",
                    tmp_path, "divider")
    assert "figure 0.5" in log
    assert (tmp_path / ".spiceinit").read_text() == spice.SPICEINIT
    assert (tmp_path / "divider.log").is_file()


def test_an_ngspice_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run("broken\nv1 a 0 dc 1\nr1 a b 1k\n.control\nop\nlet x = v(nonexistent)\n.endc\n.end\n",
                  tmp_path, "broken")


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.shutil, "which", lambda name: None)
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run("title\n.end\n", tmp_path, "none")


def test_the_kit_library_needs_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.kit_library()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="no kit model library"):
        spice.kit_library()


@pytest.mark.parametrize("text", ["nan", "inf", "-inf", "1.5E-9x", "", "abc"])
def test_a_garbled_number_fails(text):
    with pytest.raises(spice.SpiceError):
        spice.number(text)


def test_a_number_reads():
    assert spice.number("-1.5E-09") == -1.5e-9


def test_locked_corners_are_read():
    names = [corner["name"] for corner in corners.table_corners()]
    assert names == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "tt_cold", "tt_hot"]
    assert corners.find("ff_hot", corners.table_corners()) == {"name": "ff_hot", "process": "ff", "temp": 100.0}


@pytest.mark.parametrize("text, message", [
    (None, "no limits file"),
    ("kind = [", "not valid TOML"),
    ('kind = "analog"\n', "names no corner"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\n', "without name, process and temp"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = "hot"\n', "without name, process and temp"),
])
def test_a_missing_or_garbled_limits_file_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(corners.CornerError, match=message):
        corners.table_corners(path)


def test_an_unknown_corner_lists_the_corners():
    with pytest.raises(corners.CornerError, match="unknown corner 'nokit'.*tt, ss_cold"):
        corners.find("nokit", corners.table_corners())
