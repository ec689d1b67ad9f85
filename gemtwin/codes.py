# ----------------------------------------------------------------------------
# codes.py : register codes to block pin levels
# ----------------------------------------------------------------------------
# The logic decodes every register field into the levels that its block
# takes. The RTL decoders mirror these functions bit for bit, and a test
# holds the two against each other over every code.

ROT_CODES = 128
ROT_TURN = 64            # codes in one 8 GHz turn
ROT_SLICES = 16
DAC_SEGMENTS = 16        # eight units each
DAC_SPLIT = 8


# ----------------------------------------------------------------------------
# Rotator
# ----------------------------------------------------------------------------

def rotator_pins(code):
    """sela, selb and the 16-bit thermometer of the clk_rotator for rot[6:0].

    At a quadrant boundary one select and one thermometer bit change
    together. The logic loads the thermometer first and the select in a
    second load, so a select moves only while its phase carries no weight.
    """
    if not 0 <= code < ROT_CODES:
        raise ValueError(f"rot code {code} outside 0..{ROT_CODES - 1}")
    turn = code % ROT_TURN
    quadrant, weight = divmod(turn, ROT_SLICES)
    sela = quadrant in (1, 2)
    selb = quadrant in (2, 3)
    ones = weight if quadrant in (0, 2) else ROT_SLICES - weight
    pins = {"sela": int(sela), "selb": int(selb)}
    for index in range(ROT_SLICES):
        pins[f"therm{index}"] = int(index < ones)
    return pins


# ----------------------------------------------------------------------------
# Margin DAC
# ----------------------------------------------------------------------------

def dac_pins(code):
    """Steering levels of the rx_margin_dac for the two's-complement dac[7:0].

    Segments below the magnitude's top are fully on, the next one is routed
    through the eight-way splitter, and the thermometer picks how many
    eighths of it reach the outputs. A carry therefore reroutes one current.
    """
    if not -128 <= code <= 127:
        raise ValueError(f"dac code {code} outside -128..127")
    magnitude = min(abs(code), DAC_SEGMENTS * DAC_SPLIT - 1)
    segment, eighths = divmod(magnitude, DAC_SPLIT)
    pins = {"dacsign": int(code < 0)}
    for index in range(DAC_SEGMENTS):
        pins[f"dacfull{index}"] = int(index < segment)
        pins[f"dacpart{index}"] = int(index == segment)
    for index in range(DAC_SPLIT - 1):
        pins[f"daclsb{index}"] = int(index < eighths)
    return pins


def dac_code(field):
    """Signed value of an 8-bit register field."""
    return field - 256 if field & 0x80 else field


# ----------------------------------------------------------------------------
# Launch
# ----------------------------------------------------------------------------

LAUNCH_CODES = 8


def gray(value):
    """Gray code of a non-negative integer."""
    if value < 0:
        raise ValueError(f"no Gray code for {value}")
    return value ^ (value >> 1)


def launch_pins(code):
    """launch2..launch0 of the tx_clock_buffer for launch[2:0].

    The pins carry the Gray code of the field, so a one-code step moves one
    pin and the buffer's register can never take a code outside the step.
    """
    if not 0 <= code < LAUNCH_CODES:
        raise ValueError(f"launch code {code} outside 0..{LAUNCH_CODES - 1}")
    return binary_pins("launch", gray(code), 3)


# ----------------------------------------------------------------------------
# Binary fields
# ----------------------------------------------------------------------------

def binary_pins(name, value, width):
    if not 0 <= value < (1 << width):
        raise ValueError(f"{name} code {value} outside 0..{(1 << width) - 1}")
    if width == 1:
        return {name: value}
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


# ----------------------------------------------------------------------------
# Whole lane
# ----------------------------------------------------------------------------

# replica fields, in the order that echo calibration searches them
REPLICA_FIELDS = (("step", 5), ("fastgain", 4), ("fasttime", 3), ("slowgain", 4),
                  ("slowtime", 3), ("tap", 3), ("skewrise", 3), ("skewfall", 3))
REPLICA_RESET = {"step": 16, "fastgain": 8, "fasttime": 4, "slowgain": 8, "slowtime": 4,
                 "tap": 0, "skewrise": 4, "skewfall": 4}

BINARY_FIELDS = REPLICA_FIELDS + (("dcc", 4), ("peak", 2))

# TX width trims and the width detector's reference
WIDTH_FIELDS = (("txphase0", 5), ("txphase1", 5), ("txphase2", 5), ("txphase3", 5),
                ("txdist", 5), ("txwen", 1), ("txref", 9))
WIDTH_RESET = {"txphase0": 16, "txphase1": 16, "txphase2": 16, "txphase3": 16, "txdist": 16,
               "txwen": 0, "txref": 256}


def width_pins(codes):
    """txphase0_4 .. txphase3_0, txdist4..0, txwen and txref8..0 of the TX
    clock buffer and the width detector; a field left out takes its reset
    code."""
    pins = {}
    for name, width in WIDTH_FIELDS:
        value = codes.get(name, WIDTH_RESET[name])
        pins.update(binary_pins(f"{name}_" if name.startswith("txphase") else name, value, width))
    return pins


def lane_pins(codes):
    """Level of every code pin of gemtwin_lane for a dict of register fields.

    codes holds rot, dac, trim (four values, comparators 0 to 3), the
    replica fields of REPLICA_FIELDS, launch, dcc and peak; cal defaults to 0 (mission) and load to 1, which
    holds the rotator's code latches transparent for a static code. The
    fields of WIDTH_FIELDS default to their reset codes.
    """
    trims = list(codes["trim"])
    if len(trims) != 4:
        raise ValueError(f"trim holds {len(trims)} values, not 4")
    pins = rotator_pins(codes["rot"])
    pins.update(dac_pins(codes["dac"]))
    for letter, value in zip("abcd", trims):
        pins.update(binary_pins(f"trim{letter}", value, 6))
    pins.update(launch_pins(codes["launch"]))
    for name, width in BINARY_FIELDS:
        pins.update(binary_pins(name, codes[name], width))
    pins.update(binary_pins("cal", codes.get("cal", 0), 1))
    pins.update(binary_pins("load", codes.get("load", 1), 1))
    pins.update(width_pins(codes))
    return pins
