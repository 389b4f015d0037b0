"""Renders the lcdbuf testbenches from templates/bench/*.sp.j2 into plain ngspice decks under benches/.

Every template is rendered with StrictUndefined, so a name that the context lacks stops the run instead of leaving a
hole in a deck. A deck loads the kit's typical models and the schematic by itself, so it also runs alone from benches/.
signoff drops both and supplies its own, along with vdd, vin and cload for each row. The timing and band numbers that
the decks use are kept here, where the tests read them too.
"""

import argparse
import re
import sys
from pathlib import Path

import jinja2

from abbuf import kit, lcd, panel

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates" / "bench"
BENCHES = ROOT / "benches"

TYPICAL_MODELS = tuple(kit.model_lines(kit.corner("tt"), resistors=True, temperature=False))

# shared context
COMMON = {
    "cell": "lcdbuf",
    "cell_include": "../cells/lcdbuf.spice",
    "models": TYPICAL_MODELS,
    "vdd": 3.3,
    "vin": 1.65,
    "cload": "1n",
}

# settling and start-up windows
SETTLE = {
    "low": 1.1,
    "high": 2.2,
    "rise_at_us": 100,
    "edge_us": 1,
    "window_us": 4000,
    "max_step_us": 4,
    "band_fraction": 0.01,
    "quiet_fraction": 0.25,
    "level_fraction": 0.05,
}
STARTUP = {
    "ramp_us": 100,
    "window_us": 4000,
    "max_step_us": 4,
    "ramp_step_us": 4,
    "band_fraction": 0.01,
    "quiet_fraction": 0.25,
    "divider_ohm": 100e3,
}
STEP = {
    "cload": "10p",
    "step_mv": 20,
    "rise_at_us": 50,
    "edge_us": 0.1,
    "window_us": 1000,
    "max_step_us": 1,
    "level_mv": 2,
    "motion_fraction": 0.01,
    "quiet_fraction": 0.25,
}

# open-loop transfer, owned by the openloop bench
OPENLOOP = {
    # The dominant pole lies near 0.1 mHz at a gain of 1e8 V/V, so the gain is read a decade and more below it and
    # must be flat to 0.5 dB up to 10 nHz, with its phase within 1 deg of the real axis (tan 1 deg = 0.0175).
    "f_gain": "1n",
    "f_check": "10n",
    "points_per_decade": 10,
    "flat_db": 0.5,
    "off_axis": 0.0175,
}

# recovery after a release from a rail, and after a panel edge
RELEASE = {
    "cload": "10p",
    "rail": 0,
    "pull_ohm": 10e3,
    "pull_at_us": 50,
    "pull_us": 20,
    "edge_us": 0.01,
    "window_us": 3000,
    "tail_us": 200,
    "max_step_us": 4,
    "tail_pace_hz": 400e3,
    "tail_lead_us": 10,
    "band_fraction": 0.01,
    "ripple_mv": 2,
    "level_mv": 2,
}
PANEL_SWITCH = {
    "cload": "100p",
    "rail": 1,
    "line_cap": "1n",
    "line_ohm": 10e3,
    "join_at_us": 50,
    "edge_us": 0.01,
    # The window is three times the 100 us bound, so a late exit is still timed. Its last 50 us begin 150 us past
    # the bound, well after the 40 us ring near 0.7 MHz that an older cell showed, and still hold 35 periods of it.
    "window_us": 300,
    "tail_us": 50,
    "max_step_us": 0.8,
    "tail_pace_hz": 1e6,
    "tail_lead_us": 10,
    "band_fraction": 0.01,
    "ripple_mv": 2,
    "level_mv": 2,
}

