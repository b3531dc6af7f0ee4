import os
import re
import subprocess
from pathlib import Path

ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                        r"unable to open|undefined parameter|is not a valid .* line", re.I | re.M)


class SimulationError(RuntimeError):
    pass


class Run:
    """One ngspice run in signoff's run folder, at the corner and seed that signoff gives."""

    def __init__(self, environment=os.environ):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.corner = environment["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run this through signoff") from None
        self.root = Path.cwd()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")

    def simulate(self, name, title, body, *, minutes=20):
        """Write the deck (header, cells, analog top, body), run it, and return its log."""
        deck = self.folder / f"{name}.sp"
        lines = [title, f'.include "{self.header}"', f'.include "{self.netlist}"',
                 f'.include "{self.root / "blocks/kokvane.sp"}"', body, ".end"]
        deck.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                                  timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck} ran past {minutes} minutes") from None
        text = done.stdout + done.stderr
        log.write_text(text)
        if done.returncode != 0:
            raise SimulationError(f"ngspice ended with {done.returncode}; see {log}")
        if found := ERROR_LINE.search(text):
            line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
            raise SimulationError(f"{log}: {line.strip()}")
        return text


def include(root, path):
    """A bench include file's text, with its own .include lines given whole paths."""
    folder = (root / path).parent
    text = (root / path).read_text()
    return re.sub(r'(?im)^\.include\s+"?([^"\s]+)"?', lambda match: f'.include "{folder / match[1]}"', text)
