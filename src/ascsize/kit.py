import hashlib
import os
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

from . import InputError

KIT = "ihp-sg13g2"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)
MODEL_FILES = (
    "models/cornerMOSlv.lib",
    "models/sg13g2_moslv_mod.lib",
    "models/sg13g2_moslv_parm.lib",
    "osdi/psp103.osdi",
)


def check_kit(kit):
    if kit != KIT:
        raise InputError(f"unknown process kit {kit!r}: ascsize knows only {KIT}")


def check_device(device):
    if device not in DEVICES:
        raise InputError(f"unknown device {device!r}: the tables cover {', '.join(DEVICES)}")


def check_process(process):
    if process not in PROCESSES:
        raise InputError(
            f"unknown process {process!r}: {KIT} has the MOS corners {', '.join(PROCESSES)}")


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / KIT).is_dir():
        raise InputError(f"no {KIT} under PDK_ROOT ({root})")
    return root


def ngspice_dir():
    return pdk_root() / KIT / "libs.tech" / "ngspice"


def spice_env():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT
    return env


def prepare_run_folder(folder):
    """Each ngspice run gets its own folder with the kit's .spiceinit beside the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ngspice_dir() / ".spiceinit", folder / ".spiceinit")
    return folder


@lru_cache(maxsize=None)
def kit_version():
    digest = hashlib.sha256()
    for name in MODEL_FILES:
        path = ngspice_dir() / name
        if not path.is_file():
            raise InputError(f"kit file missing: {path}")
        digest.update(path.read_bytes())
    return f"{KIT}:{digest.hexdigest()[:16]}"


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except FileNotFoundError as err:
        raise InputError("ngspice is not on PATH") from err
    match = re.search(r"ngspice-(\S+)", out)
    if not match:
        raise InputError(f"cannot read the ngspice version from: {out.strip()[:200]}")
    return f"ngspice-{match.group(1)}"
