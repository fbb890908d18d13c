"""Fits shared by the benches of one sign-off run"""

import fcntl
import hashlib
import json
from pathlib import Path
from time import monotonic

from lowrail.fit.deck import FitError, say
from lowrail.fit.file import checked
from lowrail.fit.run import run_fits
from lowrail.netlist import LEVELS

SOURCES = Path(__file__).resolve().parent.parent


def fit_key(header, netlist, vdd, names, options):
    """Hash of all that a set of fits reads: the corner header, the netlist without its comment lines (signoff names
    the bench there), the upper levels, vdd, the fits and their options but for how many run at once, and the project's Python
    sources."""
    digest = hashlib.sha256()

    def add(label, text):
        digest.update(f"{label}\0{len(text)}\0".encode() + text.encode())

    add("header", Path(header).read_text())
    netlist_text = Path(netlist).read_text()
    add("netlist", "\n".join(line for line in netlist_text.splitlines() if not line.lstrip().startswith("*")))
    for path in LEVELS:
        add(path.name, path.read_text())
    add("vdd", repr(float(vdd)))
    add("names", " ".join(names))
    add("options", repr(sorted((name, value) for name, value in options.items() if name != "workers")))
    for path in sorted(SOURCES.rglob("*.py")):
        add(str(path.relative_to(SOURCES)), path.read_text())
    return digest.hexdigest()[:32]


def run_cache(folder):
    """The fit cache of the sign-off run that a bench's run folder (its spec folder, then bench, then corner) lies in.
    signoff empties the run's folder at each run, so a cache lives for one run."""
    return Path(folder).resolve().parents[1] / "fit_cache"


def shared_fits(cache, by, names, folder, header, netlist, vdd, **options):
    """run_fits through a cache that the benches of one sign-off run share.

    The first bench to ask for a key runs the fits in its own folder and writes their values into cache; a bench that
    asks for the same key meanwhile waits for it and reads them. A bench that finds no values, because the one that
    held the key failed or was stopped, runs the fits itself. by names the asking bench in the cache's record.
    """
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    key = fit_key(header, netlist, vdd, names, options)
    entry = cache / f"{key}.json"
    began = monotonic()
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        waited = (monotonic() - began) / 60
        if entry.is_file():
            record = read_entry(entry)
            say(f"  fits {key} read from {entry}, run by {record['by']} in {record['folder']} in "
                f"{record['minutes']:.2f} minutes, after a wait of {waited:.2f} minutes")
            return record["values"]
        started = monotonic()
        values = run_fits(names, folder, header, netlist, vdd, **options)
        record = {"by": by, "folder": str(Path(folder).resolve()), "values": values,
                  "minutes": (monotonic() - started) / 60}
        entry.with_suffix(".part").write_text(json.dumps(record, indent=1))
        entry.with_suffix(".part").replace(entry)
        say(f"  fits {key} written to {entry}")
        return values


def read_entry(path):
    """A cache record, with every value checked against its plausible range."""
    try:
        record = json.loads(Path(path).read_text())
        values = {name: checked(name, value) for name, value in record["values"].items()}
        return {"by": str(record["by"]), "folder": str(record["folder"]), "values": values,
                "minutes": float(record["minutes"])}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise FitError(f"the fit cache record {path} is unreadable: {error}") from None

