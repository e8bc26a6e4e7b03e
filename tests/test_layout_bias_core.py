import importlib.util
import re
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("bias_core_layout", ROOT / "layout" / "bias_core.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def schematic():
    """Each instance of ip/bias_core.spice as its nets, model and parameters."""
    devices = {}
    for line in (ROOT / "ip" / "bias_core.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = {"nets": nets[:-1], "model": nets[-1], "params": params}
    return devices


SOURCE_NAMES = {"A": "xm3", "B": "xm4", "C": "xmpv", "E": "xmcmi", "F": "xmcmq", "I": "xmmixi", "Q": "xmmixq",
                "R": "xmref"}


def test_drawn_rows_pass_their_checks():
    print(f"K row {layout.K_ROW}, sources {layout.SOURCE_ROW}")
    layout.check_row(layout.K_ROW, layout.K_COUNTS)
    layout.check_row(layout.SOURCE_ROW, layout.SOURCE_COUNTS, layout.SOURCE_PARTNERS)
    inner = layout.K_ROW[1:-1]
    assert layout.centroid(inner, "A") == pytest.approx(2.0)
    assert layout.centroid(inner, "B") == pytest.approx(2.0)


@pytest.mark.parametrize("order", ["DBBBABD", "DBABBBD", "DBBABD", "DBBAABBD", "BBABB", "DBBDABBD", "DBBCBBD", "D",
                                   ""])
def test_wrong_k_rows_are_refused(order):
    with pytest.raises(ValueError):
        layout.check_row(order, layout.K_COUNTS)


@pytest.mark.parametrize("order", ["DIRQEBACFQRID", "DRIQEABCFQRID", "DIRQEACBFQRID", "DIRQEABFCQRID",
                                   "DIRQEABCFQRIID", "DIRQEABCFQR"])
def test_wrong_source_rows_are_refused(order):
    with pytest.raises(ValueError):
        layout.check_row(order, layout.SOURCE_COUNTS, layout.SOURCE_PARTNERS)


def test_swapped_partners_still_face_each_other():
    layout.check_row("DIRQFCBAEQRID", layout.SOURCE_COUNTS, layout.SOURCE_PARTNERS)


def test_k_nets_match_the_schematic():
    devices = schematic()
    assert devices["xm1"]["nets"][:3] == ["vn", "vn", "vss"]
    assert tuple(devices["xm1"]["nets"][:3]) == layout.K_NETS["A"]
    assert tuple(devices["xm2"]["nets"][:3]) == layout.K_NETS["B"]
    assert int(devices["xm2"]["params"].get("m", 1)) == layout.K_COUNTS["B"]
    assert int(devices["xm1"]["params"].get("m", 1)) == layout.K_COUNTS["A"]


def test_sources_match_the_schematic():
    devices = schematic()
    for letter, name in SOURCE_NAMES.items():
        drain, gate, source, body = devices[name]["nets"]
        print(f"{letter} {name}: drain {drain}, m={devices[name]['params'].get('m', 1)}")
        assert (drain, gate, source, body) == (layout.SOURCE_DRAINS[letter], "vp", "vdd", "vdd")
        assert int(devices[name]["params"].get("m", 1)) == layout.SOURCE_COUNTS[letter]


def test_loose_devices_match_the_schematic():
    devices = schematic()
    for name, nets in layout.LOOSE.items():
        assert tuple(devices[name]["nets"][:3]) == nets, name


def test_device_sizes_match_the_schematic():
    devices = schematic()
    kinds = {"xm1": "k_unit", "xm2": "k_unit", "xrs": "rs", "xrv": "rv"}
    kinds |= {name: "source" for name in SOURCE_NAMES.values()}
    kinds |= {name: name for name in layout.LOOSE}
    for name, kind in kinds.items():
        pcell, params = layout.DEVICES[kind]
        wanted = devices[name]["params"]
        assert devices[name]["model"].endswith(pcell), name
        for key in ("w", "l", "ng", "b"):
            if key in params:
                assert str(params[key]) == wanted.get(key, "1"), f"{name} {key}"
    assert layout.RS_LENGTH == pytest.approx(26.0)
    assert layout.RV_LENGTH == pytest.approx(169.0)


def test_schematic_reader_finds_every_device():
    assert len(schematic()) == 19


def test_every_channel_net_has_one_track():
    for tracks in (layout.UPPER, layout.LOWER):
        assert len(tracks) == len(set(tracks))
    assert set(layout.RISERS) <= set(layout.UPPER) & set(layout.LOWER)
    for channel, names in layout.LABELS.items():
        assert set(names) <= set(layout.UPPER if channel == "upper" else layout.LOWER)
    labelled = set(layout.LABELS["upper"]) | set(layout.LABELS["lower"])
    assert {"vn", "vp", "g", "x", "s", "iref", "imix_i", "imix_q", "icm_i", "icm_q", "vcas"} <= labelled


def test_origins_are_centred_and_spaced():
    edges = layout.origins([2.0, 3.0, 2.0], 0.5)
    assert edges == [pytest.approx(-4.0), pytest.approx(-1.5), pytest.approx(2.0)]
    assert layout.origins([1.0, 1.0], 1.0, start=5.0) == [pytest.approx(5.0), pytest.approx(7.0)]


def synthetic_mos():
    """Two fingers of 0.5 um between three strips, 2 um wide."""
    cell = gdstk.Cell("synthetic")
    cell.add(gdstk.rectangle((0, 0), (2.0, 2.0), layer=1))
    for x in (0.07, 0.92, 1.77):
        cell.add(gdstk.rectangle((x, 0), (x + 0.16, 2.0), layer=8))
    for x in (0.4, 1.25):
        cell.add(gdstk.rectangle((x, -0.18), (x + 0.35, 2.18), layer=5))
    return cell


def test_shape_reads_strips_and_fingers():
    shape = layout.Shape(synthetic_mos())
    assert [strip[0] for strip in shape.strips] == pytest.approx([0.15, 1.0, 1.85])
    assert shape.fingers == pytest.approx([0.575, 1.425])
    assert (shape.poly_bottom, shape.poly_top) == (pytest.approx(-0.18), pytest.approx(2.18))
    assert shape.width == pytest.approx(2.0)


def test_shape_refuses_a_cell_without_active():
    cell = gdstk.Cell("empty")
    cell.add(gdstk.rectangle((0, 0), (0.16, 1.0), layer=8))
    with pytest.raises(ValueError):
        layout.Shape(cell)


def test_strip_nets_alternate_and_mirror():
    shape = layout.Shape(synthetic_mos())
    assert layout.strip_nets(shape, "d", "s", False) == ["s", "d", "s"]
    shape.strips = shape.strips[:2]
    assert layout.strip_nets(shape, "d", "s", False) == ["s", "d"]
    assert layout.strip_nets(shape, "d", "s", True) == ["d", "s"]


def test_gate_stub_keeps_clear_of_the_strip_stubs():
    shape = layout.Shape(synthetic_mos())
    assert layout.gate_stub_x(10.0, shape, [], False) == pytest.approx(10.575)
    assert layout.gate_stub_x(10.0, shape, [], True) == pytest.approx(11.425)

    # strips 0.51 apart leave no finger clear, so the stub goes beside the device
    shape.strips = [(0.15, 0, 1), (0.66, 0, 1)]
    shape.fingers = [0.405]
    assert layout.gate_stub_x(0.0, shape, [0.15, 0.66], False) == pytest.approx(0.66 + layout.CLEAR)
    with pytest.raises(ValueError):
        layout.gate_stub_x(0.0, shape, [0.15, 0.66, 1.11, -0.3], False)


def test_fault_patches_touch_only_the_bias_core():
    for name in ("startup_fault.patch", "bias_core_k_unit.patch"):
        text = (ROOT / "tests" / "faults" / name).read_text()
        assert text.startswith("This patch is a deliberate test bug")
        files = re.findall(r"^\+\+\+ b/(\S+)", text, flags=re.M)
        print(f"{name}: {files}")
        assert files and set(files) <= {"ip/bias_core.spice", "layout/bias_core.py"}
    startup = (ROOT / "tests" / "faults" / "startup_fault.patch").read_text()
    assert re.findall(r"^\+\+\+ b/(\S+)", startup, flags=re.M) == ["ip/bias_core.spice", "layout/bias_core.py"]
