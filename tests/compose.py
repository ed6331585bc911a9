import os
import re
import shutil
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# the typical corner as signoff adds it
CORNER = {"vdd": 1.8, "vrefp": 1.3, "vrefn": 0.5, "vcm": 0.9, "mode": 0}

# a guard against a hung run, far above the few seconds that a stand-in takes
TIMEOUT = 300

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class Run:
    def __init__(self, deck, returncode, log):
        self.deck = deck
        self.returncode = returncode
        self.log = log
        self.figures = {}
        self.garbled = {}
        for line in log.splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                self.figures[name] = float(text)
                self.garbled.pop(name, None)
            except ValueError:
                self.garbled[name] = text

    def lines(self, word):
        """The log's lines that start with word, split into fields."""
        return [line.split()[1:] for line in self.log.splitlines() if line.split()[:1] == [word]]

    def tail(self, count=25):
        return "\n".join(self.log.splitlines()[-count:])


def standin_text(standin, cell):
    with open(os.path.join(CASES, standin)) as handle:
        text = handle.read()
    if cell:
        text = re.sub(r"^(\.subckt|\.ends)\s+bd_int1\b", r"\1 " + cell, text, flags=re.M)
    return text


def compose(bench, target, params):
    """The bench as signoff runs it: corner parameters after the deck's own, the block included, one thread."""
    return compose_file(os.path.join("benches", bench + ".sp"), target, params)


def run(bench, standin, target, params, cell=None):
    """Runs the bench on a stand-in at target (a path in a fresh folder) with ngspice -b."""
    return run_file(os.path.join("benches", bench + ".sp"), standin, target, params, cell)


def compose_file(path, target, params):
    """A deck at any path from the project's root (benches/, model/decks/), composed as signoff does."""
    with open(os.path.join(ROOT, path)) as handle:
        lines = handle.read().splitlines()

    last_param = max(i for i, line in enumerate(lines) if line.lower().startswith(".param"))
    values = dict(CORNER)
    values.update(params)
    added = [".param " + " ".join("%s=%s" % (name, value) for name, value in values.items())]
    if not any(re.match(r"\.include\s+%s\s*$" % re.escape(target), line) for line in lines):
        added.insert(0, ".include " + target)
    lines[last_param + 1:last_param + 1] = added

    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".control")]
    if len(starts) != 1:
        raise ValueError("%s: expected one .control block, found %d" % (path, len(starts)))
    lines.insert(starts[0] + 1, "set num_threads=1")
    return "\n".join(lines) + "\n"


def run_file(path, standins, target, params, cell=None, edit=None):
    """Runs a deck on stand-ins written one after another at target (a path in a fresh folder);
    edit, if given, changes the composed text first."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    if isinstance(standins, str):
        standins = [standins]
    deck = compose_file(path, target, params)
    if edit is not None:
        deck = edit(deck)
    name = os.path.basename(path)
    with tempfile.TemporaryDirectory(prefix="botdelta_%s_" % os.path.splitext(name)[0]) as folder:
        os.makedirs(os.path.join(folder, os.path.dirname(target)), exist_ok=True)
        with open(os.path.join(folder, target), "w") as handle:
            handle.write("\n".join(standin_text(standin, cell) for standin in standins))
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=TIMEOUT)
    return Run(deck, result.returncode, result.stdout)
