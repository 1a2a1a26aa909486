import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Inner nets of the dfe that the benches read, in the form of a label in the layout's top cell.
# The extracted block names no other inner net, so every other reference would fail there.
DFE_LABELS = {"fbp", "fbn", "xiirf/fp", "xiirf/fn"}

SOURCES = sorted([*ROOT.glob("benches/*.sp"), *ROOT.glob("benches/*.py"), *ROOT.glob("benches/measure/*.py"),
                  *ROOT.glob("model/*.py")])
INNER = re.compile(r"\bx\w*dfe\w*\.([a-z_][\w.]*)", re.IGNORECASE)


def inner_references(path):
    comment = "#" if path.suffix == ".py" else "*"
    found = set()
    for line in path.read_text().splitlines():
        if line.strip().startswith(comment):
            continue
        found |= {match.group(1).lower().rstrip(".").replace(".", "/") for match in INNER.finditer(line)}
    return found


def test_the_sources_are_found():
    names = {path.name for path in SOURCES}
    assert {"taps.sp", "dt_loop.sp", "dfe.sp", "power_up.sp", "lane_deck.py", "characterise.py"} <= names


@pytest.mark.parametrize("path", SOURCES, ids=lambda path: str(path.relative_to(ROOT)))
def test_benches_reach_inside_the_dfe_only_through_labelled_nets(path):
    assert inner_references(path) <= DFE_LABELS


def test_an_unlabelled_inner_net_is_found(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n* v(xdfe.xsume.e2) in a comment\n.nodeset v(xdfe.xsume.e1)=1 v(xdfe.fbp)=2\n"
                    "print v(xlane.xdfe.xiirf.fp)\n")
    assert inner_references(deck) == {"xsume/e1", "fbp", "xiirf/fp"}
