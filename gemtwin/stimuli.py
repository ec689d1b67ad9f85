# ----------------------------------------------------------------------------
# stimuli.py : bit stimuli of block testbenches, expanded at run time
# ----------------------------------------------------------------------------
import re
import shlex
from decimal import Decimal
from fractions import Fraction

from gemtwin import prbs

HEAD = "*@nrz"
SEGMENT = "*@bits"
SCALE = {"f": Fraction(1, 10**15), "p": Fraction(1, 10**12), "n": Fraction(1, 10**9),
         "u": Fraction(1, 10**6), "m": Fraction(1, 10**3), "": Fraction(1)}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)s?")
GROUP = re.compile(r"([01m]+)(?:\*(\d+))?")
POINTS_PER_LINE = 6

# ----------------------------------------------------------------------------
# Directive fields
# ----------------------------------------------------------------------------
# *@nrz NAME NODE NODE, then these fields:
#   high, low    level of a 1 and of a 0, as deck text
#   mid          level of an m symbol
#   edge         0 to 100 % edge time
#   ui           unit interval of segments that give none
#   idle         level before the first edge (high, low, mid or deck text),
#                by default that of the first bit
#   lead         time and level pairs placed ahead of the bits
#   stop         time of a last point, at the last level
#   decimals     decimals of every time written in ps, shortest by default
#   prefix       text between the nodes and pwl (dc and ac values)
#   suffix       text after the closing parenthesis (td)
# *@bits, one line for each segment, in time order:
#   bits         prbs7, prbs31 or groups such as 1100*80,0 (m for mid)
#   at           edge time of the first bit; an edge before 0 sets the idle level
#   ui           unit interval of the segment
#   seed         PRBS seed, 0x7f by default
#   count        PRBS bits taken
#   skip         PRBS bits dropped ahead of the first taken
#   stride       PRBS bits from one taken to the next
#   edges        changes (pairs where the level changes) or every (a pair per bit)
#   fall_delay   added to every falling edge of the segment

HEAD_KEYS = {"high", "low", "mid", "edge", "ui", "idle", "lead", "stop", "decimals", "prefix",
             "suffix"}
SEGMENT_KEYS = {"bits", "at", "ui", "seed", "count", "skip", "stride", "edges", "fall_delay"}


class StimulusError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Fields
# ----------------------------------------------------------------------------

def seconds(text, key):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise StimulusError(f"{key}={text!r} is not a time")
    return Fraction(match.group(1)) * SCALE[match.group(2)]


def time_text(value, decimals=None):
    """Time in picoseconds, with a fixed number of decimals if given. Every
    field is a decimal, so the quotient is exact."""
    picoseconds = value * 10**12
    exact = Decimal(picoseconds.numerator) / Decimal(picoseconds.denominator)
    if decimals is None:
        return f"{exact.normalize():f}p"
    if exact != round(exact, decimals):
        raise StimulusError(f"time {exact.normalize():f}p needs more than {decimals} decimals")
    return f"{exact:.{decimals}f}p"


def integer(text, key):
    try:
        return int(text, 0)
    except ValueError:
        raise StimulusError(f"{key}={text!r} is not an integer") from None


def fields(text, allowed, where):
    try:
        words = shlex.split(text)
    except ValueError as error:
        raise StimulusError(f"{where}: {error}") from None
    found, flags = {}, []
    for word in words:
        if "=" not in word:
            flags.append(word)
            continue
        key, value = word.split("=", 1)
        if key not in allowed:
            raise StimulusError(f"{where}: unknown field {key!r}")
        if key in found:
            raise StimulusError(f"{where}: field {key!r} given twice")
        if value == "":
            raise StimulusError(f"{where}: field {key!r} is empty")
        found[key] = value
    return found, flags


# ----------------------------------------------------------------------------
# Bit patterns
# ----------------------------------------------------------------------------

def pattern_bits(segment, where):
    """Symbols of one segment: '0', '1' or 'm' (mid level)."""
    bits = segment["bits"]
    if bits in ("prbs7", "prbs31"):
        if "count" not in segment:
            raise StimulusError(f"{where}: {bits} needs count")
        order = int(bits[4:])
        seed = integer(segment.get("seed", "0x7f"), "seed")
        count = integer(segment["count"], "count")
        skip = integer(segment.get("skip", "0"), "skip")
        stride = integer(segment.get("stride", "1"), "stride")
        if count < 1 or skip < 0 or stride < 1:
            raise StimulusError(f"{where}: count and stride must be positive, skip not negative")
        try:
            sequence = prbs.generate(skip + stride * (count - 1) + 1, order=order, seed=seed)
        except ValueError as error:
            raise StimulusError(f"{where}: {error}") from None
        return "".join(str(bit) for bit in sequence[skip::stride])
    for key in ("seed", "count", "skip", "stride"):
        if key in segment:
            raise StimulusError(f"{where}: {key} applies only to a PRBS")
    symbols = []
    for group in bits.split(","):
        match = GROUP.fullmatch(group)
        if not match:
            raise StimulusError(f"{where}: bit group {group!r} is not bits or bits*count")
        symbols.append(match.group(1) * int(match.group(2) or 1))
    return "".join(symbols)


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

