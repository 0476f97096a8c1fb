import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from kisa_gmid import corners, harmonics, sizes, spice  # noqa: E402
from run import SHORT, at_corner  # noqa: E402

WRITTEN = "write thd.raw v(outp) v(outn) v(xlna.gp) v(xlna.gn) v(xlna.xcmfb.cms) v(xlna.vcm)"
MEASURED = "tran $&fine $&measured 0 $&fine"
CASCODE = "@m.xlna.xota.xmncp.msky130_fd_pr__nfet_01v8"
FREQUENCY = 100.0


def deck(corner):
    """benches/thd.sp with the output branch of the OTA saved and every saved vector of the measured run written."""
    text = SHORT.read_text()
    if text.count(WRITTEN) != 1 or text.count(MEASURED) != 1:
        raise spice.SpiceError(f"{SHORT} has not one '{WRITTEN}' and one '{MEASURED}'")
    extra = (f"save {CASCODE}[vds] {CASCODE}[vdsat] {CASCODE}[id] v(xlna.xota.dp) v(xlna.cmc) v(xlna.vpr)")
    text = text.replace(MEASURED, f"{extra}\n{MEASURED}").replace(WRITTEN, f"{WRITTEN}\nwrite thd_cause.raw")
    return at_corner(text, corner)


def vector(vectors, name):
    for key in (name, f"i({name})", f"v({name})"):
        if key in vectors:
            return vectors[key]
    raise spice.SpiceError(f"no vector {name}")


def into_input(vectors, element, input_node, middle):
    """Current from one feedback element into its OTA input, from the kit's unsigned channel current."""
    device = f"@m.xlna.xfb.{element}.msky130_fd_pr__pfet_01v8"
    forward = np.where(vectors[input_node] > vectors[middle], 1.0, -1.0)
    return -forward * vector(vectors, f"{device}[id]") - vector(vectors, f"{device}[ibs]")


def cause(name, out):
    corner = corners.find(name, corners.locked())
    folder = out / name
    spice.run(deck(corner), folder, "thd_cause")
    vectors = spice.read_raw(folder / "thd_cause.raw")
    time = vectors["time"]

    def spectrum(value):
        return np.array(harmonics.spectrum(time, value, FREQUENCY, 2, points=500, leakage=1).amplitudes)

    output = spectrum(vectors["v(outp)"] - vectors["v(outn)"])
    current = spectrum(into_input(vectors, "xmp1", "v(xlna.gp)", "v(xlna.xfb.p1)")
                       - into_input(vectors, "xmn1", "v(xlna.gn)", "v(xlna.xfb.n1)"))
    values = sizes.load(ROOT / "design" / "lna.sizes.json")["cap_array"]
    feedback = values["cf_units"] * values["unit_ff"] * 1e-15
    omega = 2 * math.pi * FREQUENCY
    rows = [f"{name} output_h1_v {output[1]:.5f}"]
    rows += [f"{name} output_h{order}_pct {output[order] / output[1] * 100:.5f} from_stacks_h{order}_pct "
             f"{current[order] / (order * omega * feedback) / output[1] * 100:.5f}" for order in (2, 3, 5)]
    rows.append(f"{name} stack_current_i1_pa {current[1] * 1e12:.4f} share_of_cf_current "
                f"{current[1] / (omega * feedback * output[1]):.4f} i3_over_i1 {current[3] / current[1]:.4f} "
                f"i5_over_i1 {current[5] / current[1]:.4f}")
    vds = vector(vectors, f"{CASCODE}[vds]")
    vdsat = vector(vectors, f"{CASCODE}[vdsat]")
    drain = vector(vectors, f"{CASCODE}[id]")
    sink = vector(vectors, "v(xlna.xota.dp)")
    rows.append(f"{name} outn_min_v {vectors['v(outn)'].min():.4f} outn_max_v {vectors['v(outn)'].max():.4f} "
                f"cascode_vds_min_v {vds.min():.4f} cascode_margin_min_v {(vds - vdsat).min():.4f} "
                f"sink_drain_v {sink.min():.4f}..{sink.max():.4f} "
                f"cascode_current_na {drain.min() * 1e9:.3f}..{drain.max() * 1e9:.3f}")
    slope = np.max(np.abs(np.gradient(vectors["v(outn)"], time)))
    rows.append(f"{name} outn_slope_max_v_per_s {slope:.1f} cmc_ripple_mv "
                f"{np.ptp(vector(vectors, 'v(xlna.cmc)')) * 1e3:.3f} vpr_ripple_mv "
                f"{np.ptp(vector(vectors, 'v(xlna.vpr)')) * 1e3:.3f} output_cm_ripple_mv "
                f"{np.ptp((vectors['v(outp)'] + vectors['v(outn)']) / 2) * 1e3:.3f}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Where the THD of the short THD bench comes from, per corner.")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--out", required=True, type=Path, help="folder for the runs")
    args = parser.parse_args(argv)
    with ThreadPoolExecutor(max_workers=2) as pool:
        for report in pool.map(lambda name: cause(name, args.out), args.corners):
            print(report, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
