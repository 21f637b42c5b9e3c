import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import bias  # noqa: E402
import estimate  # noqa: E402


def netlist_devices():
    devices = {}
    with open(os.path.join(ROOT, "netlist", "bias.spice")) as netlist:
        for line in netlist:
            if not line.startswith("x"):
                continue
            fields = line.split()
            params = dict(field.split("=", 1) for field in fields if "=" in field)
            model = [field for field in fields if "=" not in field][-1]
            devices[fields[0]] = (model, params)
    return devices


def micro(value):
    return float(value) * 1e6


def test_mos_sizes_match_the_netlist():
    devices = netlist_devices()
    for name, (device, width, length, fingers) in bias.MOS.items():
        model, params = devices[name]
        assert model == f"sg13_lv_{device}"
        assert micro(params["w"]) == pytest.approx(width)
        assert micro(params["l"]) == pytest.approx(length)
        assert int(params.get("ng", 1)) == fingers
    drawn_mos = {name for name, (model, _) in devices.items() if model.startswith("sg13_lv_")}
    assert drawn_mos == set(bias.MOS)


def test_passive_and_hbt_sizes_match_the_netlist():
    devices = netlist_devices()
    emitters = [params for model, params in devices.values() if model == "rsil"]
    assert len(emitters) == bias.REFERENCES
    for params in emitters:
        assert micro(params["w"]) == pytest.approx(bias.EMITTER_W)
        assert micro(params["l"]) == pytest.approx(bias.EMITTER_L)
        assert float(params["b"]) == 0
    (base,) = [params for model, params in devices.values() if model == "rppd"]
    assert (micro(base["w"]), micro(base["l"])) == pytest.approx((bias.BASE_W, bias.BASE_L))
    (bypass,) = [params for model, params in devices.values() if model == "cap_cmim"]
    assert (micro(bypass["w"]), micro(bypass["l"])) == pytest.approx((bias.BYPASS, bias.BYPASS))
    hbts = [params for model, params in devices.values() if model == "npn13G2"]
    assert len(hbts) == bias.REFERENCES + 1
    assert all(params["Nx"] == "1" for params in hbts)


def test_wiring_rows_are_drawn_wires():
    rows = bias.wiring()
    assert len({name for name, *_ in rows}) == len(rows)
    for name, layers, length, width in rows:
        assert length > 0 and width > 0, name
        assert set(layers) <= set(estimate.METALS), name
    for line in estimate.table(rows):
        assert line[4] > 0 and line[5] > 0


def test_mirror_emitter_path_stays_small_against_the_rsil():
    values = {name: resistance for name, _, _, _, _, resistance in estimate.table(bias.wiring())}
    hidden = values["emitter strap, each device"] + values["ground bus, outer device to the gnd port"]
    assert hidden < 0.05 * 2.19
