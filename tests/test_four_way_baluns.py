"""The four-way's baluns against the two-way's, each driven as the amplifier drives it."""

import numpy as np
import pytest

from bilkora import spice

# 57 to 64 GHz in 1 GHz steps
POINTS = 8


def load_lines(folder, balun, units):
    """Differential impedance at each power unit's collectors, every unit driven by 1 A in phase."""
    ports = " ".join(f"o{unit}p o{unit}n" for unit in units)
    sources = "\n".join(f"i{unit} o{unit}n o{unit}p dc 0 ac 1" for unit in units)
    names = " ".join(f"v(o{unit}p)-v(o{unit}n)" for unit in units)
    deck = f"""{balun} collector load
{spice.header("tt")}.include {spice.ROOT}/netlist/{balun}.spice
vcc vcc 0 dc 1.2
x1 {ports} vcc rfout 0 {balun}
rload rfout 0 50
{sources}
.control
ac lin {POINTS} 57e9 64e9
set wr_singlescale
wrdata load.txt {names}
.endc
.end
"""
    spice.run(deck, folder / balun, "load")
    data = np.loadtxt(folder / balun / "load.txt", ndmin=2)
    assert data.shape == (POINTS, 1 + 2 * len(units))
    return data[:, 1::2] + 1j * data[:, 2::2]


def test_each_power_unit_sees_the_two_way_load_line(tmp_path):
    two = load_lines(tmp_path, "balun", ("a", "b"))
    four = load_lines(tmp_path, "balun4", ("a1", "b1", "a2", "b2"))
    for unit in range(4):
        assert np.allclose(four[:, unit], two[:, 0], rtol=0.01), (four[:, unit], two[:, 0])
    # a load line near 20 ohm with a small reactance, so the comparison is not of two zeros
    assert 10 < abs(two[3, 0]) < 60


def input_power_split(folder, balun, secondaries):
    """Power into 50 ohm of rfin from each secondary's pre-driver load, here 100 ohm each side."""
    loads = "\n".join(f"r{name}p {name}p {name}c 50\nr{name}n {name}n {name}c 50\nv{name} {name}c 0 dc 0"
                      for name in secondaries)
    ports = " ".join(f"{name}p {name}n {name}ct" for name in secondaries)
    taps = "\n".join(f"r{name}ct {name}ct 0 5" for name in secondaries)
    deck = f"""{balun} split
{spice.header("tt")}.include {spice.ROOT}/netlist/{balun}.spice
vsource source 0 dc 0 ac 1
rsource source rfin 50
x1 rfin {ports} 0 {balun}
{loads}
{taps}
.control
ac lin 1 60e9 60e9
set wr_singlescale
wrdata split.txt {" ".join(f"v({name}p)-v({name}n)" for name in secondaries)}
.endc
.end
"""
    spice.run(deck, folder / balun, "split")
    data = np.loadtxt(folder / balun / "split.txt", ndmin=2)
    return np.abs(data[0, 1::2] + 1j * data[0, 2::2]) ** 2 / 100 / 2


def test_input_balun_splits_in_two(tmp_path):
    four = input_power_split(tmp_path, "inbalun4", ("a", "b"))
    assert four[0] == pytest.approx(four[1], rel=1e-6)
    two = input_power_split(tmp_path, "inbalun", ("s",))
    # each secondary of the four-way gets about half the two-way's one
    assert 0.3 < four[0] / two[0] < 0.7
