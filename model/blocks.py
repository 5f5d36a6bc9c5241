# ==============================================================================
# blocks.py  block simulations behind the model parameters
# ==============================================================================
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
    return {name: Path(os.environ[name]) for name in names}


def run_text(text, name):
    """Run a deck given as text in the run folder, return its log."""
    env = environment()
    path = env["SIGNOFF_DIR"] / (name + ".sp")
    lines = text.splitlines()
    if extracted(env["SIGNOFF_NETLIST"].read_text()):
        lines = [flatten_probes(line) for line in lines]
    head = [lines[0],
            ".include %s" % env["SIGNOFF_HEADER"],
            ".include %s" % env["SIGNOFF_NETLIST"]]
    path.write_text("\n".join(head + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=env["SIGNOFF_DIR"],
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (env["SIGNOFF_DIR"] / (name + ".log")).write_text(log)
    # d_cosim only warns when its image cannot be loaded, and the logic then
    # stands still for the whole run.
    if result.returncode != 0 or re.search(r"^Error|error:|Transient solution failed|mismatched XSPICE", log, re.M):
        raise SimulationError("deck %s failed, see %s.log" % (name, name))
    return log


def extracted(netlist):
    """Whether the core comes from its layout. Magic names a net inside the
    core after its instance path with underscores (xamp_vref)."""
    body = netlist.split(".subckt core", 1)[-1].split(".ends", 1)[0]
    return re.search(r"^xamp\s", body, re.M | re.I) is None


def flatten_probes(line):
    """xcore.xamp.vref as xcore.xamp_vref, for a core read from its layout."""
    return re.sub(r"xcore\.(\w+(?:\.\w+)+)", lambda match: "xcore." + match.group(1).replace(".", "_"), line)


def link_root_paths(line):
    """$ROOT/path in a deck line as a link in the run folder. ngspice lowers
    the case of a netlist line, quoted strings too, so the d_cosim image is
    reached through a link of a lower-case name."""
    def link(match):
        target = ROOT / match.group(1)
        path = environment()["SIGNOFF_DIR"] / ("root_" + match.group(1).replace("/", "_").lower())
        try:
            path.symlink_to(target)
        except FileExistsError:
            pass
        return "./" + path.name
    return re.sub(r"\$ROOT/([\w./-]+)", link, line)


def run_deck(deck, params=None, replace=None, name=None):
    """Run a project deck on the configuration's models and cells.

    The header, the cell netlist and any parameters go in right below the
    title line; replace sets the value of a .param line of the deck itself,
    which a later line would otherwise override. ngspice finds the deck's
    relative includes through the project root on its source path, and a
    $ROOT path goes through link_root_paths. name keeps the files of two runs
    of one deck apart."""
    lines = [link_root_paths(line) for line in (ROOT / deck).read_text().splitlines()]
    for parameter, value in (replace or {}).items():
        pattern = re.compile(r"^\.param\s+%s\s*=.*$" % re.escape(parameter))
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise SimulationError("%s has %d lines .param %s" % (deck, len(found), parameter))
        lines[found[0]] = ".param %s = %.9g" % (parameter, value)
    extra = [".param %s = %.9g" % (parameter, value) for parameter, value in (params or {}).items()]
    return run_text("\n".join(lines[:1] + extra + lines[1:]), name or Path(deck).stem)


def printed(log):
    """Figures that a deck echoes as name = number."""
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^([a-z_0-9]+) = (\S+)$", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def table(name):
    """Columns of a wrdata file, which repeats the scale before each vector."""
    path = environment()["SIGNOFF_DIR"] / name
    if not path.exists():
        raise SimulationError("%s was not written" % name)
    rows = [[float(value) for value in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise SimulationError("%s is empty" % name)
    return [list(column) for column in zip(*rows)]
