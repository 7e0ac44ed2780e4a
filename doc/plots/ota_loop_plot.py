#!/usr/bin/env python3
"""Loop gain of the extracted ss_ota in the integration phase, as doc/plots/ota_loop.png.

Usage: ota_loop_plot.py RUN_FOLDER "label of the run"
RUN_FOLDER is the ota_loop folder that `signoff sim signoff/ss_ota.toml ota_loop --corner tt` leaves
(spec/ota_loop/tt), whose deck and cells.spice hold the extracted netlist.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    source, label = Path(sys.argv[1]), sys.argv[2]
    deck = source / "run.sp"
    if not deck.is_file() or not (source / "cells.spice").is_file():
        raise SystemExit(f"{source} holds no run.sp and cells.spice of an ota_loop run")
    text = deck.read_text()
    text, count = re.subn(r"(?m)^print pm_deg.*$", "\\g<0>\nwrdata loop.txt loop_db loop_deg", text)
    if count != 1:
        raise SystemExit("the ota_loop deck has no single 'print pm_deg' line")
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(source / "cells.spice", folder)
        (Path(folder) / "plot.sp").write_text(text)
        init = Path(folder) / "init"
        init.mkdir()
        (init / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        run = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, capture_output=True, text=True,
                             env=os.environ | {"SPICE_USERINIT_DIR": str(init)})
        data = Path(folder) / "loop.txt"
        if run.returncode != 0 or not data.exists():
            raise SystemExit("ngspice did not write the loop gain:\n" + run.stdout[-2000:])
        values = np.loadtxt(data)
    frequency, gain, phase = values[:, 0], values[:, 1], values[:, 3]
    margin = re.search(r"pm_deg\s*=\s*(\S+)", run.stdout)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.semilogx(frequency, gain)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("loop gain (dB)")
    top.set_title(f"ss_ota loop gain, integration phase, extracted ({label})", fontsize=9)
    bottom.semilogx(frequency, phase)
    bottom.axhline(-180, color="grey", linewidth=0.5)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    if margin:
        bottom.text(0.02, 0.08, f"phase margin {float(margin[1]):.1f} deg", transform=bottom.transAxes)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plots/ota_loop.png")


if __name__ == "__main__":
    main()