# system benches of lcdbias
LCDBIAS = {
    "cell": "lcdbias",
    "cell_include": "../cells/lcdbias.spice",
    "profile_node": "v1",
}
SYSTEM = LCDBIAS | {
    "frame_hz": panel.FRAME_HZ,
    "pixel_cap": "1n",
    "line_res": "10k",
    "switch_w": 10,
    "switch_ng": 2,
    "switch_ln": 0.45,
    "switch_lp": 0.4,
    "edge_ns": 20,
    "dead_ns": 200,
    # The largest step and trtol come from the convergence run in studies/lcdbias/results/converge.txt. On the
    # schematic, whose nodes have no wiring capacitance, runs stopped with a timestep too small at a ladder tap at a
    # half-slot boundary; 1 fF from every node to ground (cshunt) lets them run and moved the extracted ratio error
    # at tt by 0.0008 percentage points. KLU gave the figures of Sparse 1.3 in two thirds of the time on the extracted
    # cell, whose coupling capacitors fill the matrix.
    "max_step_us": 40,
    "options": "reltol=1e-4 abstol=1e-15 trtol=3 cshunt=1e-15 klu",
    # one frame of the test pattern to settle, one measured, then one frame with every segment lit
    "settle_frames": 1,
}

SETTINGS = {
    # The loop gain is read from 1 Hz, far above the dominant pole and far below the crossing, and the fine sweep
    # around the highest point beyond the crossing resolves a peak that falls between the coarse points.
    "loopgain": {"f_start": "1", "f_stop": "100meg", "points_per_decade": 20, "zoom_points": 101, "zoom_rounds": 3,
                 "zoom_flat_db": 0.05, "iload": 0, "level_mv": 20, "probe_method": "tian"},
    "openloop": OPENLOOP,
    "release": RELEASE,
    "panel_switch": PANEL_SWITCH,
    "dcgain": {"f_start": "100n", "f_gain": "1u", "f_check": "10u", "flat_db": 0.5, "f_stop": "10", "points_per_decade": 20},
    "settle": SETTLE,
    "iq": {},
    "offset": {},
    "psrr": {"f_start": "1", "f_psrr": "1k", "f_stop": "1meg", "points_per_decade": 20},
    "noise": {"f_low": "0.1", "f_high": "10k", "points_per_decade": 50},
    "startup": STARTUP,
    "startup_slow": STARTUP | {"ramp_us": 100000, "ramp_step_us": 40, "check_after_us": 2000},
    "startup_zero": STARTUP,
    "step": STEP,
    "system": SYSTEM,
    # Sparse 1.3, because with KLU the gmin and source stepping of the half-bias point failed on the schematic at
    # ff_85 and ngspice took the state after its 10 us transient fallback, 355 mV off the tap, as the operating point
    "bias_op": LCDBIAS | {"options": ""},
    # Each window is twice the half_settle bound, so a late exit is still timed, and KLU gave the figure of Sparse 1.3
    # in 57% of its time on the extracted cell. On the schematic the runs at tt and ss_m40 were still going after 22
    # minutes, and with cshunt they took 10 s; after extraction it moved t_half_us at tt from 189.465 us to 189.458 us.
    "half_switch": LCDBIAS | {"cload": "1n", "rise_at_us": 100, "edge_us": 1, "window_us": 2000, "max_step_us": 4,
                              "band_fraction": 0.01, "quiet_fraction": 0.25,
                              "options": "reltol=1e-4 abstol=1e-15 trtol=1 cshunt=1e-15 klu"},
}


# decks rendered from a template of another name: deck -> (template, settings)
VARIANTS = {
    "system_n4a3": ("system", {"duty": 4, "bias": 3}),
    "system_n3a2": ("system", {"duty": 3, "bias": 2}),
}


def system_context(values):
    """The drive waveform, switches, windows and theoretical ratio of a system bench, from its duty and bias.

    The ratio comes from abbuf.lcd when the deck is rendered, so a patch of that module reaches the deck through
    the benches step of the copy that signoff builds.
    """
    duty, bias = values["duty"], values["bias"]
    test_pattern = tuple(slot == 0 for slot in range(duty))
    patterns = [test_pattern] * (values["settle_frames"] + 1) + [(True,) * duty]
    measured, lit = values["settle_frames"], values["settle_frames"] + 1
    slots = panel.schedule(duty, bias, patterns, values["frame_hz"])
    high = values["vdd"]
    edge_s, dead_s = values["edge_ns"] * 1e-9, values["dead_ns"] * 1e-9

    def pwl(points):
        return " ".join(f"{t * 1e6:.4f}u {v:g}" for t, v in points)

    switches = []
    for line, level in panel.switches(slots, duty):
        on = panel.gate_points(slots, line, level, high, edge_s, dead_s)
        off = [(t, high - v) for t, v in on]
        node = "0" if level == "vss" else level
        switches.append({"name": f"{line}_{level}", "line": line, "node": node, "on": pwl(on), "off": pwl(off)})

    deviations = []
    for prefix, frame in (("", measured), ("lit_", lit)):
        for level in ("v1", "v2"):
            connected, released = panel.windows(slots, level, {frame})
            spans = [("connected", connected), ("released", released)]
            masks = [(kind, [(start * 1e6, stop * 1e6) for start, stop in windows]) for kind, windows in spans]
            deviations.append({"prefix": prefix, "level": level, "fraction": panel.level_fraction(level, bias),
                               "masks": masks})
    return {"patterns": patterns, "measured_frame": measured, "lines": panel.lines(duty), "switches": switches,
            "deviations": deviations, "ratio_theory": lcd.ratio(duty, bias)}


