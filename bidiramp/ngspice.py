"""Run one ngspice process in a run folder and check its log."""

import os
import re
import shlex
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# ngspice -b exits with status 0 after most errors, so the log is searched as well.
# An operating point that falls back to a transient one is refused too, because
# it can leave the direction interlock between its states.
ERROR_PATTERNS = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"Transient op started"),
)


class SimulationError(RuntimeError):
    pass


def kit_spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        return None
    path = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    return path if path.is_file() else None


def error_lines(text, limit=10):
    found = []
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            found.append(line.strip())
            if len(found) == limit:
                break
    return found


def run(deck, run_dir, command="ngspice", log_name=None):
    """Run `command -b deck` in run_dir and return the log path.

    Raises SimulationError on a missing executable, a non-zero exit status or
    an error line in the log.
    """
    run_dir = Path(run_dir)
    deck = Path(deck)
    log = run_dir / (log_name or deck.with_suffix(".log").name)

    # kit set-up beside the deck
    spiceinit = kit_spiceinit()
    if spiceinit and not (run_dir / ".spiceinit").exists():
        shutil.copyfile(spiceinit, run_dir / ".spiceinit")

    # The kit's .spiceinit loads its OSDI models from $PDK_ROOT/$PDK, and a
    # shell may carry PDK for another kit.
    environment = dict(os.environ, PDK=KIT)

    arguments = shlex.split(command) if isinstance(command, str) else list(command)
    arguments += ["-b", str(deck.resolve())]
    try:
        with open(log, "w") as stream:
            completed = subprocess.run(
                arguments,
                cwd=run_dir,
                env=environment,
                stdin=subprocess.DEVNULL,
                stdout=stream,
                stderr=subprocess.STDOUT,
            )
    except FileNotFoundError as missing:
        raise SimulationError(f"cannot start {arguments[0]}: {missing}") from None

    errors = error_lines(log.read_text(errors="replace"))
    listing = "".join(f"\n  {line}" for line in errors)
    if completed.returncode != 0:
        raise SimulationError(
            f"ngspice exited with status {completed.returncode} on {deck}, see {log}{listing}"
        )
    if errors:
        raise SimulationError(f"ngspice reported errors on {deck}, see {log}{listing}")
    return log
