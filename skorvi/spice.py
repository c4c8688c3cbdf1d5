"""ngspice runs for the command benches."""

import os
import subprocess
from pathlib import Path

from skorvi.measure import MeasureError, read_figures

ROOT = Path(__file__).resolve().parent.parent


class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER") if not environ.get(name)]
        if missing:
            raise MeasureError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        # signoff's own ngspice settings (compatibility mode, digits), which a
        # .spiceinit in the run folder would otherwise hide
        self.init = spice_init(environ).splitlines()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)


def inline_project_files(text, depth=0):
    """Replace $ROOT and inline the project's own .include files.

    ngspice reads $ROOT from the environment in an .include line but not in
    a code model's arguments, such as d_cosim's sim_args in an included rig.
    """
    if depth > 8:
        raise MeasureError("project .include files nest too deep")
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith("$ROOT/"):
            path = ROOT / fields[1][len("$ROOT/"):]
            if not path.is_file():
                raise MeasureError(f"{path} does not exist")
            lines.append(f"* from {fields[1][len('$ROOT/'):]}")
            lines.append(inline_project_files(path.read_text(), depth + 1))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def deck_text(corner, body, title):
    """A whole deck: title, the corner's header and cells, then the body."""
    body = inline_project_files(body)
    return (f"* {title}\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n"
            f"{body}\n"
            ".end\n")


def spice_init(environ=None):
    """Start-up lines for ngspice: signoff's own, which a deck bench gets, and one thread.

    A .spiceinit in the run folder hides signoff's, which sets among others
    ng_nomodcheck; without it the kit's ff models stop ngspice at 105 C.
    """
    environ = os.environ if environ is None else environ
    lines = []
    folder = environ.get("SPICE_USERINIT_DIR")
    if folder and (Path(folder) / ".spiceinit").is_file():
        lines = [line for line in (Path(folder) / ".spiceinit").read_text().splitlines()
                 if line.strip() and line.strip() != "set num_threads=1"]
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


def run_deck(corner, name, body, title=None):
    """Run one deck in the corner's folder and return its 'name = number' figures.

    A non-zero exit, an ngspice error line or a missing log fails the run.
    """
    folder = corner.folder
    (folder / ".spiceinit").write_text("\n".join(corner.init) + "\n")
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text(corner, body, title or name))
    print(f"{corner.name}: ngspice {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True)
    log.write_text(result.stdout + result.stderr)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or " error:" in lowered or "fatal" in lowered:
            raise MeasureError(f"{deck.name}: {line.strip()}")
    return read_figures(text), text
