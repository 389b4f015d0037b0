import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from abbuf import layout, lcdbias, lcdbias_layout, ringcheck

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests/cases"))

import ring_cases  # noqa: E402

MAGIC_RC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

# lcdbuf's outline and port labels as its .mag holds them, in 5 nm units
STANDIN = """magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -124 -124 17452 28158
<< metal4 >>
rect 2224 26000 2264 28034
rect 4096 26000 4136 28034
rect 5540 26000 5580 28034
rect 5640 26000 5680 28034
rect 7234 26000 7634 28034
<< labels >>
rlabel metal4 2224 27634 2264 28034 0 VLCD
port 1 nsew power bidirectional
rlabel metal4 4096 27634 4136 28034 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 5640 27634 5680 28034 0 INP
port 3 nsew signal input
rlabel metal4 5540 27634 5580 28034 0 INN
port 4 nsew signal input
rlabel metal4 7234 27634 7634 28034 0 OUT
port 5 nsew signal output
<< end >>
"""


@pytest.fixture
def mag_dir(tmp_path):
    folder = tmp_path / "mag"
    folder.mkdir()
    (folder / "lcdbuf.mag").write_text(STANDIN)
    return folder


@pytest.fixture
def sizes():
    return lcdbias.load_sizes()


def script_for(sizes, mag_dir):
    return lcdbias_layout.tcl(lcdbias_layout.plan(sizes, lcdbias_layout.read_buffer(mag_dir / "lcdbuf.mag")))


def test_standin_reads_as_lcdbuf(mag_dir):
    buffer = lcdbias_layout.read_buffer(mag_dir / "lcdbuf.mag")
    assert buffer.bbox == (-620, -620, 87260, 140790)
    assert buffer.pins["OUT"] == (36170, 138170, 38170, 140170)


def test_subcell_boxes_count_in_the_outline(tmp_path):
    path = tmp_path / "lcdbuf.mag"
    path.write_text(STANDIN.replace("<< labels >>", "use sg13_hv_nmos_X  M1\ntimestamp 0\n"
                                    "transform -1 0 30000 0 1 0\nbox -100 -200 100 200\n<< labels >>"))
    assert lcdbias_layout.read_buffer(path).bbox == (-620, -1000, 150500, 140790)


def test_every_schematic_device_is_placed_exactly_once(sizes, mag_dir):
    script = script_for(sizes, mag_dir)
    placed = re.findall(r"^device (\S+) (\S+) ", script, re.M)
    names = [name for name, _ in placed]
    expected = [segment[0] for segment in lcdbias.ladder(sizes)] + [device.name for device in lcdbias.devices(sizes)]
    assert sorted(names) == sorted(expected)
    assert len(set(names)) == len(names)
    models = dict(placed)
    assert {models[segment[0]] for segment in lcdbias.ladder(sizes)} == {"rppd"}
    assert re.search(r"^device XRU1_1 rppd \S+ \S+ w 0.5 l 73 m 1 nx 1 guard 0 bar 0 ", script, re.M)


def test_ladder_runs_in_schematic_order_joined_end_to_end(sizes, mag_dir):
    plan = lcdbias_layout.plan(sizes, lcdbias_layout.read_buffer(mag_dir / "lcdbuf.mag"))
    ladder = plan.ladder
    segments = lcdbias.ladder(sizes)
    assert [bar.name for bar in ladder.bars] == [segment[0] for segment in segments]
    assert all(left.x < right.x for left, right in zip(ladder.bars, ladder.bars[1:]))
    for bar, (_, upper, lower, _, _) in zip(ladder.bars, segments):
        assert {bar.bottom_net, bar.top_net} == {upper, lower}
    assert [net for net, _ in ladder.straps] == [segment[1] for segment in segments[:-1]]
    assert ladder.bars[0].bottom_net == "VSS"
    assert set(ladder.drops) == {"VLCD", "VSS", "tap_13", "tap_12", "tap_23"}
    assert ladder.drops["VSS"][0] < ladder.drops["tap_13"][0] < ladder.drops["tap_12"][0] \
        < ladder.drops["tap_23"][0] < ladder.drops["VLCD"][0]


