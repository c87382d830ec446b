"""ngspice runs of the command benches, in the folder and with the kit files that signoff gives them."""
import os
import re
import subprocess
from pathlib import Path

# log lines that void a run
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Unknown model type", re.M)


class SpiceError(RuntimeError):
    pass


def signoff_files():
    """The kit header, cell netlist and run folder that signoff gives a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    if missing := [name for name in names if not os.environ.get(name)]:
        raise SpiceError(f"{', '.join(missing)} not set; run this as a signoff command bench")
    return [Path(os.environ[name]) for name in names]


def _write(folder, name, text, outputs):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / name).write_text(text)
    return folder


def _check(folder, name, log, code, outputs):
    (folder / f"{Path(name).stem}.log").write_text(log)
    missing = [output for output in outputs if not (folder / output).exists()]
    found = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if code != 0 or missing or found:
        reason = "; ".join(found[:3]) or (f"missing {', '.join(missing)}" if missing else f"exit code {code}")
        raise SpiceError(f"ngspice failed on {name}: {reason}\n{log[-3000:]}")
    return log


def run(folder, name, text, outputs=()):
    """Write a deck and run it on one thread; returns its log, or raises on an error line or a missing output."""
    folder = _write(folder, name, text, outputs)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    return _check(folder, name, done.stdout + done.stderr, done.returncode, outputs)


def start(folder, name, text, outputs=()):
    """Write a deck and start ngspice on it, for a run that goes on beside others."""
    folder = _write(folder, name, text, outputs)
    return subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish(process, folder, name, outputs=()):
    """Wait for a run that start began, and check it as run does."""
    log, _ = process.communicate()
    return _check(Path(folder), name, log, process.returncode, outputs)


def run_timed(folder, name, text, outputs=()):
    """run, also returning the CPU seconds that this ngspice process took, whatever runs beside it."""
    process = start(folder, name, text, outputs)
    log = process.stdout.read()
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    try:
        return _check(Path(folder), name, log, process.returncode, outputs), cpu
    except SpiceError as error:
        error.cpu_s = cpu
        raise
