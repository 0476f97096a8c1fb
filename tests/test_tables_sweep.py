import numpy as np
import pytest

from kisa_gmid import corners, spice
from kisa_gmid.tables import sweep, table

TT = corners.find("tt", corners.table_corners())

# skipping the direct iteration and both stepping methods leaves ngspice only
# its transient operating point, which it reports as a success
FALLBACK = sweep.OPTIONS + " noopiter gminsteps=0 srcsteps=0"


def synthetic_log(points=1):
    lines = []
    width = len(sweep.PARAMETERS) + len(sweep.NOISE) * len(sweep.FREQUENCIES)
    for body in range(len(sweep.VSB)):
        for drain in range(len(sweep.VDS)):
            for step in range(points):
                lines.append(f"point {body} {drain} {step} noise1")
                for length in range(len(sweep.LENGTHS)):
                    values = " ".join(["1.5E-9"] * width)
                    lines.append(f"value {body} {drain} {step} {length} {values}")
    return lines


def test_synthetic_log_parses():
    values = sweep.parse("\n".join(synthetic_log()), "nfet_01v8", points=1)
    assert values["gm"].shape == (len(sweep.LENGTHS), len(sweep.VSB), len(sweep.VDS), 1)
    assert np.allclose(values["thermal"], 1.5e-9 ** 2)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line.replace("noise1", "const") if line.startswith("point 1 2 0") else line
                    for line in lines], "did not run"),
    (lambda lines: lines[:-1], "missing"),
    (lambda lines: lines + lines[-1:], "repeats"),
    (lambda lines: lines[:-1] + [lines[-1].replace("1.5E-9", "nan", 1)], "not a finite number"),
    (lambda lines: lines[:-1] + [lines[-1].replace("1.5E-9", "1.5E-9x", 1)], "not a number"),
    (lambda lines: lines[:-1] + [lines[-1] + " 1.0"], "not a whole value line"),
    (lambda lines: lines[1:2] + lines, "before its point ran"),
    (lambda lines: lines + ["value 0 0 7 0 1"], "outside the grid"),
    (lambda lines: lines + ["point a b c noise1"], "no point indices"),
])
def test_broken_log_fails(change, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.parse("\n".join(change(synthetic_log())), "nfet_01v8", points=1)


def test_log_failures_are_found():
    assert spice.failures("Note: Transient op started\nNote: Transient op finished successfully")
    assert spice.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-3")
    assert spice.failures("Error: no such vector gm")
    assert spice.failures("noise simulation(s) aborted")
    assert not spice.failures("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 3")


def test_deck_draws_the_finger_junctions():
    text = sweep.deck("pfet_01v8", TT, "kit.lib", points=1)
    assert text.splitlines()[0].startswith("gm/ID table of pfet_01v8 at tt")
    assert ".lib kit.lib tt" in text
    assert "w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58" in text
    assert "alter vd dc = -1.5" in text and "alter vb dc = 0.5" in text


def test_short_sweep_runs(tmp_path):
    result = sweep.sweep_one("pfet_01v8", TT, tmp_path, points=2)
    current = result.quantities["id"]
    assert current.shape == (len(sweep.LENGTHS), len(sweep.VSB), len(sweep.VDS), 2)
    assert np.all(current > 0)
    assert np.all(result.quantities["cgg"] > 0)
    assert np.all(result.quantities["flicker_2hz"] > result.quantities["flicker_200hz"])


def test_fallback_operating_point_fails_the_sweep(tmp_path):
    with pytest.raises(sweep.SweepError, match="(?s)nfet_01v8 at tt.*Transient op"):
        sweep.build(tmp_path / "tables", jobs=1, devices=["nfet_01v8"], corners=[TT], points=1,
                    options=FALLBACK)
    assert not table.path_for(tmp_path / "tables", "nfet_01v8", "tt").exists()
