# ----------------------------------------------------------------------------
# cache.py : block runs shared between benches at one corner
# ----------------------------------------------------------------------------
import fcntl
import hashlib
import json
import os
from pathlib import Path

from gemtwin import spice
from gemtwin.model.pulses import ModelError
from gemtwin.model.receiver import Receiver

FOLDER = spice.ROOT / "build" / "model_cache"

# Everything that the block runs read besides the corner's header and netlist:
# the model's own code, the channel and the corner table.
SOURCES = (("gemtwin", "**/*.py"), ("spice", "*.sp"), ("signoff", "gemtwin.limits.toml"))


def key(setup, root=spice.ROOT):
    """Digest of every input of the block runs at this setup.

    Comment lines of the header and netlist are left out, since the sign-off
    names the bench in them.
    """
    digest = hashlib.sha256()
    scalars = {"corner": setup["corner"], "vdd": float(setup["vdd"]),
               "supply_difference": float(setup.get("supply_difference", 0.0))}
    digest.update(json.dumps(scalars, sort_keys=True).encode())
    for name in ("header", "netlist"):
        lines = Path(setup[name]).read_text().splitlines()
        digest.update("\n".join(line for line in lines if not line.startswith("*")).encode())
        digest.update(b"\0")
    for folder, pattern in SOURCES:
        for path in sorted((Path(root) / folder).glob(pattern)):
            if "__pycache__" in path.parts:
                continue
            digest.update(str(path.relative_to(root)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()[:24]


def shared(setup, make, folder=FOLDER, root=spice.ROOT):
    """Receiver of `setup`, made by make(setup) once for every bench that asks.

    Returns the receiver and whether this call made it. A bench that asks
    while another is making it waits on the lock, and makes it itself if the
    other fails. Both read the receiver back from its file, so that every
    bench works on the same numbers.
    """
    name = key(setup, root)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stored = folder / f"{name}.npz"
    with open(folder / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.is_file():
            return Receiver.load(stored), False
        receiver = make(setup)
        if not isinstance(receiver, Receiver):
            raise ModelError("the block runs gave no receiver")
        partial = folder / f"{name}.partial.npz"
        receiver.save(partial)
        os.replace(partial, stored)
        return Receiver.load(stored), True
