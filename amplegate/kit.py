# Kit paths and ngspice set-up

import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"

# Lines of an ngspice log that void a run, though ngspice still exits 0
NGSPICE_TROUBLE = re.compile(r"^\s*(?:error|fatal)\b|\bfailed\b|due to error|no simulations run|"
                             r"no such vector|no such variable|timestep too small|singular matrix", re.IGNORECASE)


class KitError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).is_dir():
        raise KitError(f"PDK_ROOT ({root!r}) holds no {KIT} kit")
    return Path(root) / KIT


def spiceinit(folder):
    """The kit's .spiceinit with one ngspice thread first and its variables written out."""
    kit = kit_root()
    source = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise KitError(f"the kit has no {source}")
    text = source.read_text().replace("$PDK_ROOT/$PDK", str(kit)).replace("$PDK_ROOT", str(kit.parent))
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n" + text)
