"""Drive schedule of the lcdbias system benches: which level each COM and SEG line takes in every half-slot.

A frame of N COM slots at 64 Hz is cut into 2N half-slots, and the polarity reverses inside every slot (line
inversion, type A). In the positive half the selected COM sits at VLCD and the others at V1, a lit segment at VSS
and an unlit one two bias units up (V2 at 1/3 bias, VLCD at 1/2 bias). The negative half mirrors it about VLCD/2.
The bench turns each (line, level) pair into one transmission gate whose gate waveform is built here.
"""

from dataclasses import dataclass

LEVELS = ("vlcd", "v1", "v2", "vss")
FRAME_HZ = 64


class PanelError(ValueError):
    pass


def _whole(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise PanelError(f"{name} must be a whole number of at least 1, not {value!r}")
    return value


def level_of(line, polarity, selected, lit, bias):
    """The level that drives a COM line (line = 'com') or the SEG line in one half-slot.

    polarity is +1 or -1, selected tells whether the COM line is the one of the slot, lit whether the SEG line's
    pixel in this slot is on. bias is 2 or 3.
    """
    if bias not in (2, 3):
        raise PanelError(f"the bias generator gives 1/2 and 1/3 bias, not 1/{bias}")
    if line == "com":
        if polarity > 0:
            return "vlcd" if selected else "v1"
        return "vss" if selected else "v2"
    if line != "seg":
        raise PanelError(f"line must be com or seg, not {line!r}")
    if polarity > 0:
        if lit:
            return "vss"
        return "v2" if bias == 3 else "vlcd"
    if lit:
        return "vlcd"
    return "v1" if bias == 3 else "vss"


def level_fraction(level, bias):
    """Each level's ideal value as a fraction of VLCD."""
    fractions = {"vlcd": 1.0, "vss": 0.0, "v1": 1 / bias, "v2": (bias - 1) / bias}
    if bias == 2:
        fractions["v1"] = fractions["v2"] = 0.5
    return fractions[level]


@dataclass(frozen=True)
class HalfSlot:
    frame: int
    slot: int
    polarity: int
    start_s: float
    length_s: float
    drive: dict  # line name -> level


def schedule(duty, bias, patterns, frame_hz=FRAME_HZ):
    """Half-slots of the given frames in order. patterns holds one tuple of N lit flags per frame, for the pixels of
    the one SEG line on COM 0 to N-1."""
    duty = _whole(duty, "duty N")
    if not patterns:
        raise PanelError("no frame to drive")
    half_s = 1 / (frame_hz * 2 * duty)
    slots = []
    for frame, pattern in enumerate(patterns):
        if len(pattern) != duty:
            raise PanelError(f"frame {frame} has {len(pattern)} pixels, not one for each of {duty} COM lines")
        for slot in range(duty):
            for half, polarity in enumerate((1, -1)):
                index = (frame * duty + slot) * 2 + half
                drive = {f"com{line}": level_of("com", polarity, line == slot, False, bias) for line in range(duty)}
                drive["seg"] = level_of("seg", polarity, False, bool(pattern[slot]), bias)
                slots.append(HalfSlot(frame, slot, polarity, index * half_s, half_s, drive))
    return slots


def lines(duty):
    return [f"com{line}" for line in range(duty)] + ["seg"]


def switches(slots, duty):
    """Every (line, level) pair that some half-slot uses, in a fixed order."""
    used = {(line, slot.drive[line]) for slot in slots for line in lines(duty)}
    return [(line, level) for line in lines(duty) for level in LEVELS if (line, level) in used]


def gate_points(slots, line, level, high_v, edge_s, dead_s):
    """PWL points (time, volts) of the gate that joins LINE to LEVEL: on in its half-slots, off in the others.

    A gate turns off at the half-slot boundary and on a dead time later, so two levels are never joined.
    """
    points = []
    state = None
    for slot in slots:
        on = slot.drive[line] == level
        if state is None:
            points.append((0.0, high_v if on else 0.0))
        elif on != state:
            start = slot.start_s + (dead_s if on else 0.0)
            points.append((start, 0.0 if on else high_v))
            points.append((start + edge_s, high_v if on else 0.0))
        state = on
    return points


def windows(slots, level, frames, quarter=0.25):
    """The last quarter of every half-slot of the given frames, split by whether LEVEL drives a line then.

    Returns (connected, released), each a list of (from_s, to_s).
    """
    connected, released = [], []
    for slot in slots:
        if slot.frame not in frames:
            continue
        span = (slot.start_s + (1 - quarter) * slot.length_s, slot.start_s + slot.length_s)
        (connected if level in slot.drive.values() else released).append(span)
    return connected, released
