"""Centre-tap feeds and emitter coils taken by the stability search from the netlists."""

import pytest

from bilkora import spice, stability

CORE = (spice.ROOT / "netlist" / "bilkora_core.spice").read_text()
CORE4 = (spice.ROOT / "netlist" / "bilkora4_core.spice").read_text()
EMITTER = (spice.ROOT / "netlist" / "emitter.spice").read_text()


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


# four-way core

def test_four_way_feeds():
    lines = stability.centre_tap_feeds(core="bilkora4_core", names=stability.FEEDS4).splitlines()
    assert lines[0] == "xfin1 vb1 ctin1 0 rsil w=6e-6 l=3e-6 b=0"
    assert lines[-1] == "xfb2 vb2 ctb2 0 rsil w=6e-6 l=3e-6 b=0"
    assert [line.split()[:3] for line in lines[1:4]] == [
        ["xfin2", "vb2", "ctin2"], ["xfdrv1", "vb1", "ctdrv1"], ["xfdrv2", "vb2", "ctdrv2"]]
    assert len(lines) == 8


def test_missing_four_way_feed_fails(tmp_path):
    text = "\n".join(line for line in CORE4.splitlines() if not line.startswith("xfdrv2 "))
    (tmp_path / "bilkora4_core.spice").write_text(text)
    with pytest.raises(ValueError, match="xfdrv2"):
        stability.centre_tap_feeds(tmp_path, "bilkora4_core", stability.FEEDS4)


def test_four_way_deck_takes_its_own_core():
    head = stability.deck_head("pre4")
    assert "/bilkora4_core.spice" in head and "xfb2 vb2 ctb2 0 rsil" in head
    assert "/bilkora_core.spice" not in head and "xfin vb " not in head
    assert "bilkora_core.spice" in stability.deck_head("pre")


def test_four_way_bias_join_follows_the_core():
    for line in stability.BIAS4.strip().splitlines():
        if line.startswith("r"):
            assert line in CORE4


# present emitter coils

@pytest.mark.parametrize("stage, inductance", [("pre4", 125e-12), ("pu4", 22.4e-12)])
def test_present_coil(stage, inductance):
    assert stability.present_inductance(stage) == pytest.approx(inductance, rel=1e-9)


def test_missing_pre4_coil_fails(tmp_path):
    start = EMITTER.index(".subckt emitter_pre4")
    text = EMITTER[:start] + EMITTER[start:].replace("xcoil tap gnd coil l=125p", "rcoil tap gnd 0.1", 1)
    (tmp_path / "emitter.spice").write_text(text)
    assert stability.present_inductance("pre", tmp_path) == pytest.approx(205e-12)
    with pytest.raises(ValueError, match="pre4"):
        stability.present_inductance("pre4", tmp_path)
