# ----------------------------------------------------------------------------
# decks.py : deck text for the model's block runs
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from gemtwin import codes as registers
from gemtwin.model.pulses import UI, ModelError

EDGE = 25e-12            # 0-100% ramp of bench sources, 15 ps 20-80
WIRE = "{0.15f*cap_scale*wire_scale}"
SPINE = "{3f*cap_scale*wire_scale}"
PAD = "{150f*cap_scale}"

# A straight supply ramp stalled 2 ps runs of the clock chain at the cold
# corners, so every supply rises along these points (time, share of vdd).
SUPPLY_RAMP = [(0.0, 0.0), (100e-12, 0.2), (200e-12, 0.5), (300e-12, 0.8), (400e-12, 0.95),
               (500e-12, 1.0)]


def supply_pwl():
    return "pwl(" + " ".join(f"{time:.4e} {{{share:g}*vdd}}" for time, share in SUPPLY_RAMP) + ")"
FLOP_INPUT = "0.6f"      # one flip-flop D pin, as the retimer's


# ----------------------------------------------------------------------------
# Pins from the netlist under test
# ----------------------------------------------------------------------------

def subckt_pins(netlist_text):
    """Pin lists of every .subckt in a netlist, continuation lines joined."""
    text = re.sub(r"\n\s*\+", " ", netlist_text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1].lower()] = [field.lower() for field in fields[2:]
                                       if "=" not in field]
    return pins


