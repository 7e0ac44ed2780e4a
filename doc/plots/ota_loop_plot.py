#!/usr/bin/env python3
"""Loop gain of ss_ota in the integration phase at tt, from the ota_loop testbench, as doc/plots/ota_loop.png."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def main():
    deck = (ROOT / "benches/ota_loop.sp").read_text()
    cells = "\n".join(f".include {path}" for path in sorted((ROOT / "build/cells").glob("*.spice")))
    header = f".lib {KIT} tt\n.temp 27\n.param vdd=1.8 vref=1.2 vccd=1.8 vincm=0.6\n{cells}\n"
    title, body = deck.split("\n", 1)
    body = re.sub(r"(?m)^print pm_deg.*$", "\\g<0>\nwrdata loop.txt loop_db loop_deg", body)
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "plot.sp").write_text(f"{title}\n{header}{body}")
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
    top.set_title("ss_ota loop gain, integration phase, tt (schematic)")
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
