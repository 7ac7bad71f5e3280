"""The detector's layout script (layout/sspd.py): what it computes before DRC and LVS see it."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sspd_layout", ROOT / "layout" / "sspd.py")
sspd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sspd)

# the dummy's nets against the main sampler's: the dummy's switches take the other phase, and its
# hold loads (XMhdp, XMhdn) have their sources and drains on vss where XM1 and XM2 have the pair's
IMAGE = {"smp": "sdp", "smn": "sdn", "hp": "hdp", "hn": "hdn", "ref": "refb", "refb": "ref",
         "x1": "vss", "s1": "vss", "x2": "vss", "s2": "vss"}


@pytest.fixture(scope="module")
def planned():
    return sspd.plan()[1]


def centre(u):
    return u.x + u.width / 2


def test_every_device_drawn_at_its_size():
    devices = sspd.read_netlist()
    drawn = sspd.check_split(devices, sspd.make_units(devices))
    assert set(drawn) == set(devices)


def test_a_split_that_loses_width_fails():
    devices = sspd.read_netlist()
    split = dict(sspd.SPLIT, XM1=(2, 2.9, 1))
    with pytest.raises(ValueError, match="XM1"):
        sspd.check_split(devices, sspd.make_units(devices, split=split))


def test_sampler_halves_are_mirror_images(planned):
    axis = planned["axis"]
    row = planned["rows"][0]["units"]
    half = len(row) // 2
    left, right = row[:half], row[half:][::-1]
    assert len(left) == len(right)
    for lu, ru in zip(left, right):
        assert (lu.kind, lu.params) == (ru.kind, ru.params)
        assert ru.device == sspd.MIRROR.get(lu.device, lu.device)
        assert lu.mirror is False and ru.mirror is True
        assert centre(lu) + centre(ru) == pytest.approx(2 * axis, abs=1e-6)
        lpins = sorted((IMAGE.get(net, net), round(2 * axis - lu.place(x, y)[0], 3), round(lu.place(x, y)[1], 3))
                       for net, x, y, _ in lu.pins)
        rpins = sorted((net, *ru.place(x, y)) for net, x, y, _ in ru.pins)
        assert lpins == rpins


def test_tank_tracks_symmetric(planned):
    axis = planned["axis"]
    for net in ("vcop", "vcon"):
        track = next(t for t in planned["tracks"] if t["net"] == net)
        assert track["x0"] + track["x1"] == pytest.approx(2 * axis, abs=1e-6)
        # each stub has its image: equal lengths, and equal crossings of the other net's track
        stubs = sorted((s["x"], s["y0"], s["y1"]) for s in planned["stubs"] if s["net"] == net)
        assert len(stubs) == 2
        (xa, *ya), (xb, *yb) = stubs
        assert xa + xb == pytest.approx(2 * axis, abs=1e-6) and ya == yb


def test_hold_nodes_wired_alike(planned):
    def length(net):
        stubs = sum(abs(s["y1"] - s["y0"]) for s in planned["stubs"] if s["net"] == net)
        tracks = sum(t["x1"] - t["x0"] for t in planned["tracks"] if t["net"] == net)
        trunk = planned["trunks"][net]
        return round(stubs + tracks + trunk["y1"] - trunk["y0"], 3)

    for main, dummy in (("hp", "hdp"), ("hn", "hdn"), ("smp", "sdp"), ("smn", "sdn")):
        if main in planned["trunks"]:
            assert length(main) == length(dummy)
        else:
            assert sorted(t["x1"] - t["x0"] for t in planned["tracks"] if t["net"] == main) == \
                pytest.approx(sorted(t["x1"] - t["x0"] for t in planned["tracks"] if t["net"] == dummy))


@pytest.mark.parametrize("a, b", [("XM1", "XM2"), ("XMt1", "XMt2"), ("XMst1", "XMst2"), ("XMsd1", "XMsd2"),
                                  ("XMP1", "XMP2")])
def test_pairs_share_a_centroid(planned, a, b):
    units = [u for r in planned["rows"] for u in r["units"]]
    ca = [centre(u) for u in units if u.device == a]
    cb = [centre(u) for u in units if u.device == b]
    assert len(ca) == len(cb) >= 2
    assert sum(ca) / len(ca) == pytest.approx(sum(cb) / len(cb), abs=0.01)


def test_ports_labelled_once(planned):
    assert sspd.check_ports(planned["labels"])
    missing = [label for label in planned["labels"] if label[0] != "out"]
    with pytest.raises(ValueError, match="out"):
        sspd.check_ports(missing)


@pytest.mark.parametrize("a, b", [("XM1", "XM2"), ("XMt1", "XMt2"), ("XMst1", "XMst2"), ("XMsd1", "XMsd2"),
                                  ("XMP1", "XMP2")])
def test_pairs_end_in_dummies_on_a_rail(planned, a, b):
    row = next(r["units"] for r in planned["rows"] if any(u.device == a for u in r["units"]))
    row = sorted(row, key=lambda u: u.x)
    at = [n for n, u in enumerate(row) if u.device in (a, b)]
    first, last = row[min(at)], row[max(at)]
    for end in (row[min(at) - 1], row[max(at) + 1]):
        assert end.name == "dummy" and end.kind == first.kind == last.kind
        finger = sspd.um(first.params["w"]) / first.params["ng"]
        assert sspd.um(end.params["w"]) == pytest.approx(finger) and end.params["l"] == first.params["l"]
        assert len(set(end.nets.values())) == 1 and set(end.nets.values()) <= {"vss", "vdd"}