# settings that name one of a few ways of measuring
CHOICES = {"probe_method": ("tian", "inductor")}


def environment(folder=TEMPLATES):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(folder)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def names(folder=TEMPLATES):
    """Every deck: one for each template that no variant renders, and each variant."""
    templates = {path.name.removesuffix(".sp.j2") for path in folder.glob("*.sp.j2")}
    varied = {template for template, _ in VARIANTS.values()}
    return sorted((templates - varied) | {name for name, (template, _) in VARIANTS.items() if template in templates})


def context(name, **overrides):
    template, own = VARIANTS.get(name, (name, {}))
    values = COMMON | SETTINGS.get(template, {}) | own | overrides
    if template == "system":
        values = values | system_context(values) | overrides
    return values


def template_of(name):
    return VARIANTS.get(name, (name, {}))[0]


def render(name, folder=TEMPLATES, profile=False, **overrides):
    """The deck of bench NAME as text, with the generated-by comment as its second line.

    With profile, a second control block before .end prints ngspice's run statistics and writes the transient's time
    axis to profile_time, for the cost study. A committed deck never has it.
    """
    values = context(name, **overrides)
    for key, allowed in CHOICES.items():
        if key in values and values[key] not in allowed:
            raise ValueError(f"{key} = {values[key]!r} is none of {', '.join(allowed)}")
    template = template_of(name)
    text = environment(folder).get_template(f"{template}.sp.j2").render(values)
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise ValueError(f"templates/bench/{template}.sp.j2: the first line must be the deck's title, a '*' comment")
    if profile:
        transient = re.search(r"(?m)^tran ", body) is not None
        body = before_end(name, body, environment(folder).get_template("profile.j2").render(transient=transient,
                                                                                 node=values.get("profile_node", "out")))
    return f"{title}\n* generated from templates/bench/{template}.sp.j2 by abbuf.benches\n{body}"


def before_end(name, text, lines):
    """TEXT with LINES put in before its closing .end line."""
    if not text.endswith(".end\n"):
        raise ValueError(f"templates/bench/{name}.sp.j2: the deck must end with .end")
    return text.removesuffix(".end\n") + lines + ".end\n"


def corner_deck(name, corner_name, parameters, cell_include, **settings):
    """The deck of bench NAME with a corner's models and supply and the cell file given, for a run outside signoff.

    The point's parameters are appended as .param lines before .end, where the last one wins, as signoff's own are.
    """
    chosen = kit.corner(corner_name)
    text = render(name, models=tuple(kit.model_lines(chosen, resistors=True)), cell_include=str(cell_include), vdd=chosen.vdd_v, **settings)
    return before_end(name, text, "".join(f".param {key}={value}\n" for key, value in parameters.items()))


def write_all(out=BENCHES, folder=TEMPLATES):
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names(folder):
        path = out / f"{name}.sp"
        path.write_text(render(name, folder))
        written.append(path)
    if not written:
        raise FileNotFoundError(f"no templates under {folder}")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbuf.benches", description="Render templates/bench/*.sp.j2 into benches/.")
    parser.add_argument("--out", type=Path, default=BENCHES)
    parser.add_argument("--templates", type=Path, default=TEMPLATES)
    arguments = parser.parse_args(argv)
    try:
        written = write_all(arguments.out, arguments.templates)
    except (jinja2.TemplateError, OSError, ValueError) as error:
        print(f"abbuf.benches: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
