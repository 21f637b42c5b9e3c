"""Centre-tap feeds taken by the stability search from the core netlist."""

import pytest

from bilkora import spice, stability

CORE = (spice.ROOT / "netlist" / "bilkora_core.spice").read_text()


def test_feeds_follow_the_core_netlist():
    lines = stability.centre_tap_feeds().splitlines()
    assert [line.split()[0] for line in lines] == list(stability.FEEDS)
    for line in lines:
        assert line in CORE.replace(" gnd ", " 0 ")
        assert "gnd" not in line.split()


def test_continued_feed_line_is_joined(tmp_path):
    text = CORE.replace("xfb vb ctb gnd rsil w=6e-6", "xfb vb ctb gnd rsil\n+ w=6e-6")
    (tmp_path / "bilkora_core.spice").write_text(text)
    assert stability.centre_tap_feeds(tmp_path).splitlines()[3].split()[:5] == ["xfb", "vb", "ctb", "0", "rsil"]
    assert "w=6e-6" in stability.centre_tap_feeds(tmp_path).splitlines()[3]


@pytest.mark.parametrize("edit", [
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("xfa ")),
    lambda text: text.replace("xfdrv vb ctdrv", "xfdrv vb ctdrv gnd rsil w=6e-6 l=3e-6 b=0\nxfdrv vb ctdrv", 1),
])
def test_missing_or_doubled_feed_fails(tmp_path, edit):
    (tmp_path / "bilkora_core.spice").write_text(edit(CORE))
    with pytest.raises(ValueError):
        stability.centre_tap_feeds(tmp_path)