class Netlist:
    """The blocks of the netlist under test, instanced by pin name."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"netlist {path} is missing")
        self.path = path
        self.text = path.read_text(errors="replace")
        self.pins = subckt_pins(self.text)

    def gate_loads(self, block, net):
        """Sorted (model, fins) of the devices of `block` whose gate is `net`."""
        loads = []
        for fields in self.elements(block):
            if fields[0].lower().startswith("n") and len(fields) > 5 and fields[2].lower() == net:
                fins = [field.split("=")[1] for field in fields if field.lower().startswith("nfin=")]
                loads.append((fields[5].lower(), int(fins[0]) if fins else 1))
        return sorted(loads)

    def elements(self, block):
        """Device and capacitor lines of `block` as field lists, comments cut."""
        text = re.sub(r"\n\s*\+", " ", self.text)
        inside, found = False, []
        for line in text.splitlines():
            fields = line.split("$")[0].split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                inside = fields[1].lower() == block
            elif keyword.startswith(".ends"):
                inside = False
            elif inside and keyword[0] in "nc":
                found.append(fields)
        if block not in self.pins:
            raise ModelError(f"block {block} is not in {self.path}")
        return found

    def has(self, block):
        return block in self.pins

    def instance(self, name, block, nets=None):
        """Instance line; a pin not named in nets goes to the net of its own
        name, and vss to ground."""
        if block not in self.pins:
            raise ModelError(f"block {block} is not in {self.path}")
        nets = nets or {}
        wired = [nets.get(pin, "0" if pin == "vss" else pin) for pin in self.pins[block]]
        lines, current = [], f"x{name}"
        for net in wired:
            if len(current) + len(net) > 100:
                lines.append(current)
                current = "+"
            current += f" {net}"
        lines.append(f"{current} {block}")
        return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Code pins
# ----------------------------------------------------------------------------

def dac_levels(netlist, code, prefix=""):
    pins = netlist.pins["rx_margin_dac"]
    if "dacsign" in pins:
        levels = registers.dac_pins(code)
    else:
        levels = registers.binary_pins("dac", code & 0xFF, 8)
    return {prefix + name: value for name, value in levels.items()}


def rotator_levels(netlist, code):
    pins = netlist.pins["clk_rotator"]
    if "sela" in pins:
        return registers.rotator_pins(code)
    return registers.binary_pins("rot", code, 7)


def static_sources(levels, supply="{vdd}"):
    """One DC source per pin at 0 or the supply."""
    return "".join(f"vc_{pin} {pin} 0 {supply if value else 0}\n"
                   for pin, value in sorted(levels.items()))


def stepped_sources(schedule, stop, vdd, edge=EDGE):
    """Pins that change at given times: schedule is a list of (time, levels)
    with the levels in force from that time on, the first at time 0."""
    pins = sorted(schedule[0][1])
    lines = []
    for pin in pins:
        times, values = [0.0], [vdd * schedule[0][1][pin]]
        for moment, levels in schedule[1:]:
            target = vdd * levels[pin]
            if target != values[-1]:
                times += [moment, moment + edge]
                values += [values[-1], target]
        times.append(stop)
        values.append(values[-1])
        lines.append(pwl(f"c_{pin}", pin, times, values))
    return "".join(lines)


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def pwl(name, node, times, levels):
    points = " ".join(f"{t:.7e} {v:.5g}" for t, v in zip(times, levels))
    return f"v{name} {node} 0 pwl({points})\n"


def nrz(bits, start, stop, high, low=0.0, first=None):
    """Break points of NRZ bits from start, one UI each, linear edges.

    Before start the level is `first` (the first bit's level if None).
    """
    bits = np.asarray(bits)
    level = (high if bits[0] else low) if first is None else first
    times, levels = [0.0], [level]
    for index, bit in enumerate(bits):
        edge = start + index * UI
        if edge + EDGE >= stop:
            break
        target = high if bit else low
        if target != level:
            times += [edge, edge + EDGE]
            levels += [level, target]
            level = target
    times.append(stop)
    levels.append(level)
    return times, levels


def square(period, first_rise, stop, high, edge=EDGE, invert=False):
    """Clock with rises at first_rise + k*period, starting low (high if invert)."""
    low_level, high_level = (high, 0.0) if invert else (0.0, high)
    times, levels = [0.0], [low_level]
    rise = first_rise
    while rise + period / 2 + edge < stop:
        times += [rise, rise + edge, rise + period / 2, rise + period / 2 + edge]
        levels += [low_level, high_level, high_level, low_level]
        rise += period
    times.append(stop)
    levels.append(low_level)
    return times, levels


def header(setup, title, channel=False):
    lines = [f"* {title}\n",
             f".include {setup['header']}\n",
             f".include {setup['netlist']}\n"]
    if channel:
        lines.append(f".include {Path(__file__).resolve().parents[2] / 'spice' / 'channel.sp'}\n")
    return "".join(lines)


def dac_conditions():
    """Pin name and condition on the magnitude M and code C of each rx_margin_dac
    pin, as codes.dac_pins decodes them (0.5 margins keep the sweep's
    integers clear of every edge)."""
    segments, split = registers.DAC_SEGMENTS, registers.DAC_SPLIT
    conditions = [("dacsign", "C < -0.5")]
    for index in range(segments):
        conditions.append((f"dacfull{index}", f"M > {split * (index + 1) - 0.5}"))
        conditions.append((f"dacpart{index}",
                           f"(M > {split * index - 0.5}) && (M < {split * (index + 1) - 0.5})"))
    for index in range(split - 1):
        conditions.append((f"daclsb{index}", f"(M - {split} * floor((M + 0.5) / {split})) > {index + 0.5}"))
    return conditions


def dac_decoder(netlist, node):
    """Bench sources that decode the DC level of `node` (the dac code) into
    the rx_margin_dac pins, so that one DC sweep steps every code."""
    pins = netlist.pins["rx_margin_dac"]
    if "dacsign" not in pins:
        raise ModelError("rx_margin_dac has no dacsign pin; the DAC sweep needs the segmented DAC")
    top = registers.DAC_SEGMENTS * registers.DAC_SPLIT - 1
    magnitude = f"min(abs(v({node})), {top})"
    lines = []
    for pin, condition in dac_conditions():
        expression = condition.replace("C", f"v({node})").replace("M", magnitude)
        lines.append(f"b_{pin} {pin} 0 v = ({expression}) ? {{vdd}} : 0\n")
    return "".join(lines)