def test_sizes_move_the_ladder(sizes, mag_dir):
    buffer = lcdbias_layout.read_buffer(mag_dir / "lcdbuf.mag")
    short = dict(sizes, ladder=dict(sizes["ladder"], l=40.0, segments=4))
    before, after = lcdbias_layout.plan(sizes, buffer), lcdbias_layout.plan(short, buffer)
    assert len(after.ladder.bars) == 24
    assert after.ladder.height == before.ladder.height - 33000
    assert after.bbox[2] < before.bbox[2]


def test_ports_are_labelled_in_order_on_metal4(sizes, mag_dir):
    script = script_for(sizes, mag_dir)
    for number, port in enumerate(lcdbias.PORTS, start=1):
        assert re.search(rf"label {port} c metal4\nselect area label\nport make {number}\n", script)


def test_script_places_two_lcdbuf_and_refuses_one_that_is_missing(sizes, mag_dir):
    script = script_for(sizes, mag_dir)
    assert len(re.findall(r"^getcell lcdbuf child ", script, re.M)) == 2
    assert "identify XBUF1" in script and "identify XBUF2" in script
    assert "if {![file exists lcdbuf.mag]}" in script
    assert "writeall force {*}$written" in script


def test_command_refuses_a_missing_lcdbuf_mag(tmp_path, capsys):
    out = tmp_path / "lcdbias.tcl"
    assert lcdbias_layout.main(["--mag-dir", str(tmp_path / "empty"), "--out", str(out)]) == 1
    assert "lcdbuf.mag does not exist" in capsys.readouterr().err
    assert not out.exists()


