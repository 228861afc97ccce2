# Operating point guesses of the benches

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
INSTANCES = {"komra_core": "xcore", "komra_bias": "xbias", "komra_output": "xout"}


def emitter_nets():
    """Return the net of every npn13G2 emitter, as the top level names it."""
    nets = set()
    for block, instance in INSTANCES.items():
        text = (ROOT / "circuit" / f"{block}.sp").read_text().lower()
        ports = re.search(rf"(?m)^\.subckt {block} (.*)$", text).group(1).split()
        for line in text.splitlines():
            words = line.split(";")[0].split()
            if words and words[0].startswith("x") and "npn13g2" in words:
                emitter = words[3]
                nets.add(emitter if emitter in ports else f"{instance}.{emitter}")
    return nets


def guessed(path, prefix):
    """Return the nets that the .nodeset lines of a deck set, without the instance prefix."""
    text = (ROOT / path).read_text().lower()
    nodes = re.findall(r"v\(([^)]+)\)=", "\n".join(line for line in text.splitlines() if line.startswith(".nodeset")))
    return {node.removeprefix(prefix) for node in nodes}


def test_every_emitter_has_a_guess():
    """An npn13G2 emitter left out of the guesses can stall the operating point."""
    nets = emitter_nets()
    print(f"{len(nets)} emitter nets in the circuit")
    for path, prefix in (("benches/nodeset.sp", "xdut."), ("benches/cmloop.sp", "")):
        missing = sorted(nets - guessed(path, prefix))
        print(f"{path}: missing {missing}")
        assert not missing


def test_guesses_name_existing_nets():
    """A guess of a net that no longer exists is a sign of a stale list."""
    nets = emitter_nets() | {"colp", "coln", "tail", "steer", "steerb", "xout.vfc", "inp", "inn", "outp", "outn", "iref"}
    for path, prefix in (("benches/nodeset.sp", "xdut."), ("benches/cmloop.sp", "")):
        stale = sorted(guessed(path, prefix) - nets)
        print(f"{path}: stale {stale}")
        assert not stale
