import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"

# CORNERS
# Same values as the locked limits; used only when a bench runs outside signoff.
CORNERS = {
    "typical": dict(process="TT", vdd=0.70, temp=25, rfactor=1.0, cfactor=1.0),
    "slow": dict(process="SS", vdd=0.665, temp=105, rfactor=1.2, cfactor=1.2),
    "fast": dict(process="FF", vdd=0.735, temp=0, rfactor=0.8, cfactor=0.8),
    # crossed corners, run by benches/crossings.py outside signoff
    "cross_ss_cold": dict(process="SS", vdd=0.665, temp=0, rfactor=1.2, cfactor=1.2),
    "cross_ff_hot_low": dict(process="FF", vdd=0.665, temp=105, rfactor=0.8, cfactor=0.8),
    "cross_ss_rc_low": dict(process="SS", vdd=0.665, temp=105, rfactor=0.8, cfactor=0.8),
    "cross_ff_rc_high": dict(process="FF", vdd=0.735, temp=0, rfactor=1.2, cfactor=1.2),
}


class SimError(RuntimeError):
    pass


def cpu_seconds():
    """User and system CPU seconds of this process and of every child process it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu():
    """The bench's CPU line, printed on every way out, a stop by its own check included."""
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)


def corner():
    return os.environ.get("SIGNOFF_CORNER", "typical")


def run_dir(name):
    base = os.environ.get("SIGNOFF_DIR")
    path = Path(base) / name if base else ROOT / "build" / "runs" / corner() / name
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        f"osdi {PDK}/models/osdi/bsimcmg.osdi\n")
    return path


def header(folder, wirescale=None):
    """Path of the corner's header: signoff's own, or one written here."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        text = Path(given).read_text()
    else:
        c = CORNERS[corner()]
        text = (f"* {corner()}\n"
                f".include {PDK}/models/ngspice/7nm_{c['process']}.pm\n"
                f".temp {c['temp']}\n.param vdd={c['vdd']}\n"
                f".param rfactor={c['rfactor']}\n.param cfactor={c['cfactor']}\n"
                f".param wirescale={os.environ.get('SIGNOFF_WIRESCALE', '1')}\n")
    if wirescale is not None:
        text = re.sub(r"(?m)^\.param wirescale=.*$", f".param wirescale={wirescale}", text)
    path = Path(folder) / "corner.spice"
    write_whole(path, text)
    return path


def write_whole(path, text):
    """Write a file that another thread's deck may be reading: a reader sees the old text or the new."""
    path = Path(path)
    part = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    part.write_text(text)
    os.replace(part, path)


def vdd():
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    return CORNERS[corner()]["vdd"]


def cells(folder, names):
    """Leaf cells: signoff's netlist where it gives one, else circuits/NAME.sp."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    path = Path(folder) / "cells.spice"
    write_whole(path, "".join((ROOT / "circuits" / f"{n}.sp").read_text() + "\n" for n in names))
    return path


def either_solver(attempt, solvers, label):
    """attempt(options) under each solver setting in turn until one finds its operating point.
    Any other failure, or none found under the last setting, is raised."""
    for k, options in enumerate(solvers):
        try:
            return attempt(options)
        except SimError as error:
            if "operating point" not in str(error).lower() or k == len(solvers) - 1:
                raise
            print(f"{label}: no operating point with options{options or ' (sparse)'}, "
                  f"run again with options{solvers[k + 1] or ' (sparse)'}", file=sys.stderr, flush=True)


def run(folder, deck_name, text, tstop=None, timeout=None):
    """Run one deck in batch mode; raise SimError on any sign of failure, a time-out included."""
    folder = Path(folder)
    deck = folder / deck_name
    deck.write_text(text)
    log = folder / (deck.stem + ".log")
    try:
        proc = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimError(f"{deck}: no result after {timeout} s") from error
    out = log.read_text(errors="replace") if log.exists() else ""
    out += proc.stdout
    bad = [line for line in out.splitlines()
           if (re.search(r"(?i)\berror\b|timestep too small|no such vector|"
                         r"simulation interrupted|aborted", line) and "Warning" not in line)
           or re.search(r"mismatched XSPICE|Unable to open input file", line)]
    if proc.returncode != 0 or bad:
        raise SimError(f"{deck}: exit {proc.returncode}: " + "; ".join(bad[:5]))
    # an aborted transient can still exit 0, so every transient deck echoes its last time point
    if tstop is not None:
        last = last_time(out)
        if last is None or last < 0.999 * tstop:
            raise SimError(f"{deck}: transient ended at {last}, not {tstop}")
    return out


def last_time(log_text):
    """Last time point, from the 'last_time = X' line that every transient deck echoes."""
    found = re.findall(r"(?m)^last_time\s*=\s*(\S+)", log_text)
    return float(found[-1]) if found else None


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (time, value pairs) as arrays keyed by name."""
    import numpy as np
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise SimError(f"{path}: {data.shape} rows and columns, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise SimError(f"{path}: values that are not finite")
    if not np.array_equal(data[:, 0::2], np.repeat(data[:, :1], len(names), axis=1)):
        raise SimError(f"{path}: the time columns disagree")
    out = {"time": data[:, 0]}
    for k, name in enumerate(names):
        out[name] = data[:, 2 * k + 1]
    return out


def cosine_series(values, period, harmonics):
    """B-source expression (V=...) of a periodic waveform from its samples, taken evenly over one
    period from time 0: the mean and the first harmonics. A sum of cosines puts no breakpoints in a
    transient, where a PWL or pulse source restarts the time step small at each of its corners."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size < 2 * harmonics + 2 or not np.all(np.isfinite(v)):
        raise ValueError("a cosine series needs finite samples, more than two a harmonic")
    if not period > 0:
        raise ValueError("the period must be positive")
    c = np.fft.rfft(v) / v.size
    w = 2 * np.pi / period
    terms = [f"{c[0].real:.6f}"]
    for k in range(1, harmonics + 1):
        terms.append(f"{2 * abs(c[k]):.6f}*cos({k * w:.6e}*time+{np.angle(c[k]):.6f})")
    return "V=" + "+".join(terms)
