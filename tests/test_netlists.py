import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"
BLOCKS = ["bootstrap", "cdac", "comparator", "vcm_gen", "phase_gen", "vref_decap"]
MOS = re.compile(r"\bsg13_lv_[np]mos\b", re.I)


def cards(path):
    """Netlist cards with continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", path.read_text())
    return [line.split(";")[0].strip() for line in text.split("\n") if line.strip() and not line.lstrip().startswith("*")]


@pytest.mark.parametrize("block", BLOCKS)
def test_every_mos_has_junction_areas(block):
    for card in cards(SPICE / f"{block}.spice"):
        if MOS.search(card):
            for key in ("as", "ad", "ps", "pd"):
                assert re.search(rf"\b{key}\s*=", card, re.I), f"{block}: no {key} on '{card}'"


@pytest.mark.parametrize("block", BLOCKS)
def test_no_ideal_element_inside_a_block(block):
    for card in cards(SPICE / f"{block}.spice"):
        assert not re.match(r"[vibefghlsw]", card, re.I) or card.startswith("."), f"{block}: ideal element '{card}'"


def own_subcircuits():
    names = set()
    for path in SPICE.glob("*.spice"):
        names |= {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text())}
    return names


def test_no_multiplier_on_own_subcircuits():
    own = own_subcircuits()
    for path in SPICE.glob("*.spice"):
        for card in cards(path):
            words = card.split()
            if card[0] in "xX":
                model = next((word for word in reversed(words) if "=" not in word), "").lower()
                if model in own:
                    assert not re.search(r"\bm\s*=", card, re.I), f"{path.name}: m= on '{card}'"


def test_top_level_uses_every_block():
    text = (SPICE / "sar_adc.spice").read_text().lower()
    for block in BLOCKS:
        assert re.search(rf"\s{block}\s*$", text, re.M), f"sar_adc does not instantiate {block}"
