import math

import pytest

from abbuf import kit, netlist, ngspice, oppoint
from abbuf.oppoint import OperatingPoint, OppointError

ROOT = oppoint.ROOT
NMOS = "sg13_hv_nmos"
UT_27C_V = 1.380649e-23 * 300.15 / 1.602176634e-19


def device(name, drain, gate, source, group):
    pins = (("d", drain), ("g", gate), ("s", source), ("b", "VSS"))
    return netlist.Device(name, NMOS, pins, {"w": 1.0, "l": 10.0, "ng": 1, "m": 1}, group)


# a sink, a listed triode resistor, a device that switches off and a two-segment stack
DEVICES = (
    device("MA", "x", "bias", "VSS", "sink"),
    device("MR", "y", "bias", "VSS", "resistor"),
    device("MO", "z", "inp", "VSS", "pair"),
    device("MS_1", "OUT", "bias", "ms_1", "stack"),
    device("MS_2", "ms_1", "bias", "VSS", "stack"),
)

EXCEPTIONS = """
[[exception]]
devices = ["MR"]
label = "triode resistor"
reason = "a long NMOS held in triode by design"

[[exception]]
devices = ["MO"]
label = "pair off"
reason = "off at the levels where the other pair conducts"
off_below_a = 1e-9
"""


def point(margin_v, ids=20e-9, vdss=0.25):
    return OperatingPoint(ids, 0.8, vdss + margin_v, vdss)


@pytest.fixture
def exemptions(tmp_path):
    path = tmp_path / "oppoint.toml"
    path.write_text(EXCEPTIONS)
    return oppoint.load_exemptions(path, DEVICES)


def states(exemptions, **margins):
    points = {item.name: point(0.3) for item in DEVICES}
    points.update(margins)
    return {row.device: row for row in oppoint.assess(DEVICES, exemptions, "tt", 1.65, points)}


# margin rule

def test_margin_just_past_50_mv(exemptions):
    assert states(exemptions, MA=point(0.049))["MA"].misses
    assert states(exemptions, MA=point(0.051))["MA"].state == oppoint.SATURATED
    exact = OperatingPoint(20e-9, 0.8, 0.3, 0.25)
    assert exact.margin < 0.050
    assert states(exemptions, MA=exact)["MA"].state == oppoint.SATURATED


def test_listed_device_passes_with_its_reason(exemptions):
    row = states(exemptions, MR=point(-0.4))["MR"]
    assert not row.judged and not row.misses
    assert row.state == "triode resistor"
    assert exemptions["MR"].reason == "a long NMOS held in triode by design"


def test_off_exception_holds_only_below_its_current(exemptions):
    assert states(exemptions, MO=point(0.02, ids=0.5e-9))["MO"].state == "pair off"
    assert states(exemptions, MO=point(0.02, ids=-0.5e-9))["MO"].state == "pair off"
    assert states(exemptions, MO=point(0.02, ids=5e-9))["MO"].misses
    assert states(exemptions, MO=point(0.06, ids=5e-9))["MO"].state == oppoint.SATURATED


def test_stack_is_judged_at_its_drain_end(exemptions):
    rows = states(exemptions, MS_1=point(0.03), MS_2=point(-0.2))
    assert rows["MS_2"].state == oppoint.SEGMENT
    assert rows["MS_1"].misses
    rows = states(exemptions, MS_1=point(0.06), MS_2=point(-0.2))
    assert not any(row.misses for row in rows.values())


# stacks

def test_stack_is_found_from_its_pins():
    assert {name: [part.name for part in chain] for name, chain in oppoint.stacks(DEVICES).items()} == \
        {"MS": ["MS_1", "MS_2"]}
    apart = (device("MT_1", "OUT", "bias", "VSS", "stack"), device("MT_2", "mt_1", "bias", "VSS", "stack"))
    assert oppoint.stacks(apart) == {}
    swapped = (device("MT_2", "OUT", "bias", "mt_1", "stack"), device("MT_1", "mt_1", "bias", "VSS", "stack"))
    assert oppoint.stacks(swapped) == {}


