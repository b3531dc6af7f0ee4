import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# signoff reads figures from these lines and voids a run on the others
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)")
TROUBLE = re.compile(r"(?im)^\s*error\b.*|^.*\bfailed!.*|^\w+ *= *failed\s*$|^warning from checkvalid.*|^.*no such vector.*")


class SpiceFailure(AssertionError):
    pass


def deck(name, tmp_path, replace=None):
    """The case deck with its bench includes made absolute and the lines beginning with a key of replace swapped."""
    lines = (CASES / name).read_text().split("\n")
    for key, line in (replace or {}).items():
        hits = [index for index, old in enumerate(lines) if old.strip().startswith(key)]
        if len(hits) != 1:
            raise ValueError(f"{name}: {len(hits)} lines begin with {key!r}, expected one")
        lines[hits[0]] = line
    path = tmp_path / name
    path.write_text("\n".join(lines).replace("../../benches/", f"{ROOT}/benches/"))
    return path


def output(name, tmp_path, replace=None, files=()):
    """Run a case deck in plain ngspice and return what it printed, failing on any trouble."""
    path = deck(name, tmp_path, replace)
    for file in files:
        (tmp_path / Path(file).name).write_text(Path(file).read_text())
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    if done.returncode:
        raise SpiceFailure(f"ngspice exited with {done.returncode}:\n{text[-2000:]}")
    if trouble := TROUBLE.findall(text):
        raise SpiceFailure("; ".join(line.strip() for line in trouble[:3]))
    return text


def run(name, tmp_path, replace=None, files=()):
    """Run a case deck in plain ngspice and return {name: [values]} of what it printed."""
    values = {}
    for line in output(name, tmp_path, replace, files).split("\n"):
        if match := VALUE.match(line):
            try:
                number = float(match[2])
            except ValueError:
                continue
            if not math.isfinite(number):
                raise SpiceFailure(f"{match[1]} is {match[2]}")
            values.setdefault(match[1].lower(), []).append(number)
    return values


def figure(values, name):
    """The one value printed under name; a name printed twice or never is a failure."""
    found = values.get(name.lower(), [])
    if len(found) != 1:
        raise SpiceFailure(f"{name} was printed {len(found)} times")
    return found[0]
