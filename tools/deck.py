"""Block decks inside a command bench"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
NESTED = re.compile(r"\b(x\w+)\.(x\w+)\.(\w+)", re.I)
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
FIGURE = re.compile(rf"^([a-z][a-z0-9_]*) = ({NUMBER})\s*$")
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa")


class DeckError(RuntimeError):
    """A deck that can't be assembled or whose simulation failed."""


def subcircuits(netlist_path):
    """{subcircuit: instance names that its extracted nets carry as a prefix} of a netlist
    (xota of xota_tail), in lower case."""
    with open(netlist_path) as f:
        text = f.read().lower()
    out, cur = {}, None
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0] == ".subckt":
            cur = out.setdefault(tok[1], set())
        elif tok[0] == ".ends":
            cur = None
        elif cur is not None:
            cur.update(t.split("_", 1)[0] for t in tok[1:] if re.match(r"x[a-z0-9]+_", t))
    return out


def instances(lines):
    """{instance: subcircuit} of the deck's own X lines (continuations joined)."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    out = {}
    for line in joined:
        tok = [t for t in line.split() if "=" not in t]
        if len(tok) > 2 and tok[0].lower().startswith("x"):
            out[tok[0].lower()] = tok[-1].lower()
    return out


def flatten_names(line, flat):
    """Point a probe into a drawn cell at its extracted net: x1.x2.net becomes x1.x2_net
    where x1's cell has nets x2_* (the extraction flattens the cell's own hierarchy).
    flat: {instance: prefixes}."""
    def sub(m):
        if m.group(2).lower() not in flat.get(m.group(1).lower(), ()):
            return m.group(0)
        return f"{m.group(1)}.{m.group(2)}_{m.group(3)}"
    return NESTED.sub(sub, line)


def _expand(path, defined, seen):
    if path in seen:
        raise DeckError(f"{path}: included twice on one branch")
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise DeckError(f"cannot read {path}: {e}") from None
    out = []
    for line in lines:
        m = INCLUDE.match(line)
        if not m:
            if line.strip().lower() != ".end":
                out.append(line)
            continue
        target = os.path.normpath(os.path.join(os.path.dirname(path), m.group(1)))
        name = os.path.splitext(os.path.basename(target))[0].lower()
        if os.path.basename(os.path.dirname(target)) == "cells" and name in defined:
            out.append(f"* {name} from the netlist")
            continue
        out.extend(_expand(target, defined, seen | {path}))
    return out


def assemble(deck, header, netlist, out_path, params=None):
    """Write deck (a path under the project) as a self-contained deck at out_path.

    signoff runs a command bench with $SIGNOFF_HEADER (models, corner, temperature, .param
    vdd) and $SIGNOFF_NETLIST (the listed cells, a drawn cell as its extraction), and its
    own deck runs drop a deck's copies of the cells. This does the same: it keeps the
    deck's title, includes the header and the netlist, inlines every other .include except
    a file under cells/ whose subcircuit the netlist defines, and points probes into a
    drawn cell at its extracted nets.

    params: {name: value} written as .param lines after the header, in place of the deck's
    own .param line of that name (a row's `at`)."""
    deck = os.path.join(ROOT, deck) if not os.path.isabs(deck) else deck
    cells = subcircuits(netlist)
    body = _expand(deck, set(cells), frozenset())
    flat = {inst: cells.get(sub, set()) for inst, sub in instances(body).items()}
    body = [flatten_names(line, flat) for line in body]
    names = {k.lower() for k in (params or {})}
    body = [line for line in body
            if not (m := re.match(r"^\s*\.param\s+(\w+)\s*=", line, re.I))
            or m.group(1).lower() not in names]
    if not body:
        raise DeckError(f"{deck}: empty deck")
    text = [body[0], f".include {header}", f".include {netlist}"]
    for k, v in (params or {}).items():
        text.append(f".param {k}={v}")
    text += body[1:] + [".end", ""]
    with open(out_path, "w") as f:
        f.write("\n".join(text))
    return out_path


def figures(text):
    """The 'name = number' lines of a log, as {name: float}; a later line wins."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def run(deck, work_dir, header=None, netlist=None, params=None, timeout_s=3600):
    """Assemble deck in work_dir, run ngspice there and return (figures, log text).

    Raises DeckError when ngspice exits non-zero, prints an error, times out or prints no
    figure that the caller can read (the caller checks the names it needs)."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise DeckError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    os.makedirs(work_dir, exist_ok=True)
    with open(os.path.join(work_dir, ".spiceinit"), "w") as f:
        f.write("\n".join(SPICEINIT) + "\n")
    name = os.path.splitext(os.path.basename(deck))[0]
    sp = assemble(deck, header, netlist, os.path.join(work_dir, name + ".sp"), params)
    log_path = os.path.join(work_dir, name + ".log")
    print(f"# {name}: ngspice in {work_dir}", file=sys.stderr, flush=True)
    try:
        with open(log_path, "w") as log:
            r = subprocess.run(["ngspice", "-b", os.path.basename(sp)], cwd=work_dir,
                               stdout=log, stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise DeckError(f"{name}: ngspice ran past {timeout_s} s") from None
    with open(log_path) as f:
        text = f.read()
    bad = [ln for ln in text.splitlines()
           if re.match(r"^\s*(ERROR|Error:|Fatal|.*simulation\(s\) aborted)", ln)]
    if r.returncode != 0 or bad:
        tail = "\n".join(bad[:5] or text.splitlines()[-10:])
        raise DeckError(f"{name}: ngspice exit {r.returncode}, see {log_path}\n{tail}")
    return figures(text), text


def post(script, data_path):
    """Run a post script of benches/ on a data file; returns its figures."""
    r = subprocess.run([sys.executable, os.path.join(ROOT, script), data_path],
                       capture_output=True, text=True, cwd=ROOT)
    if r.returncode != 0:
        raise DeckError(f"{script} on {data_path}: exit {r.returncode}\n{r.stderr[-2000:]}")
    return figures(r.stdout)


def need(found, names, what):
    """found[name] for each name, or DeckError naming what is missing."""
    missing = [n for n in names if n not in found]
    if missing:
        raise DeckError(f"{what}: no figure {', '.join(missing)}")
    return [found[n] for n in names]


def command_bench(name, body, errors=()):
    """Run a command bench's body(work_dir, temp_c) and print the (name, value) figures it
    returns; exit status 2 without signoff's environment, 1 when a deck or a figure fails
    (DeckError, OSError or one of errors)."""
    work = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not work or temp is None:
        print(f"{name}: SIGNOFF_DIR and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    try:
        out = body(work, float(temp))
    except (DeckError, OSError) + tuple(errors) as err:
        print(f"{name}: {err}", file=sys.stderr)
        return 1
    for figure, value in out:
        print(f"{figure} = {value:.6g}")
    return 0
