"""Batch ngspice runs with the IHP SG13G2 models, one thread a run."""

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# the sign-off corners: MOS, resistor and capacitor sections, vdd (V), temperature (C)
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.20, 27),
    "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", 1.08, 85),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", 1.08, -40),
    "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", 1.32, -40),
}

# lines that mean a run cannot be trusted
FAILURE = re.compile(
    r"^\s*(error|fatal).*$|^.*(aborted|timestep too small|singular matrix|failed).*$",
    re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


class Ngspice:
    def __init__(self):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SimulationError("PDK_ROOT is not set")
        self.kit = Path(pdk_root) / KIT
        self.models = self.kit / "libs.tech" / "ngspice" / "models"
        self.spiceinit = self.kit / "libs.tech" / "ngspice" / ".spiceinit"
        for needed in (self.models / "cornerMOSlv.lib", self.spiceinit):
            if not needed.is_file():
                raise SimulationError(f"{needed} not found")
        self.executable = shutil.which("ngspice")
        if not self.executable:
            raise SimulationError("ngspice not found on PATH")
        self.env = dict(os.environ, PDK=KIT)

    def run(self, folder, name, text, tolerated=()):
        """Writes NAME.sp in folder, runs it and returns its log.

        A non-zero exit or any failure line raises, except lines that contain one of
        the tolerated phrases.
        """
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(self.spiceinit, folder / ".spiceinit")
        deck = folder / f"{name}.sp"
        log_path = folder / f"{name}.log"
        log_path.unlink(missing_ok=True)
        deck.write_text(text)

        result = subprocess.run([self.executable, "-b", deck.name], cwd=folder, env=self.env,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        log_path.write_text(log)
        if result.returncode != 0:
            raise SimulationError(f"ngspice failed on {deck} (exit {result.returncode})")
        for match in FAILURE.finditer(log):
            line = match.group(0).strip()
            if not any(phrase in line.lower() for phrase in tolerated):
                raise SimulationError(f"ngspice on {deck}: {line}")
        return log
