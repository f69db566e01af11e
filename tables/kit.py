"""Runs small ngspice decks on the SG13G2 models at one corner, for the sizing tables."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

CORNERS = {
    "typical": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "vdd": 1.2, "temp": 27},
    "slow_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "vdd": 1.14, "temp": -40},
    "slow_hot": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "vdd": 1.14, "temp": 85},
    "fast_cold": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "vdd": 1.32, "temp": -40},
    "fast_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "vdd": 1.32, "temp": 85},
}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {root}")
    return kit


def header(corner, temp=None):
    """Model and temperature lines for one corner; temp overrides the corner's own."""
    spec = CORNERS[corner]
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    lines = [
        f".lib {models}/cornerMOSlv.lib {spec['mos']}",
        f".lib {models}/cornerRES.lib {spec['res']}",
        f".lib {models}/cornerCAP.lib {spec['cap']}",
        f".lib {models}/cornerHBT.lib {spec['hbt']}",
        f".temp {spec['temp'] if temp is None else temp}",
        f".param vdd={spec['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def run(deck, timeout=600):
    """Runs a deck in its own folder and returns its printed 'name = value' figures."""
    with tempfile.TemporaryDirectory(prefix="tables-") as folder:
        Path(folder, ".spiceinit").write_text(spiceinit())
        Path(folder, "run.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
        log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
            raise RuntimeError(f"ngspice failed:\n{log[-3000:]}")
        figures = {}
        for line in log.splitlines():
            found = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if found:
                figures[found.group(1)] = float(found.group(2))
        return figures