def test_every_long_gate_of_the_cell_is_one_stack():
    listed = netlist.devices(netlist.load_sizes(oppoint.DEFAULT_SIZES))
    found = oppoint.stacks(listed)
    counts = {}
    for item in listed:
        base = item.name.rpartition("_")[0] or item.name
        counts[base] = counts.get(base, 0) + 1
    assert set(found) == {name for name, count in counts.items() if count > 1}
    drains = {row[0]: row[2] for row in netlist.TOPOLOGY}
    sources = {row[0]: row[4] for row in netlist.TOPOLOGY}
    for name, chain in found.items():
        assert chain[0].net("d") == drains[name]
        assert chain[-1].net("s") == sources[name]


# group summary

def test_group_summary_takes_the_smallest_margin_in_either_order():
    low = oppoint.Row("ff_85", 1.1, "MB", "sink", point(0.08), oppoint.SATURATED)
    high = oppoint.Row("tt", 2.2, "MA", "sink", point(0.12), oppoint.SATURATED)
    exempt = oppoint.Row("tt", 1.1, "MC", "sink", point(-0.3), "triode resistor")
    assert oppoint.smallest_margins([low, high, exempt])["sink"] is low
    assert oppoint.smallest_margins([exempt, high, low])["sink"] is low


# exceptions file

def test_exception_naming_an_unknown_device_fails(tmp_path):
    path = tmp_path / "oppoint.toml"
    path.write_text(EXCEPTIONS.replace('["MR"]', '["MR", "MQ"]'))
    with pytest.raises(OppointError, match="no device MQ"):
        oppoint.load_exemptions(path, DEVICES)


def test_exception_names_a_stack_by_its_own_name(tmp_path):
    path = tmp_path / "oppoint.toml"
    path.write_text(EXCEPTIONS.replace('["MR"]', '["MR", "MS"]'))
    assert set(oppoint.load_exemptions(path, DEVICES)) == {"MR", "MO", "MS_1", "MS_2"}


@pytest.mark.parametrize("change", [('label = "pair off"\n', ""), ("1e-9", '"1n"'), ("1e-9", "-1e-9"),
                                    ('["MO"]', '["MO", "MR"]'), ("devices", "device")])
def test_garbled_exceptions_fail(tmp_path, change):
    path = tmp_path / "oppoint.toml"
    path.write_text(EXCEPTIONS.replace(*change))
    with pytest.raises(OppointError):
        oppoint.load_exemptions(path, DEVICES)


def test_committed_exceptions_fit_the_cell():
    listed = netlist.devices(netlist.load_sizes(oppoint.DEFAULT_SIZES))
    exempt = oppoint.load_exemptions(oppoint.DEFAULT_EXCEPTIONS, listed)
    judged_groups = {"cascode_n", "cascode_p", "top_source", "bottom_sink", "output_p", "output_n", "ref_mirror",
                     "casp_source", "casp_diode", "class_ab_source", "ab_source_n", "ab_diode_p", "ab_diode_n"}
    assert not [item.name for item in listed if item.name in exempt and item.group in judged_groups]


# log

def log_text(**lines):
    text = {"out": "oppoint_out 1.65"}
    text.update({item.name: f"oppoint {item.name} 2.0E-08 0.8 0.4 0.25" for item in DEVICES})
    text.update(lines)
    return "\n".join(line for line in text.values() if line is not None) + "\n"


def names():
    return [item.name for item in DEVICES]


def test_log_reads_every_device():
    out, points = oppoint.parse_log(log_text(), names(), "test")
    assert out == 1.65
    assert points["MS_2"] == OperatingPoint(2e-8, 0.8, 0.4, 0.25)


@pytest.mark.parametrize("lines", [
    {"MA": "oppoint MA 2.0E-08 0.8 0.4"},
    {"MA": "oppoint MA 2.0E-08 0.8 nan 0.25"},
    {"MA": "oppoint MA 2.0E-08 0.8 1.2.3 0.25"},
    {"MA": None},
    {"out": None},
    {"out": "oppoint_out inf"},
    {"extra": "oppoint MZ 2.0E-08 0.8 0.4 0.25"},
    {"extra": "oppoint MA 2.0E-08 0.8 0.4 0.25"},
])
def test_garbled_log_fails(lines):
    with pytest.raises(OppointError):
        oppoint.parse_log(log_text(**lines), names(), "test")


def test_missing_log_fails(tmp_path):
    with pytest.raises(OppointError, match="no ngspice log"):
        oppoint.read_log(tmp_path / "oppoint.log", names())


# deck and command

