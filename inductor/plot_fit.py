#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_fit.py  L and Q of the fitted load inductor
# ---------------------------------------------------------------------------
"""usage: plot_fit.py TABLE.csv OUTPUT.png"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    table_path, output_path = argv[1], argv[2]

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
    l_frequency, l_value = table["inductance"]
    q_frequency, q_value = table["q_peak"]
    srf = table["self_resonance"][1]
    top.plot([l_frequency / 1e9], [l_value * 1e9], "ko", label="measured, low frequency")
    top.plot([srf / 1e9], [0.0], "ks", label="measured self-resonance")
    bottom.plot([q_frequency / 1e9], [q_value], "ko", label="measured peak")
    bottom.plot([srf / 1e9], [0.0], "ks", label="measured self-resonance")

    top.set_ylabel("L = Im(1/Y11)/w (nH)")
    top.set_ylim(-10.0, 20.0)
    bottom.set_ylabel("Q = -Im(Y11)/Re(Y11)")
    bottom.set_ylim(-5.0, 15.0)
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_xscale("log")
    bottom.set_xlim(0.1, 10.0)
    for axis in (top, bottom):
        axis.axhline(0.0, color="0.6", linewidth=0.8)
        axis.grid(True, which="both", color="0.9")
        axis.legend(loc="upper left", fontsize=8)
    top.set_title("Ind2xM1 load inductor, port 2 grounded, 27 C", fontsize=10)
    figure.tight_layout()
    figure.savefig(output_path, dpi=100, metadata={"Software": None})
    print(f"wrote {output_path}: peak Q {figures['q_peak']:.2f} at {figures['q_peak_frequency'] / 1e9:.2f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