class Source:
    def __init__(self, line, number):
        self.where = f"line {number}"
        words = line[len(HEAD):].split(None, 3)
        if len(words) < 3:
            raise StimulusError(f"{self.where}: {HEAD} needs a name and two nodes")
        self.name, self.plus, self.minus = words[:3]
        found, flags = fields(words[3] if len(words) > 3 else "", HEAD_KEYS, self.where)
        if flags:
            raise StimulusError(f"{self.where}: stray word {flags[0]!r}")
        for key in ("high", "low", "edge"):
            if key not in found:
                raise StimulusError(f"{self.where}: {self.name} has no {key}")
        self.levels = {"1": found["high"], "0": found["low"]}
        if "mid" in found:
            self.levels["m"] = found["mid"]
        self.edge = seconds(found["edge"], "edge")
        if self.edge <= 0:
            raise StimulusError(f"{self.where}: edge must be positive")
        self.ui = seconds(found["ui"], "ui") if "ui" in found else None
        self.idle = found.get("idle")
        self.lead = found.get("lead", "").split()
        if len(self.lead) % 2:
            raise StimulusError(f"{self.where}: lead needs time and level pairs")
        self.stop = seconds(found["stop"], "stop") if "stop" in found else None
        self.decimals = integer(found["decimals"], "decimals") if "decimals" in found else None
        if self.decimals is not None and not 0 <= self.decimals <= 6:
            raise StimulusError(f"{self.where}: decimals must be 0 to 6")
        self.prefix = found.get("prefix", "")
        self.suffix = found.get("suffix", "")
        self.segments = []

    def add(self, line, number):
        where = f"line {number}"
        segment, flags = fields(line[len(SEGMENT):], SEGMENT_KEYS, where)
        if flags:
            raise StimulusError(f"{where}: stray word {flags[0]!r}")
        for key in ("bits", "at"):
            if key not in segment:
                raise StimulusError(f"{where}: segment of {self.name} has no {key}")
        if "ui" not in segment and self.ui is None:
            raise StimulusError(f"{where}: segment of {self.name} has no ui")
        if segment.get("edges", "changes") not in ("changes", "every"):
            raise StimulusError(f"{where}: edges must be changes or every")
        symbols = pattern_bits(segment, where)
        if "m" in symbols and "m" not in self.levels:
            raise StimulusError(f"{where}: {self.name} has no mid level")
        self.segments.append({
            "symbols": symbols,
            "at": seconds(segment["at"], "at"),
            "ui": seconds(segment["ui"], "ui") if "ui" in segment else self.ui,
            "every": segment.get("edges") == "every",
            "fall_delay": seconds(segment.get("fall_delay", "0"), "fall_delay"),
            "where": where})

    def level(self, name):
        if name in ("high", "low", "mid"):
            key = {"high": "1", "low": "0", "mid": "m"}[name]
            if key not in self.levels:
                raise StimulusError(f"{self.where}: {self.name} has no {name} level")
            return self.levels[key]
        return name

    def points(self):
        """(time, level) break points; each edge is a pair of points."""
        if not self.segments:
            raise StimulusError(f"{self.where}: {self.name} has no {SEGMENT} line")
        first = self.segments[0]["symbols"][0]
        level = self.level(self.idle) if self.idle else self.levels[first]
        points = [(seconds(time, "lead"), value)
                  for time, value in zip(self.lead[::2], self.lead[1::2])]
        if not points:
            points = [(Fraction(0), level)]
        late = points[-1][0]
        for segment in self.segments:
            for index, symbol in enumerate(segment["symbols"]):
                target = self.levels[symbol]
                if target == level and not segment["every"]:
                    continue
                moment = segment["at"] + index * segment["ui"]
                if target == self.levels["0"] and level == self.levels["1"]:
                    moment += segment["fall_delay"]
                if moment + self.edge <= 0:
                    if self.lead:
                        raise StimulusError(f"{segment['where']}: edge before 0 after a lead")
                    level = target
                    points[0] = (points[0][0], level)
                    continue
                if moment <= late:
                    raise StimulusError(f"{segment['where']}: edge at {time_text(moment)} "
                                        f"is not after {time_text(late)}")
                points += [(moment, level), (moment + self.edge, target)]
                level, late = target, moment + self.edge
        if self.stop is not None:
            if self.stop <= late:
                raise StimulusError(f"{self.where}: stop is not after the last edge")
            points.append((self.stop, level))
        return points

    def text(self):
        # ngspice can read 2015p and 2015.0p as different doubles, which moves
        # its time steps and the last digits of some figures, so decimals keeps
        # the time format that a deck's figures were taken with
        pairs = [f"{time_text(time, self.decimals) if time else '0'} {level}"
                 for time, level in self.points()]
        head = " ".join(word for word in (self.name, self.plus, self.minus, self.prefix) if word)
        lines = [f"{head} pwl("]
        for start in range(0, len(pairs), POINTS_PER_LINE):
            lines.append("+ " + "  ".join(pairs[start:start + POINTS_PER_LINE]))
        lines[-1] += " )" + (f" {self.suffix}" if self.suffix else "")
        return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def parse(deck):
    """Sources of a deck's directives, each with the line numbers it spans."""
    sources, current = [], None
    for number, line in enumerate(deck.splitlines(), 1):
        if line.startswith(HEAD):
            current = Source(line, number)
            current.lines = [number]
            sources.append(current)
        elif line.startswith(SEGMENT):
            if current is None or current.lines[-1] != number - 1:
                raise StimulusError(f"line {number}: {SEGMENT} does not follow a {HEAD} line")
            current.add(line, number)
            current.lines.append(number)
        elif line.startswith("*@"):
            raise StimulusError(f"line {number}: unknown directive {line.split()[0]!r}")
    return sources


def expand(deck):
    """Deck text with every stimulus directive replaced by its PWL source."""
    sources = parse(deck)
    if not sources:
        return deck
    lines = deck.splitlines(keepends=True)
    for source in reversed(sources):
        first, last = source.lines[0], source.lines[-1]
        lines[first - 1:last] = [source.text()]
    return "".join(lines)
