"""Model bench deck assembly."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
# Blocks come from $SIGNOFF_NETLIST only: a deck may include gb_core (instances only), never a
# block or the kit.
ALLOWED_NETLIST = {"netlist/gb_core.sp"}


def env(name):
    v = os.environ.get(name)
    if not v:
        raise SystemExit(f"{name} is not set: the model bench runs under signoff")
    return v


def inline(path, seen=()):
    """The text of path with its `.include $ROOT/...` lines written in place (recursively)."""
    rel = os.path.relpath(path, ROOT)
    if rel in seen:
        raise SystemExit(f"{rel}: included twice in one chain")
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise SystemExit(f"{path}: {e.strerror}")
    out = []
    for ln in lines:
        m = INCLUDE.match(ln)
        if not m:
            out.append(ln.replace("$ROOT", ROOT))
            continue
        target = m.group(1).strip("'\"")
        if not target.startswith("$ROOT/"):
            raise SystemExit(f"{rel}: include {target}: a deck here includes only $ROOT/ files")
        sub = target[len("$ROOT/"):]
        if sub.startswith("netlist/") and sub not in ALLOWED_NETLIST:
            raise SystemExit(f"{rel}: include {sub}: blocks come from $SIGNOFF_NETLIST only")
        out.append(f"* --- {sub}")
        out += inline(os.path.join(ROOT, sub), seen + (rel,))
        out.append(f"* --- end of {sub}")
    return out


def assemble(deck, name):
    """Write $SIGNOFF_DIR/<name>.sp: the deck's title line, the corner's header and the
    netlist, then the deck's body. Returns the path written."""
    header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    body = inline(os.path.join(ROOT, deck))
    if not body:
        raise SystemExit(f"{deck}: empty")
    lines = [body[0], f".include {header}", f".include {netlist}"] + body[1:]
    out = os.path.join(folder, name + ".sp")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    return out


ERRORS = re.compile(r"^(error|.*\berror\b:)|simulation interrupted|timestep too small|"
                    r"singular matrix|could not find|unknown subckt|no such vector", re.IGNORECASE)


def run_ngspice(deck_path, name, expect):
    """Run ngspice in batch in the run folder; its log is <name>.log. Fails on a non-zero
    exit, an error line in the log, or a missing output file `expect`."""
    folder = env("SIGNOFF_DIR")
    log = os.path.join(folder, name + ".log")
    out = os.path.join(folder, expect)
    if os.path.exists(out):
        os.remove(out)
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", deck_path], cwd=folder, stdout=f,
                             stderr=subprocess.STDOUT)
    with open(log) as f:
        bad = [ln.rstrip() for ln in f if ERRORS.search(ln)]
    if rc != 0 or bad:
        for ln in bad[:10]:
            print(f"{name}: {ln}", file=sys.stderr)
        raise SystemExit(f"{name}: ngspice failed (exit {rc}); see {log}")
    if not os.path.exists(out) or os.path.getsize(out) == 0:
        raise SystemExit(f"{name}: ngspice wrote no {expect}; see {log}")
    return out