def test_deck_probes_each_device():
    text = "\n".join(line for line in oppoint.deck(kit.corner("ff_85"), 2.2, DEVICES[3:4], "/x/lcdbuf.spice").splitlines()
                     if line.strip()) + "\n"
    assert text.startswith("* lcdbuf operating point at ff_85, INP = 2.2 V")
    assert "cornerMOShv.lib mos_ff\n.temp 85\n.include /x/lcdbuf.spice\n" in text
    assert "vdd vlcd 0 3.3\nvin inp 0 2.2\nxdut vlcd 0 inp out out lcdbuf\n" in text
    assert "let q[3] = @n.xdut.xms_1.nsg13_hv_nmos[vdss]\necho oppoint MS_1 $&q" in text


# corners

def test_corners_are_the_limits_file_s():
    corners = oppoint.load_corners(oppoint.DEFAULT_SPEC)
    assert corners == list(kit.corners())
    assert [corner.name for corner in oppoint.load_corners(oppoint.DEFAULT_SPEC, ["ff_85", "tt"])] == ["tt", "ff_85"]


def test_unknown_corner_fails():
    with pytest.raises(OppointError, match="unknown corner nokit; .*lcdbuf.limits.toml has tt, ss_m40"):
        oppoint.load_corners(oppoint.DEFAULT_SPEC, ["tt", "nokit"])


@pytest.mark.parametrize("spec_text, limits_text, message", [
    ('kind = "analog"\n', None, "no limits file named"),
    ('limits = "nokit.limits.toml"\n', None, "nokit.limits.toml does not exist"),
    ('limits = "nokit.limits.toml"\n', 'kind = "analog"\n', "nokit.limits.toml: no \\[\\[corner\\]\\] table"),
    ('limits = "nokit.limits.toml"\n', '[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n',
     "nokit.limits.toml: corner 1 lacks or garbles"),
], ids=["no_limits_key", "no_limits_file", "no_corner", "garbled_corner"])
def test_bad_limits_fail(tmp_path, spec_text, limits_text, message):
    (tmp_path / "nokit.toml").write_text(spec_text)
    if limits_text is not None:
        (tmp_path / "nokit.limits.toml").write_text(limits_text)
    with pytest.raises(OppointError, match=message):
        oppoint.load_corners(tmp_path / "nokit.toml")


# one corner and level of the cell through ngspice

def test_each_run_keeps_a_folder_of_its_own(tmp_path):
    listed = netlist.devices(netlist.load_sizes(oppoint.DEFAULT_SIZES))
    exempt = oppoint.load_exemptions(oppoint.DEFAULT_EXCEPTIONS, listed)
    rows = oppoint.run(listed, exempt, [kit.corner("tt")], [1.1, 2.2], oppoint.DEFAULT_NETLIST, run_root=tmp_path)
    assert len(rows) == 2 * len(listed)
    assert {(row.corner, row.level) for row in rows} == {("tt", 1.1), ("tt", 2.2)}
    folders = sorted(tmp_path.iterdir())
    assert [folder.name.split("-")[0] for folder in folders] == ["tt_1.1", "tt_2.2"]
    for folder in folders:
        assert {path.name for path in folder.iterdir()} == {".spiceinit", "oppoint.sp", "oppoint.log"}


def test_failed_run_fails(tmp_path):
    listed = netlist.devices(netlist.load_sizes(oppoint.DEFAULT_SIZES))
    with pytest.raises(OppointError, match="oppoint.sp: ngspice exited with 1"):
        oppoint.simulate(kit.corner("tt"), 1.65, listed, tmp_path / "nokit.spice", netlist.CELL, tmp_path)


@pytest.fixture
def cell_files(tmp_path):
    sizes = netlist.load_sizes(oppoint.DEFAULT_SIZES)
    netlist_path = tmp_path / "lcdbuf.spice"
    netlist_path.write_text(netlist.render(sizes))
    return netlist_path, tmp_path / "doc" / "lcdbuf-oppoint.md"


def output_device():
    listed = netlist.devices(netlist.load_sizes(oppoint.DEFAULT_SIZES))
    return next(item for item in listed if item.group == "output_n").name


def fake_run(margin_v):
    def run(devices, exemptions, corners, levels, netlist_path, **options):
        points = {item.name: point(0.3) for item in devices}
        points[output_device()] = point(margin_v)
        return [row for corner in corners for level in levels
                for row in oppoint.assess(devices, exemptions, corner.name, level, points)]
    return run


