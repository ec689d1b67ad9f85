# ----------------------------------------------------------------------------
# test_tx_clock_decode.py : launch slice decode of the generated netlist
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from gemtwin import codes

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "tx_clock_buffer.sp"
PHASES = ("0", "90", "180", "270")
SLICES = range(8)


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


def later_slices(parts, code):
    """Slices that mix from the later phase with `code` in the register,
    the same in every mixer."""
    pins = codes.launch_pins(code)
    levels = settle(parts, {f"gray{bit}": pins[f"launch{bit}"] for bit in range(3)})
    gates = {name: gate for name, _, gate, _, _ in parts}
    slices = None
    for phase in PHASES:
        later = set()
        for index in SLICES:
            legs = []
            for leg in ("e", "l"):
                if leg == "l" and index == 0:
                    legs.append(False)
                    continue
                switch = [levels.get(gates.get(f"{kind}m{phase}{leg}{index}b")) for kind in ("np", "nn")]
                if switch not in ([0, 1], [1, 0]):
                    raise DecodeError(f"slice {index} of mixer {phase} has switch gates at {switch}")
                legs.append(switch == [0, 1])
            if legs.count(True) != 1:
                raise DecodeError(f"slice {index} of mixer {phase} has {legs.count(True)} legs on")
            if legs[1]:
                later.add(index)
        if slices is not None and later != slices:
            raise DecodeError(f"mixer {phase} takes {sorted(later)}, not {sorted(slices)}")
        slices = later
    return slices


@pytest.fixture(scope="module")
def parts():
    return devices(NETLIST.read_text())


def test_every_code_moves_that_many_slices_to_the_later_phase(parts):
    for code in range(codes.LAUNCH_CODES):
        assert later_slices(parts, code) == set(range(1, code + 1)), code


def test_a_swapped_gate_input_is_caught(parts):
    swapped = [(name, drain, "graylow0" if gate == "gray0" and name[2:4] == "g5" else gate,
                source, model) for name, drain, gate, source, model in parts]
    wrong = [code for code in range(codes.LAUNCH_CODES)
             if later_slices(swapped, code) != set(range(1, code + 1))]
    assert wrong


def test_a_missing_gate_device_fails(parts):
    broken = [part for part in parts if part[0] != "nng6a"]
    with pytest.raises(DecodeError):
        for code in range(codes.LAUNCH_CODES):
            later_slices(broken, code)


def test_netlist_without_the_decode_fails():
    with pytest.raises(DecodeError):
        later_slices(devices("* empty\n"), 0)
