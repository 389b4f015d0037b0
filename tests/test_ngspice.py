import re
import subprocess
from pathlib import Path

import pytest

from abbuf import kit, ngspice
from abbuf.ngspice import SimulationError

ROOT = kit.ROOT

DIVIDER = """* resistor divider, 2 V over 1 kOhm and 3 kOhm
v1 in 0 2
r1 in mid 1k
{lower}
.control
op
let vmid = v(mid)
print vmid
{extra}
.endc
.end
"""

# an hv NMOS loads only when PDK names the kit, because the osdi lines and this .lib go through $PDK
KIT_DEVICE = """* one hv NMOS from the kit named by PDK
.lib $PDK_ROOT/$PDK/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
vg g 0 1
vd d 0 1
xm d g 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
.control
op
let id_a = -i(vd)
print id_a
.endc
.end
"""


def divider(extra="", lower="r2 mid 0 3k"):
    return DIVIDER.format(extra=extra, lower=lower)


# a clean run

def test_divider_prints_its_figure_and_keeps_its_folder(tmp_path):
    folder = tmp_path / "divider"
    run = ngspice.run(divider(), name="divider", folder=folder, expect=("vmid",))
    assert run["vmid"] == pytest.approx(1.5, rel=1e-9)
    assert run.folder == folder and run.deck == folder / "divider.sp"
    assert run.deck.read_text() == divider()
    assert (folder / "divider.log").read_text() == run.log and "vmid = 1.5" in run.log

    init = (folder / ".spiceinit").read_text()
    assert init.startswith(kit.spiceinit().read_text().rstrip("\n"))
    assert init.splitlines()[-1] == "set num_threads=1"


def test_given_folder_is_emptied_first(tmp_path):
    folder = tmp_path / "divider"
    folder.mkdir()
    (folder / "stale.log").write_text("vmid = 9\n")
    ngspice.run(divider(), folder=folder)
    assert not (folder / "stale.log").exists()


def test_each_run_gets_a_new_folder_of_its_kind(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "RUN_ROOT", tmp_path)
    first = ngspice.run(divider(), kind="divider").folder
    second = ngspice.run(divider(), kind="divider").folder
    assert first != second and first.parent == second.parent == tmp_path / "divider"
    assert first.name.startswith("divider-")


def test_init_lines_and_files_go_beside_the_deck(tmp_path):
    run = ngspice.run(divider(lower=".include lower.spice"), folder=tmp_path / "run", init_lines=("* added line",),
                      files={"lower.spice": "r2 mid 0 1k\n"}, expect=("vmid",))
    assert run["vmid"] == pytest.approx(1.0, rel=1e-9)
    assert (tmp_path / "run" / ".spiceinit").read_text().endswith("set num_threads=1\n* added line\n")


# failures

def test_error_line_fails(tmp_path):
    with pytest.raises(SimulationError, match="Error: vmid not measured"):
        ngspice.run(divider('echo "Error: vmid not measured, a made-up refusal"'), folder=tmp_path / "run")
    assert (tmp_path / "run" / "deck.log").is_file()


def test_allowed_error_returns_the_run(tmp_path):
    run = ngspice.run(divider('echo "Error: vmid not measured, a made-up refusal"'), folder=tmp_path / "run",
                      allowed_errors=(r"vmid not measured",), expect=("vmid",))
    assert run["vmid"] == pytest.approx(1.5, rel=1e-9)
    with pytest.raises(SimulationError, match="made-up"):
        ngspice.run(divider('echo "Error: vmid not measured, a made-up refusal"'), folder=tmp_path / "run",
                    allowed_errors=(r"vnokit not measured",))


def test_missing_expected_figure_fails(tmp_path):
    with pytest.raises(SimulationError, match="printed no vnokit"):
        ngspice.run(divider(), folder=tmp_path / "run", expect=("vmid", "vnokit"))
    run = ngspice.run(divider(), folder=tmp_path / "run")
    with pytest.raises(SimulationError, match="printed no vnokit"):
        run["vnokit"]


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "1.5.2"])
def test_garbled_figure_fails(tmp_path, value):
    with pytest.raises(SimulationError, match="garbled figure"):
        ngspice.run(divider(f'echo "vgarbled = {value}"'), folder=tmp_path / "run")


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(SimulationError, match="exited with 3"):
        ngspice.run(divider("quit 3"), folder=tmp_path / "run")


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        ngspice.run(divider(), folder=tmp_path / "run")


def test_hung_ngspice_fails(monkeypatch, tmp_path):
    def hang(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"])

    monkeypatch.setattr(ngspice.subprocess, "run", hang)
    with pytest.raises(SimulationError, match="did not finish within 5 s"):
        ngspice.run(divider(), folder=tmp_path / "run", hang_seconds=5)


def test_missing_kit_fails_before_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="nokit"):
        ngspice.run(divider(), folder=tmp_path / "run")


# environment

def recording(seen, spoil=None):
    real = subprocess.run

    def run(command, **options):
        seen.append(options["env"])
        if spoil:
            options["env"] = options["env"] | spoil
        return real(command, **options)
    return run


def test_run_sets_the_kit_whatever_the_caller_set(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "sky130A")
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    seen = []
    monkeypatch.setattr(ngspice.subprocess, "run", recording(seen))
    run = ngspice.run(KIT_DEVICE, folder=tmp_path / "run", expect=("id_a",))
    assert run["id_a"] > 1e-6
    assert seen[0]["PDK"] == "ihp-sg13g2" and seen[0]["OMP_NUM_THREADS"] == "1"
    assert "SPICE_USERINIT_DIR" not in seen[0]


def test_kit_deck_fails_under_another_pdk(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice.subprocess, "run", recording([], spoil={"PDK": "sky130A"}))
    with pytest.raises(SimulationError):
        ngspice.run(KIT_DEVICE, folder=tmp_path / "run", expect=("id_a",))
    assert "sky130A/libs.tech/ngspice/osdi/psp103.osdi" in (tmp_path / "run" / "deck.log").read_text()


# templates

def test_template_renders_and_refuses_a_missing_value(tmp_path):
    template = tmp_path / "divider.sp.j2"
    template.write_text("* divider\nr1 in mid {{ r_ohm }}\n")
    assert ngspice.render(template, r_ohm="1k") == "* divider\nr1 in mid 1k\n"
    with pytest.raises(SimulationError, match="r_ohm"):
        ngspice.render(template)
    with pytest.raises(SimulationError, match="no deck template"):
        ngspice.render(tmp_path / "nokit.sp.j2")


def test_only_the_runner_starts_ngspice():
    starts = re.compile(r"""(subprocess\.(run|Popen|call|check_output|check_call)|os\.system)\(\s*\[?\s*["']ngspice""")
    found = []
    for folder in ("abbuf", "tests", "studies"):
        for path in (ROOT / folder).rglob("*.py"):
            # the runner itself, and this file's examples of the pattern
            if path in (ROOT / "abbuf" / "ngspice.py", Path(__file__).resolve()):
                continue
            text = path.read_text()
            found += [f"{path.relative_to(ROOT)}:{text[:match.start()].count(chr(10)) + 1}" for match in starts.finditer(text)]
    assert found == []


def test_the_start_pattern_sees_a_second_runner():
    starts = re.compile(r"""(subprocess\.(run|Popen|call|check_output|check_call)|os\.system)\(\s*\[?\s*["']ngspice""")
    assert starts.search('done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder)')
    assert starts.search("os.system('ngspice -b deck.sp')")
    assert not starts.search('subprocess.run(["magic", "-dnull"])')