def test_command_writes_the_report_and_fails_on_a_miss(monkeypatch, cell_files, capsys):
    netlist_path, out = cell_files
    monkeypatch.setattr(oppoint, "run", fake_run(0.049))
    assert oppoint.main(["--netlist", str(netlist_path), "--out", str(out), "--corner", "tt"]) == 1
    text = out.read_text()
    assert text.splitlines()[0].startswith(f"<!-- generated by python -m abbuf.oppoint --netlist {netlist_path}")
    assert f"from {netlist_path} on " in text.splitlines()[0]
    for heading in ("## Smallest margin per group", "## Exceptions", "## Every device and point"):
        assert heading in text
    name = output_device()
    assert f"| output_n | {name} | tt | 1.1 | 49.0 |" in text
    assert f"| tt | 2.2 | {name} | output_n |" in text and "| 49.0 | MISSES 50 mV |" in text
    assert f"{name} tt 1.65 V 49.0 mV" in capsys.readouterr().err

    monkeypatch.setattr(oppoint, "run", fake_run(0.051))
    assert oppoint.main(["--netlist", str(netlist_path), "--out", str(out), "--corner", "tt"]) == 0


def test_command_fails_on_a_stale_netlist_or_unknown_corner(cell_files):
    netlist_path, out = cell_files
    assert oppoint.main(["--netlist", str(netlist_path), "--out", str(out), "--corner", "tt_99"]) == 2
    netlist_path.write_text(netlist_path.read_text().replace("XMCNA ", "XMCNX "))
    assert oppoint.main(["--netlist", str(netlist_path), "--out", str(out)]) == 2
    assert not out.exists()


# V_DSAT against hand values

SWEEP = """* vdss of one sg13_hv_nmos, W = 1 um, L = 10 um, VDS = 1 V, tt
{models}
vgs g 0 0.5
vds d 0 1
XM1 d g 0 0 sg13_hv_nmos w=1u l=10u ng=1 m=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save @n.xm1.nsg13_hv_nmos[ids] @n.xm1.nsg13_hv_nmos[gm] @n.xm1.nsg13_hv_nmos[vdss]
dc vgs 0.2 1.5 0.005
let ids = @n.xm1.nsg13_hv_nmos[ids]
let gm = @n.xm1.nsg13_hv_nmos[gm]
let vdss = @n.xm1.nsg13_hv_nmos[vdss]
wrdata vdss.dat ids gm vdss
.endc
.end
"""


def test_vdsat_matches_hand_values():
    run = ngspice.run(SWEEP.format(models="\n".join(kit.model_lines(kit.corner("tt")))), name="vdsat",
                      folder=ngspice.run_folder("vdsat", oppoint.RUN_ROOT / "tests"))
    lines = (run.folder / "vdss.dat").read_text().split("\n")
    column = {name: index for index, name in enumerate(lines[0].split())}
    records = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    assert len(records) == 261
    sweep = [(record[column["ids"]], record[column["gm"]], record[column["vdss"]]) for record in records]
    assert all(ids > 0 and math.isfinite(vdss) for ids, _, vdss in sweep)
    gm_id = [gm / ids for ids, gm, _ in sweep]

    # slope factor from the peak gm/ID of deep weak inversion, n = 1 / (U_T (gm/ID)max)
    slope = 1 / (UT_27C_V * max(gm_id))
    assert 1.25 <= slope <= 1.5

    strong = min(range(len(sweep)), key=lambda index: abs(gm_id[index] - 5))
    weak = min(range(len(sweep)), key=lambda index: abs(gm_id[index] - 25))
    assert gm_id[strong] == pytest.approx(5, abs=0.2)
    assert gm_id[weak] == pytest.approx(25, abs=0.5)
    strong_hand = 2 / (slope * gm_id[strong])
    weak_hand = 4 * UT_27C_V
    print(f"n = {slope:.3f}; gm/ID {gm_id[strong]:.2f}: vdss {sweep[strong][2]:.4f} V, hand {strong_hand:.4f} V; "
          f"gm/ID {gm_id[weak]:.2f}: vdss {sweep[weak][2]:.4f} V, hand {weak_hand:.4f} V")
    assert sweep[strong][2] == pytest.approx(strong_hand, rel=0.2)
    assert sweep[weak][2] == pytest.approx(weak_hand, rel=0.2)
