from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kisa_gmid.tables import table  # noqa: E402

CORNER = "tt"
VDS = 0.4
VSB = 0.0

# x quantity, y quantity, y label, logarithmic y
FIGURES = (
    ("id_w", "gm_id", "gm/ID (S/A)", False),
    ("gm_id", "gm_gds", "gm/gds", True),
    ("gm_id", "ft", "fT (Hz)", True),
    ("gm_id", "flicker_20hz", "flicker density at 20 Hz (A^2/Hz)", True),
)
LABELS = {"id_w": "ID/W (A/um)", "gm_id": "gm/ID (S/A)"}


def branch(values_x, values_y, gm_id):
    """Points on the branch above the gm/ID peak, where gm/ID picks one bias."""
    peak = int(np.nanargmax(gm_id))
    keep = np.zeros(len(gm_id), dtype=bool)
    keep[peak:] = True
    keep &= np.isfinite(values_x) & np.isfinite(values_y) & (values_y > 0)
    return values_x[keep], values_y[keep]


def write(tables, out, corner=CORNER):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device in table.DEVICES:
        data = table.load(device, corner, tables)
        for x_name, y_name, y_label, logarithmic in FIGURES:
            figure, axes = plt.subplots(figsize=(7, 5))
            for length in data.axes["lengths"]:
                gm_id = data.curve("gm_id", length, VDS, VSB)
                x, y = branch(data.curve(x_name, length, VDS, VSB),
                              data.curve(y_name, length, VDS, VSB), gm_id)
                axes.plot(x, y, label=f"L = {length:g} um")
            if x_name == "id_w":
                axes.set_xscale("log")
            if logarithmic:
                axes.set_yscale("log")
            axes.set_xlabel(LABELS[x_name])
            axes.set_ylabel(y_label)
            axes.set_title(f"{device}, {corner}, |VDS| = {VDS:g} V, |VSB| = {VSB:g} V, "
                           f"W = {data.meta['width']:g} um")
            axes.grid(True, which="both", alpha=0.3)
            axes.legend(fontsize=7, ncol=2)
            path = out / f"{device}_{y_name}_{x_name}.png"
            figure.tight_layout()
            figure.savefig(path, dpi=110)
            plt.close(figure)
            written.append(path)
    return written
