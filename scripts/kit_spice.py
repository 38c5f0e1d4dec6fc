"""The kit's ngspice set-up from kits/KIT/devices.toml ([spice] and supply_v), the file that the
temvc binary reads for its own runs, for the scripts that run ngspice themselves."""
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def devices(kit):
    path = ROOT / "kits" / kit / "devices.toml"
    if not path.is_file():
        known = sorted(folder.name for folder in (ROOT / "kits").iterdir() if (folder / "devices.toml").is_file())
        raise ValueError(f"unknown kit '{kit}'; known kits: {', '.join(known)}")
    return tomllib.loads(path.read_text())


def supply_v(kit):
    return float(devices(kit)["supply_v"])


def lib_line(kit, process):
    return devices(kit)["spice"]["lib"].format(process=process, pdk_root=pdk_root())


def prepare(kit, folder):
    """Writes the kit's start-up file into the run folder as .spiceinit, on one thread, and
    returns the environment that it reads."""
    spice = devices(kit)["spice"]
    init = pdk_root() / spice["init"]
    if not init.is_file():
        raise ValueError(f"the kit's ngspice start-up file {init} not found")
    (Path(folder) / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    return dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=str(pdk_root()), PDK=spice["pdk"])
