# Shared test helpers

import importlib.util
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

# Put the repository root on the path so that plain "pytest" finds the komra package too
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def run_post(module, folder):
    """Run a bench's post script on the files in folder as signoff does, and return the finished process."""
    print(f"running {module} on {folder}")
    result = subprocess.run(
        [sys.executable, "-m", module], cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True, text=True, timeout=60,
    )
    print(result.stdout + result.stderr)
    return result


def printed_figures(result, names=None):
    """Return the figures that a post printed as name = value, checking their names if given."""
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    if names is not None:
        assert sorted(values) == sorted(names)
    return values


def load_script(name):
    """Import a script of scripts/ as a module, with that folder on the path for its shared module."""
    if str(ROOT / "scripts") not in sys.path:
        sys.path.insert(0, str(ROOT / "scripts"))
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_root():
    """Return the IHP SG13G2 kit folder, failing the test if it is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit cannot be found")
    kit = pathlib.Path(root) / "ihp-sg13g2"
    if not (kit / "libs.tech/ngspice/models/cornerRES.lib").is_file():
        pytest.fail(f"no IHP SG13G2 kit under {kit}")
    return kit


def run_ngspice(deck, folder, kit=False):
    """Run a deck in batch mode in folder, failing the test if ngspice is missing or reports an error."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    environment = dict(os.environ)
    if kit:
        shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        environment["PDK"] = "ihp-sg13g2"
    (folder / "deck.cir").write_text(deck)
    print(f"running ngspice in {folder}")
    result = subprocess.run(
        ["ngspice", "-b", "deck.cir"], cwd=folder, env=environment, capture_output=True, text=True, timeout=120
    )
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        pytest.fail(f"ngspice failed, see {folder / 'ngspice.log'}")
    return folder


@pytest.fixture
def ngspice(tmp_path):
    """Return a function that runs a deck in a fresh folder and returns the folder."""
    return lambda deck, kit=False: run_ngspice(deck, tmp_path, kit)


def subcircuit(block):
    """Return the ports and the instance lines, as lower-case word lists, of a block's subcircuit."""
    text = (ROOT / "circuit" / f"{block}.sp").read_text().lower()
    body = re.search(rf"(?ms)^\.subckt {block} ([^\n]*)\n(.*?)^\.ends", text)
    if not body:
        pytest.fail(f"circuit/{block}.sp has no subcircuit {block}")
    instances = [line.split(";")[0].split() for line in body.group(2).splitlines() if line.startswith("x")]
    return body.group(1).split(), instances


def npn_terminals():
    """Return the collector and emitter net of every npn13G2 below komra, as a bench with XDUT names them."""
    top_ports, top_instances = subcircuit("komra")
    bench = {port: port for port in top_ports} | {"gnd": "0"}
    terminals = []
    for words in top_instances:
        instance, nets, block = words[0], words[1:-1], words[-1]
        ports, instances = subcircuit(block)
        if len(ports) != len(nets):
            pytest.fail(f"{instance} of komra has {len(nets)} nets for the {len(ports)} ports of {block}")
        outside = {port: bench.get(net, f"xdut.{net}") for port, net in zip(ports, nets)}
        for device in instances:
            if "npn13g2" in device:
                name = lambda net: outside.get(net, f"xdut.{instance}.{net}")
                terminals.append((name(device[1]), name(device[3])))
    return terminals
