# Operating point guesses and saved terminals of the benches

import re

from conftest import ROOT, npn_terminals

GUESSES = (("benches/nodeset.sp", "xdut."), ("benches/cmloop.sp", ""))
NETS = {"colp", "coln", "tail", "steer", "steerb", "xout.vfc", "inp", "inn", "outp", "outn", "iref", "otatail",
        "ccm", "xcmfb.d1", "xcmfb.out", "lssink", "regsink", "passgate"}


def deck_nets(path, pattern, prefix):
    """Return the nets that the matching lines of a deck name, without the instance prefix."""
    lines = [line for line in (ROOT / path).read_text().lower().splitlines() if re.match(pattern, line)]
    return {net.removeprefix(prefix) for net in re.findall(r"v\(([^)]+)\)=", "\n".join(lines))}


def emitters():
    """Return every npn13G2 emitter net as a bench names it, without the XDUT prefix."""
    return {emitter.removeprefix("xdut.") for _, emitter in npn_terminals()}


def test_every_emitter_has_a_guess():
    """An npn13G2 emitter left out of the guesses can stall the operating point."""
    print(f"{len(emitters())} emitter nets in the circuit")
    for path, prefix in GUESSES:
        missing = sorted(emitters() - deck_nets(path, r"\.nodeset", prefix))
        print(f"{path}: missing {missing}")
        assert not missing


def test_guesses_name_existing_nets():
    """A guess of a net that no longer exists is a sign of a stale list."""
    for path, prefix in GUESSES:
        stale = sorted(deck_nets(path, r"\.nodeset", prefix) - emitters() - NETS)
        print(f"{path}: stale {stale}")
        assert not stale


def test_terminals_cover_every_npn13g2():
    """The transient benches save the collector and emitter of every npn13G2, and nothing else."""
    text = (ROOT / "benches/terminals.sp").read_text().lower()
    saved = {word for line in text.splitlines() if line.startswith("set terminals") for word in line.split()}
    saved -= {"set", "terminals", "=", "(", ")", "$terminals"}
    needed = {net for pair in npn_terminals() for net in pair} - {"0"}
    print(f"{len(needed)} terminal nets needed, {len(saved)} saved")
    assert sorted(needed - saved) == []
    assert sorted(saved - needed) == []