def test_command_refuses_an_odd_segment_count(tmp_path, mag_dir, capsys):
    odd = tmp_path / "odd.toml"
    odd.write_text((ROOT / "sizing/lcdbias.sizes.toml").read_text().replace("segments = 8", "segments = 3"))
    out = tmp_path / "lcdbias.tcl"
    assert lcdbias_layout.main(["--sizes", str(odd), "--mag-dir", str(mag_dir), "--out", str(out)]) == 1
    assert "ladder.segments = 3 is odd" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("widths, spaces", [
    ((200, 200, 200), [220, 220]),
    ((200, 390, 200), [220, 220]),
    ((200, 395, 200), [240, 240]),
    ((3000, 200), [240]),
    ((200, 3000), [240]),
    ((1000, 3000, 3000), [240, 240]),
])
def test_lanes_beside_a_line_wider_than_0_39_um_keep_0_24_um(widths, spaces):
    lanes = [lcdbias_layout.Lane(f"n{index}", width) for index, width in enumerate(widths)]
    top = lcdbias_layout.stack(lanes, 1000)
    edges = [(lane.y - lane.width // 2, lane.y - lane.width // 2 + lane.width) for lane in lanes]
    assert edges[0][0] == 1000 and edges[-1][1] == top
    assert [above[0] - below[1] for below, above in zip(edges, edges[1:])] == spaces


def test_no_metal3_lane_of_the_plan_runs_closer_than_m3e_beside_a_wide_one(sizes, mag_dir):
    top_plan = lcdbias_layout.plan(sizes, lcdbias_layout.read_buffer(mag_dir / "lcdbuf.mag"))
    lanes = top_plan.low_lanes + top_plan.main_lanes
    wide_pairs = 0
    for index, first in enumerate(lanes):
        for second in lanes[index + 1:]:
            run = min(first.right, second.right) - max(first.left, second.left)
            below, above = sorted((first, second), key=lambda lane: lane.y)
            space = (above.y - above.width // 2) - (below.y + below.width // 2)
            beside_wide = run > 1000 and max(first.width, second.width) > 390
            if beside_wide and space < 240:
                pytest.fail(f"{below.net} and {above.net} are {space} nm apart over {run} nm")
            wide_pairs += beside_wide and space < 1000
    assert wide_pairs >= 2


def test_touching_risers_fail():
    risers = [lcdbias_layout.Riser("a", 1000, 200, 0, 5000), lcdbias_layout.Riser("b", 1400, 200, 4000, 9000)]
    with pytest.raises(layout.LayoutError, match="would touch"):
        lcdbias_layout.check_risers(risers)
    risers[1].x = 1500
    lcdbias_layout.check_risers(risers)


def test_extblock_covers_each_rppd_bar_once():
    spec = importlib.util.spec_from_file_location("extblock", ROOT / "layout/extblock.py")
    extblock = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(extblock)
    gds = db.Layout()
    bar = gds.create_cell("rppd_bar")
    for spec_, box in (((5, 0), (0, 0, 500, 430)), ((5, 0), (0, 2430, 500, 2860)), ((128, 0), (0, 430, 500, 2430)),
                       ((14, 0), (-180, -180, 680, 3040)), ((28, 0), (-200, 430, 700, 2430))):
        bar.shapes(gds.layer(*spec_)).insert(db.Box(*box))
    poly = gds.create_cell("plain_poly")
    poly.shapes(gds.layer(5, 0)).insert(db.Box(0, 0, 500, 3000))
    assert extblock.add_extblock(gds) == {"rppd_bar": 1}
    assert extblock.add_extblock(gds) == {}
    blocks = [shape.box for shape in bar.shapes(gds.layer(111, 0)).each()]
    assert blocks == [db.Box(-180, -180, 680, 3040)]
    assert poly.shapes(gds.layer(111, 0)).is_empty()


@pytest.mark.parametrize("x, found", [(2.2, []), (6.0, ["resistor (6.000, -1.000)-(6.500, 2.500) um is in no "
                                                             "closed p+ tap ring"])])
def test_ringcheck_wants_every_resistor_body_in_a_closed_p_ring(tmp_path, x, found):
    case = ring_cases.Case()
    ring_cases.closed_nmos(case)
    case.box((128, 0), x, -1.0, x + 0.5, 2.5)
    findings, summary = ringcheck.check(case.save(tmp_path / "case.gds"), "ringcase")
    assert findings == found
    assert "1 resistor bodies" in summary


def test_magic_draws_the_bars_where_the_plan_expects(tmp_path, sizes, mag_dir):
    """The rppd generator's geometry as modelled here against what Magic draws, to the nanometre."""
    small = dict(sizes, ladder=dict(sizes["ladder"], l=10.0, segments=2))
    plan = lcdbias_layout.plan(small, lcdbias_layout.read_buffer(mag_dir / "lcdbuf.mag"))
    gds_path = tmp_path / "lcdbias.gds"
    script = lcdbias_layout.tcl(plan, mag_dir=str(mag_dir), gds_path=str(gds_path))
    (tmp_path / "lcdbias.tcl").write_text(script)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), "lcdbias.tcl"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert gds_path.stat().st_size > 0, result.stderr
    assert (mag_dir / "lcdbias.mag").stat().st_size > 0

    gds = db.Layout()
    gds.read(str(gds_path))
    top = gds.cell("lcdbias")
    ox, oy = plan.origins["XLADDER"]
    ladder = plan.ladder
    poly = db.Region(top.begin_shapes_rec(gds.layer(5, 0))) + db.Region(top.begin_shapes_rec(gds.layer(128, 0)))
    bars = sorted((box.left, box.bottom, box.right, box.top) for box in
                  (polygon.bbox() for polygon in poly.merged().each()) if box.height() > 10000)
    assert bars == [(ox + bar.x, oy + ladder.poly_bottom, ox + bar.x + ladder.width, oy + ladder.poly_top)
                    for bar in ladder.bars]
    metal2 = db.Region(top.begin_shapes_rec(gds.layer(10, 0)))
    for _, (x1, y1, x2, y2) in ladder.straps:
        assert (db.Region(db.Box(ox + x1, oy + y1, ox + x2, oy + y2)) - metal2).is_empty()
