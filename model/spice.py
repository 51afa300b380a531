"""ngspice runs for the model bench, through the decks that signoff prepares for each corner."""
import os
import re
import resource
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATES = os.path.join(ROOT, "bench", "model")
MACRO = os.path.join(ROOT, "netlist", "gotailless_vco.sp")
DIVIDER = os.path.join(ROOT, "bench", "cml_div2.sp")
TOP_WIRING = os.path.join(ROOT, "bench", "top_wiring.sp")

# ngspice exits 0 after some failures, so its log is read as well
FAILURES = re.compile(r"^(error\b|.*\berror:|.*timestep too small|.*simulation\(s\) aborted"
                      r"|.*no such vector|.*doanalyses: )", re.IGNORECASE | re.MULTILINE)


class RunError(Exception):
    pass


def _now():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.time(), usage.ru_utime + usage.ru_stime


class Clock:
    """Wall and ngspice CPU time of each step, and of all steps since the start."""

    def __init__(self):
        self.steps = []
        self.start = self.mark = _now()

    def lap(self, name):
        now = _now()
        self.steps.append((name, now[0] - self.mark[0], now[1] - self.mark[1]))
        self.mark = now

    def total(self):
        now = _now()
        return now[0] - self.start[0], now[1] - self.start[1]


class Corner:
    """The corner that signoff runs the command at, from its SIGNOFF_* variables."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise RunError(f"{', '.join(missing)} not set (run it through signoff)")
        self.folder = environ["SIGNOFF_DIR"]
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise RunError(f"{path}: missing")


def deck(corner, name, title, values=None, macro=False, run=None):
    """Write bench/model/NAME.sp into the run folder as RUN.sp (NAME.sp by default) with the
    corner's header and cells, and return RUN.

    @KEY@ in the template takes values[KEY]; a key left over is an error.
    """
    run = run or name
    with open(os.path.join(TEMPLATES, f"{name}.sp")) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:])
    for key, value in (values or {}).items():
        body = body.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Za-z_]+)@", body)))
    if left:
        raise RunError(f"{name}.sp: no value for {', '.join(left)}")
    includes = [corner.header, corner.netlist]
    if macro:
        includes += [MACRO, TOP_WIRING, DIVIDER]
    text = "\n".join([title] + [f".include {path}" for path in includes] + [body, ""])
    with open(os.path.join(corner.folder, f"{run}.sp"), "w") as handle:
        handle.write(text)
    return run


def run(corner, name, check=None):
    """Run NAME.sp in the run folder, one thread, and raise RunError on any failure. check, if
    given, takes the log's text and the exit status in place of the usual test."""
    log = os.path.join(corner.folder, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=corner.folder,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log, errors="replace") as handle:
        text = handle.read()
    if check is not None:
        return check(text.replace("\r", "\n"), status, log)
    failure = FAILURES.search(text)
    if status != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {status}"
        raise RunError(f"{name}.sp: {reason} (see {log})")
    return log


def run_all(corner, names, jobs):
    """Run several decks, at most jobs at once; every failure is reported."""
    errors = []

    def one(name):
        try:
            run(corner, name)
        except RunError as error:
            errors.append(str(error))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        list(pool.map(one, names))
    if errors:
        raise RunError("; ".join(sorted(errors)))
