#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_fit.py  L and Q of the fitted load inductor
# ---------------------------------------------------------------------------
"""usage: plot_fit.py TABLE.csv OUTPUT.png [TITLE]"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    table_path, output_path = argv[1], argv[2]
    title = argv[3] if len(argv) == 4 else "Ind2xM1 load inductor"

    try:
        table = fit.read_table(table_path)
        params, _ = fit.fit_model(table)
        figures, _ = fit.error_figures(params, table)
    except (fit.TableError, fit.FitError) as error:
        print(f"plot_fit.py: error: {error}", file=sys.stderr)
        return 1

    # model curves
    frequency = np.geomspace(0.1e9, 10e9, 1000)
    inductance = fit.equivalent_inductance(frequency, params) * 1e9
    quality = fit.quality_factor(frequency, params)
    gigahertz = frequency / 1e9

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 5.0), dpi=100)
    top.plot(gigahertz, inductance, color="tab:blue", label="fitted Yue pi model")
    bottom.plot(gigahertz, quality, color="tab:red", label="fitted Yue pi model")

    # measured points
    l_rows = [table["inductance"]] + list(table.get("inductance_rows", ()))
    q_rows = list(table.get("q_rows", ()))
    if len(l_rows) == 1:
        top.plot([l_rows[0][0] / 1e9], [l_rows[0][1] * 1e9], "ko", label="measured, low frequency")
    else:
        top.plot([f / 1e9 for f, _ in l_rows], [v * 1e9 for _, v in l_rows], "ko", label="measured")
    if "self_resonance" in table:
        srf = table["self_resonance"][1]
        top.plot([srf / 1e9], [0.0], "ks", label="measured self-resonance")
    if "q_peak" in table:
        q_frequency, q_value = table["q_peak"]
        bottom.plot([q_frequency / 1e9], [q_value], "ko", label="measured peak")
    if q_rows:
        bottom.plot([f / 1e9 for f, _ in q_rows], [v for _, v in q_rows], "k^", label="measured")
    if "self_resonance" in table:
        bottom.plot([srf / 1e9], [0.0], "ks", label="measured self-resonance")

    top.set_ylabel("L = Im(1/Y11)/w (nH)")
    top.set_ylim(-10.0, 20.0)
    bottom.set_ylabel("Q = -Im(Y11)/Re(Y11)")
    # Q axis to 15, or past the highest Q
    typed_q = [v for _, v in q_rows] + ([table["q_peak"][1]] if "q_peak" in table else [])
    bottom.set_ylim(-5.0, max([15.0, 1.2 * figures["q_peak"]] + [1.2 * v for v in typed_q]))
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_xscale("log")
    bottom.set_xlim(0.1, 10.0)
    for axis in (top, bottom):
        axis.axhline(0.0, color="0.6", linewidth=0.8)
        axis.grid(True, which="both", color="0.9")
        axis.legend(loc="upper left", fontsize=8)
    top.set_title(f"{title}, port 2 grounded, 27 C", fontsize=10)
    figure.tight_layout()
    figure.savefig(output_path, dpi=100, metadata={"Software": None})
    print(f"wrote {output_path}: peak Q {figures['q_peak']:.2f} at {figures['q_peak_frequency'] / 1e9:.2f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
