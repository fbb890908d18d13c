"""Fit cache"""

import fcntl
import hashlib
import json
import os
import shutil
from pathlib import Path
from time import monotonic

from lowrail.fit.deck import LOWEST, FitError, say
from lowrail.fit.file import checked
from lowrail.netlist import ROOT

SOURCES = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "fit_cache"


def simulator_identity():
    """Path, size and change time of the ngspice that PATH gives, so that another build of it misses the cache."""
    found = shutil.which("ngspice")
    if found is None:
        raise FitError("ngspice is not on PATH")
    real = os.path.realpath(found)
    status = os.stat(real)
    return f"{real} {status.st_size} {status.st_mtime_ns}"


def fit_key(name, deck_inputs, vdd, options):
    """Hash of all that one fit reads: its name, the text of every file its decks include (the corner header, the kit
    cells and the fit's own cells, comment lines left out), vdd, the fits' options but for how many run at once, the
    project's Python sources and the simulator. The kit's model files are taken as fixed."""
    digest = hashlib.sha256()

    def add(label, text):
        digest.update(f"{label}\0{len(text)}\0".encode() + text.encode())

    add("name", name)
    for number, path in enumerate(deck_inputs):
        text = Path(path).read_text()
        add(f"input {number}", "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*")))
    add("vdd", repr(float(vdd)))
    add("options", repr(sorted((key, value) for key, value in options.items() if key != "workers")))
    for path in sorted(SOURCES.rglob("*.py")):
        add(str(path.relative_to(SOURCES)), path.read_text())
    add("simulator", simulator_identity())
    return digest.hexdigest()[:32]


def cached_fit(cache, key, by, folder, run, label="fit", check=None):
    """The figures of one fit from the cache, or from run() where the cache lacks them, written there for the next.

    The first bench to ask for a key runs the fit and writes its figures. A bench that asks for the same key meanwhile
    waits for it and reads them. A bench that finds none, because the one that held the key failed or was stopped,
    runs the fit itself. by names the asking bench in the cache's record, and label the fit in the log. check reads
    a record's values in place of the fit names' own ranges.
    """
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    entry = cache / f"{key}.json"
    began = monotonic()
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        waited = (monotonic() - began) / 60
        if entry.is_file():
            record = read_entry(entry, check)
            say(f"  {label} {key} read from {entry}, run by {record['by']} in {record['folder']} in "
                f"{record['minutes']:.2f} minutes, after a wait of {waited:.2f} minutes")
            return record["values"]
        started = monotonic()
        values = run()
        record = {"by": by, "folder": str(Path(folder).resolve()), "values": values,
                  "minutes": (monotonic() - started) / 60}
        entry.with_suffix(".part").write_text(json.dumps(record, indent=1))
        entry.with_suffix(".part").replace(entry)
        say(f"  {label} {key} written to {entry}")
        return values


def checked_lowest(value):
    """The lowest running vreg of a record, a finite number of volts."""
    if not isinstance(value, (int, float)) or not 0 < value < 2:
        raise ValueError(f"{LOWEST} {value!r} is not a plausible voltage")
    return float(value)


def read_entry(path, check=None):
    """A cache record, with every value checked against its plausible range, or by check where given."""
    try:
        record = json.loads(Path(path).read_text())
        if check is not None:
            values = check(record["values"])
        else:
            values = {name: checked_lowest(value) if name == LOWEST else checked(name, value)
                      for name, value in record["values"].items()}
        return {"by": str(record["by"]), "folder": str(record["folder"]), "values": values,
                "minutes": float(record["minutes"])}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise FitError(f"the fit cache record {path} is unreadable: {error}") from None
