"""Deck runs shared by the benches of one signoff run.

The blocks, lane and training benches each need the ring deck, the model's block decks and the
clock-path deck at their corner, and signoff runs them as separate commands. A run is keyed by
all that ngspice reads (deck text, side files, header, cells netlist, start-up file and the
deck's name). The first bench to ask runs the deck under a lock on that key and keeps a copy of
the files that the run wrote; the others wait, then take copies of those files and its figures,
or its fault.

The store is the folder of the signoff run (the one holding signoff's .signoff marker), which
signoff empties at the start of every run, so no result outlives its run. MACGATE_DECK_STORE
names another folder, for runs of several benches that share one store (make wireload).
"""
import fcntl
import hashlib
import json
import os
import shutil
import time
from pathlib import Path

STORE_NAME = "deck_store"


def store_folder():
    """The store of this run, or None where the bench runs outside signoff's folders."""
    named = os.environ.get("MACGATE_DECK_STORE")
    if named:
        return Path(named)
    folder = Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
    for parent in (folder, *folder.parents):
        if (parent / ".signoff").is_file():
            return parent / STORE_NAME
    return None


def uncommented(path):
    """An included file without its comment lines, which name the bench that wrote it."""
    return "\n".join(line for line in Path(path).read_text().splitlines() if not line.lstrip().startswith("*"))


def key(name, text, files, header, netlist):
    digest = hashlib.sha256()
    spiceinit = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    parts = [name, text, json.dumps(sorted((files or {}).items())), uncommented(header), uncommented(netlist),
             spiceinit.read_text() if spiceinit.is_file() else ""]
    for part in parts:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def listing(folder):
    """Each file below folder, links left out, with its modification time and size."""
    result = {}
    for path in folder.rglob("*"):
        if path.is_file() and not path.is_symlink():
            stat = path.stat()
            result[str(path.relative_to(folder))] = (stat.st_mtime_ns, stat.st_size)
    return result


def written_since(folder, before):
    """Files in folder that are new or changed against the listing before."""
    return [name for name, stamp in sorted(listing(folder).items()) if before.get(name) != stamp]


def copy_files(source, target, names):
    for relative in names:
        destination = target / relative
        destination.parent.mkdir(parents=True, exist_ok=True)
        if destination.is_symlink() or destination.exists():
            destination.unlink()
        shutil.copy2(source / relative, destination)


def shared_run(run, folder, name, text, files, header, netlist, error_type, spent=None):
    """run() in folder once for each key in this run's store; a fault is raised again as error_type.

    spent(how, seconds) is told whether the deck was run here or taken from the store, and how long
    that took, waiting included."""
    started = time.time()
    store = store_folder()
    if store is None:
        try:
            return run()
        finally:
            if spent:
                spent("ran", time.time() - started)
    store.mkdir(parents=True, exist_ok=True)
    digest = key(name, text, files, header, netlist)
    record_path = store / f"{digest}.json"
    with open(store / f"{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record_path.is_file():
            if spent:
                spent("taken", time.time() - started)
            record = json.loads(record_path.read_text())
            copy_files(store / digest, folder, record["files"])
            (folder / f"{name}.stored").write_text(f"run in {record['folder']}\n")
            if record["fault"] is not None:
                raise error_type(record["fault"])
            return record["figures"]

        waited = time.time()
        before = listing(folder) if folder.is_dir() else {}
        record = {"folder": str(folder.resolve()), "figures": None, "fault": None}
        try:
            record["figures"] = run()
        except error_type as fault:
            record["fault"] = str(fault)
            save(store / digest, record, folder, before)
            raise
        finally:
            if spent:
                spent("waited", waited - started)
                spent("ran", time.time() - waited)
        save(store / digest, record, folder, before)
        return record["figures"]


def save(kept, record, folder, before):
    record["files"] = written_since(folder, before)
    copy_files(folder, kept, record["files"])
    partial = kept.with_suffix(".part")
    partial.write_text(json.dumps(record))
    partial.rename(kept.with_suffix(".json"))
