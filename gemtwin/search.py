# ----------------------------------------------------------------------------
# search.py : decision tables of the logic's code searches
# ----------------------------------------------------------------------------


class Replay:
    """Decision source that replays fixed answers and stops at their end."""

    class Exhausted(Exception):
        def __init__(self, code):
            self.code = code

    def __init__(self, answers):
        self.answers = list(answers)
        self.used = 0

    def __call__(self, code):
        if self.used == len(self.answers):
            raise self.Exhausted(code)
        self.used += 1
        return self.answers[self.used - 1]


def decision_table(search, decisions, error, name):
    """Code to apply after each decision path, by heap index.

    Index 1 is the empty path and index 2i + a follows index i by answer a.
    The entry is the code the search tries next, or the code it leaves once
    finished. search(decide) returns (tried, result, found). A search that
    needs more than `decisions` answers raises error.
    """
    table = [0] * (1 << (decisions + 1))
    for index in range(1, len(table)):
        answers = [int(bit) for bit in bin(index)[3:]]
        try:
            _, result, _ = search(Replay(answers))
        except Replay.Exhausted as asked:
            if len(answers) == decisions:
                raise error(f"the {name} search needs more than {decisions} decisions") from None
            table[index] = asked.code
        else:
            table[index] = result
    return table


def staircase(levels, stop, ramp):
    """PWL points of levels[i] = (time, value), each held from its time on."""
    times, values = [0.0], [levels[0][1]]
    for moment, level in levels[1:]:
        if level != values[-1]:
            times += [moment, moment + ramp]
            values += [values[-1], level]
    times.append(stop)
    values.append(values[-1])
    return times, values


def table_expression(answers, table):
    """Behavioural-source expression of the code that `table` gives after the
    decisions counted so far (node count), answers[n] holding decision n."""
    path = " + ".join(f"({answer} > 0.5 ? {2.0 ** -(number + 1):g} : 0)"
                      for number, answer in enumerate(answers))
    index = f"floor(pow(2, floor(v(count) + 0.5)) * (1 + {path}) + 1e-6)"
    points = ", ".join(f"{position - 0.4:g}, {code}, {position + 0.4:g}, {code}"
                       for position, code in enumerate(table) if position)
    return f"pwl({index}, {points})"
