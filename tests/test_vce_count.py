# Every npn13G2 of the netlist in the Vce check

from conftest import ROOT, kit_root, npn_terminals

from komra.transient import read_npn_terminals

BLOCKS = ["komra_core", "komra_bias", "komra_output", "komra_cmfb", "komra"]


def test_pulse_listing_finds_every_npn13g2(ngspice):
    """The listing the pulse bench reads names as many npn13G2 as the sources hold, each with its nodes."""
    expected = len(npn_terminals())
    print(f"npn13G2 in the circuit sources: {expected}")
    library = kit_root() / "libs.tech/ngspice/models"
    cells = "\n".join((ROOT / "circuit" / f"{block}.sp").read_text() for block in BLOCKS)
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
    assert sorted(terminals.values()) == sorted(npn_terminals())
