"""One ngspice run in its own folder."""

import os
import shutil
import subprocess
from pathlib import Path

from putra.kit import kit as find_kit


class NgspiceError(RuntimeError):
    pass


def run(folder, deck, files=None, kit_name="ihp-sg13g2", name="deck.cir"):
    """Run a deck with the kit's .spiceinit in a fresh folder, one thread; returns the log."""
    kit = find_kit(kit_name)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    (folder / name).write_text(deck)

    # Override PDK for the child, because the machine sets it to another kit
    environment = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.root.parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    # Read the log as well as the exit code, because ngspice exits 0 after errors in a control block
    if result.returncode or "error" in log.lower():
        raise NgspiceError(f"ngspice failed in {folder} (exit {result.returncode}):\n{log[-2000:]}")
    return log
