"""Running ngspice for the characterizer: one deck per run, the kit's
.spiceinit beside each deck with `set num_threads=1`, at most MAX_PROCS
runs at once, and every run failing closed: a non-zero exit, an error or
warning line, or a missing or short output file is an error.
"""
import concurrent.futures
import os
import re
import shutil
import subprocess
import threading

import chardefs

# Lines of ngspice output that make a run fail.
BAD = re.compile(r"(?i)(\berror\b|\bwarning\b|timestep too small|singular"
                 r"|\babort|\bfatal\b|could not|cannot|can't|not found"
                 r"|no such|unknown|failed|undefined)")


class SimError(Exception):
    """An ngspice run that failed or whose output is unusable."""


class Aborted(SimError):
    """A run not started because another corner had already failed."""


# Set when one corner fails: the other corner's runs stop early.
abort = threading.Event()


def _bound():
    """The time bound (s) of one ngspice run, from the project's one table
    of measured times (tcl/eslice/bounds.tab, read as eslice::read_bounds
    reads it): FACTOR x the measured time of the row 'ngspice', at least
    FLOOR.  A run past it is an error naming ngspice."""
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..",
                        "tcl", "eslice", "bounds.tab")
    rows, factor, floor = {}, None, None
    with open(path) as fh:
        for line in fh:
            w = line.split()
            if not w or w[0].startswith("#"):
                continue
            if w[0] == "factor":
                factor = float(w[1])
            elif w[0] == "floor":
                floor = float(w[1])
            else:
                rows[w[0]] = float(w[1])
    if factor is None or floor is None or "ngspice" not in rows:
        raise SimError("no ngspice bound in %s" % path)
    return max(floor, float(int(-(-factor * rows["ngspice"] // 1))))


# The bound of each ngspice run, seconds; a test may lower it in its own
# process.
TIMEOUT = _bound()


def prepare(dirpath):
    """A run folder with the kit's .spiceinit plus one thread per run."""
    os.makedirs(dirpath, exist_ok=True)
    src = os.path.join(chardefs.kit_root(), "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(src):
        raise SimError("kit .spiceinit missing: %s" % src)
    dst = os.path.join(dirpath, ".spiceinit")
    shutil.copyfile(src, dst)
    with open(dst, "a") as fh:
        fh.write("\nset num_threads=1\n")
    return dirpath


_lock = threading.Lock()
_executor = None
_count = [0]


def executor():
    global _executor
    with _lock:
        if _executor is None:
            _executor = concurrent.futures.ThreadPoolExecutor(
                max_workers=chardefs.MAX_PROCS)
        return _executor


def runs():
    return _count[0]


def run_deck(dirpath, name, text, outputs=()):
    """Write dirpath/name.sp, run ngspice on it in dirpath, check it."""
    if abort.is_set():
        raise Aborted("not run: another corner failed")
    deck = os.path.join(dirpath, name + ".sp")
    log = os.path.join(dirpath, name + ".log")
    for o in outputs:
        p = os.path.join(dirpath, o)
        if os.path.exists(p):
            os.remove(p)
    with open(deck, "w") as fh:
        fh.write(text)
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimError("ngspice is not on PATH")
    with open(log, "w") as fh:
        try:
            proc = subprocess.run([exe, "-b", name + ".sp"], cwd=dirpath, env=env,
                                  stdout=fh, stderr=subprocess.STDOUT,
                                  timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise SimError("ngspice timed out after %g s on %s (log %s)"
                           % (TIMEOUT, deck, log)) from None
    with _lock:
        _count[0] += 1
    with open(log) as fh:
        out = fh.read()
    if proc.returncode != 0:
        raise SimError("ngspice exited %d on %s (log %s)" % (proc.returncode, deck, log))
    for line in out.splitlines():
        if BAD.search(line):
            raise SimError("ngspice on %s: %s (log %s)" % (deck, line.strip(), log))
    if "Simulation executed from .control section" not in out:
        raise SimError("ngspice on %s did not run its analysis (log %s)" % (deck, log))
    for o in outputs:
        p = os.path.join(dirpath, o)
        if not os.path.isfile(p) or os.path.getsize(p) == 0:
            raise SimError("ngspice on %s wrote no %s (log %s)" % (deck, o, log))
    return out


def run_all(jobs):
    """Run (dirpath, name, text, outputs) jobs on the shared pool; wait for
    all; raise the first error."""
    ex = executor()
    futs = [ex.submit(run_deck, *j) for j in jobs]
    errors = []
    for f in futs:
        try:
            f.result()
        except Exception as e:  # noqa: BLE001 - every failure is reported
            errors.append(e)
    if errors:
        raise errors[0]
