# ----------------------------------------------------------------------------
# test_tx_clock_decode.py : launch leg decode of the generated netlist
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from gemtwin import codes

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "tx_clock_buffer.sp"
LINES = ("0", "90", "180", "270", "2")
STAGES = range(1, 9)


class DecodeError(RuntimeError):
    pass


def devices(text):
    """(name, drain, gate, source, model) of every transistor of the subcircuit."""
    found = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) >= 6 and words[0][0] == "n" and words[5] in ("nmos_lvt", "pmos_lvt"):
            found.append((words[0], words[1], words[2], words[3], words[5]))
    return found


def reached(rail, channels, levels):
    """Nodes joined to a rail through channels whose gates are on."""
    seen, front = {rail}, [rail]
    while front:
        for other in channels.get(front.pop(), ()):
            if other not in seen and other not in levels:
                seen.add(other)
                front.append(other)
    return seen - {rail}


def settle(parts, inputs):
    """Switch-level levels of static CMOS with the given nodes held.

    A node joined to vdd through on PMOS and to vss through on NMOS at once
    is a fight. Gates at unknown levels are taken as off.
    """
    held = {"vdd": 1, "vss": 0, **inputs}
    levels = dict(held)
    for _ in range(len(parts) + 1):
        pull_up, pull_down = {}, {}
        for name, drain, gate, source, model in parts:
            on = levels.get(gate) == (0 if model == "pmos_lvt" else 1)
            if not on:
                continue
            table = pull_up if model == "pmos_lvt" else pull_down
            table.setdefault(drain, []).append(source)
            table.setdefault(source, []).append(drain)
        high = reached("vdd", pull_up, held)
        low = reached("vss", pull_down, held)
        new = dict(held)
        for node in high | low:
            new[node] = None if node in high and node in low else int(node in high)
        if new == levels:
            return levels
        levels = new
    raise DecodeError("the decode does not settle")


def enabled_stages(parts, code):
    """Trim stages whose legs are switched on with `code` in the register."""
    pins = codes.launch_pins(code)
    levels = settle(parts, {f"gray{bit}": pins[f"launch{bit}"] for bit in range(3)})
    gates = {name: gate for name, _, gate, _, _ in parts}
    stages = set()
    for line in LINES:
        on = set()
        for stage in STAGES:
            rail_side = [levels.get(gates.get(f"{kind}{line}_{stage}")) for kind in ("npen", "nnen")]
            if rail_side == [0, 1]:
                on.add(stage)
            elif rail_side != [1, 0]:
                raise DecodeError(f"stage {stage} of line {line} has switch gates at {rail_side}")
        if stages and on != stages:
            raise DecodeError(f"line {line} enables {sorted(on)}, not {sorted(stages)}")
        stages = on
    return stages


@pytest.fixture(scope="module")
def parts():
    return devices(NETLIST.read_text())


def test_every_code_enables_the_legs_above_it(parts):
    for code in range(codes.LAUNCH_CODES):
        assert enabled_stages(parts, code) == {stage for stage in STAGES if code < stage}, code


def test_a_swapped_gate_input_is_caught(parts):
    swapped = [(name, drain, "graylow0" if gate == "gray0" and name[2:4] == "g5" else gate,
                source, model) for name, drain, gate, source, model in parts]
    wrong = [code for code in range(codes.LAUNCH_CODES)
             if enabled_stages(swapped, code) != {stage for stage in STAGES if code < stage}]
    assert wrong


def test_a_missing_gate_device_fails(parts):
    broken = [part for part in parts if part[0] != "nng6a"]
    with pytest.raises(DecodeError):
        for code in range(codes.LAUNCH_CODES):
            enabled_stages(broken, code)


def test_netlist_without_the_decode_fails():
    with pytest.raises(DecodeError):
        enabled_stages(devices("* empty\n"), 0)
