# Every npn13G2 of the netlist in the Vce check

import pathlib
import re

from conftest import kit_root

from komra.transient import read_npn_terminals

CIRCUIT = pathlib.Path(__file__).resolve().parent.parent / "circuit"
BLOCKS = ["komra_core", "komra_bias", "komra_output", "komra_cmfb", "komra"]


def count_in_sources(top="komra"):
    """Return the number of npn13G2 below top, read from the hand-written subcircuits."""
    devices, children = {}, {}
    for block in BLOCKS:
        body = (CIRCUIT / f"{block}.sp").read_text().lower()
        inside = re.search(rf"(?ms)^\.subckt {block}\b.*?^\.ends", body)
        assert inside, f"{block}.sp has no subcircuit {block}"
        instances = [line.split(";")[0].split() for line in inside.group(0).splitlines() if line.startswith("x")]
        devices[block] = sum(1 for words in instances if "npn13g2" in words)
        children[block] = [words for words in instances if words[-1] in BLOCKS or any(w in BLOCKS for w in words)]

    # Add the devices of each child instance
    def total(block):
        count = devices[block]
        for words in children[block]:
            child = next(word for word in words if word in BLOCKS)
            count += total(child)
        return count

    return total(top)


def test_pulse_listing_finds_every_npn13g2(ngspice):
    """The listing the pulse bench reads names as many npn13G2 as the sources hold, each with its nodes."""
    expected = count_in_sources()
    print(f"npn13G2 in the circuit sources: {expected}")
    library = kit_root() / "libs.tech/ngspice/models"
    cells = "\n".join((CIRCUIT / f"{block}.sp").read_text() for block in BLOCKS)
    deck = f"""KOMRA npn13G2 count
.lib {library}/cornerHBT.lib hbt_typ
.lib {library}/cornerRES.lib res_typ
.lib {library}/cornerCAP.lib cap_typ
.lib {library}/cornerMOShv.lib mos_tt
{cells}
VCC vcc 0 2.5
VCMI vcmi 0 2.0
IREF vcc iref 200u
VHG hg 0 2.5
RSP vcmi inp 50
RSN vcmi inn 50
RLP outp 0 1k
RLN outn 0 1k
XDUT inp inn outp outn hg vcmi iref vcc 0 komra
.control
set num_threads=1
listing expand > listing.txt
op
.endc
.end
"""
    folder = ngspice(deck, kit=True)
    terminals = read_npn_terminals(folder / "listing.txt")
    print(f"npn13G2 in the listing: {len(terminals)}")
    assert len(terminals) == expected
    assert all(collector and emitter for collector, emitter in terminals.values())
