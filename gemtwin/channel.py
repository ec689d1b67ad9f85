# ----------------------------------------------------------------------------
# channel.py : coupled stripline model and its ngspice ladder
# ----------------------------------------------------------------------------
import argparse
import resource
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import nnls

from gemtwin import spice

C0 = 299792458.0

# ----------------------------------------------------------------------------
# Line
# ----------------------------------------------------------------------------
# The skin term carries its internal inductance, (1 + j) sqrt(f), so it stays
# causal. With that term 2.9 ohm/mm gives 7.5 dB at 8 GHz, and 2.63 ohm/mm
# gives the 7.0 dB that the specification states.

LENGTH      = 25e-3      # m
Z_LINE      = 50.0       # ohm, lossless limit
EPS_R       = 3.5        # at F_REF
F_REF       = 8e9        # Hz
R_DC        = 0.5e3      # ohm/m
R_SKIN      = 2.63e3     # ohm/m at F_REF, grows as sqrt(f)
TAN_DELTA   = 0.02       # at F_REF
K_BACKWARD  = 0.01       # near-end coefficient to each neighbour
Z_PORT      = 50.0       # ohm

# Djordjevic-Sarkar dielectric, flat loss between these two frequencies
F_DIELECTRIC_LOW  = 10e6
F_DIELECTRIC_HIGH = 1e12

# Conductor order inside the data group: neighbour a, data, neighbour b
LINES = ("a", "d", "b")
DATA = 1

# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------

# Each lumped loss group is a small series discontinuity, and the groups
# reflect in phase near GROUPS / (2 TD). Fewer than 16 groups put that peak
# below 30 GHz, and fewer than 48 sections let the LC ladder lag the line
# by more than 10 degrees at 20 GHz.
SECTIONS    = 48                          # LC sections per line
GROUPS      = 16                          # lumped loss groups per line
SKIN_POLES  = np.logspace(7.0, 11.5, 8)   # Hz, R-L cell corners
DEBYE_POLES = np.logspace(7.5, 11.5, 5)   # Hz, R-C branch corners
FIT_BAND    = (50e6, 60e9)                # Hz

LADDER_FILE = spice.ROOT / "spice" / "channel.sp"
RUN_DIR     = spice.ROOT / "build" / "blocks" / "channel"


# ----------------------------------------------------------------------------
# Per-unit-length parameters
# ----------------------------------------------------------------------------

def velocity():
    return C0 / np.sqrt(EPS_R)


def capacitance_matrix(count=3):
    """Maxwell capacitance per metre at F_REF, each line coupled to its neighbours."""
    self_c = 1.0 / (Z_LINE * velocity())
    # homogeneous line: Kb = (Lm/L + Cm/C) / 4 with Lm/L = Cm/C
    mutual = 2.0 * K_BACKWARD * self_c
    matrix = np.eye(count) * self_c
    for i in range(count - 1):
        matrix[i, i + 1] = matrix[i + 1, i] = -mutual
    return matrix


def inductance_matrix(capacitance):
    """External inductance per metre, L C = 1 / v^2 in a homogeneous dielectric."""
    return np.linalg.inv(capacitance) / velocity() ** 2


def permittivity(f):
    """Complex relative permittivity eps' - j eps'' (Djordjevic-Sarkar)."""
    w1, w2 = 2 * np.pi * F_DIELECTRIC_LOW, 2 * np.pi * F_DIELECTRIC_HIGH

    def shape(freq):
        w = 2 * np.pi * np.asarray(freq, dtype=float)
        return np.log((w2 + 1j * w) / (w1 + 1j * w)) / np.log(w2 / w1)

    at_ref = shape(F_REF)
    spread = EPS_R * TAN_DELTA / -at_ref.imag
    eps_inf = EPS_R - spread * at_ref.real
    return eps_inf + spread * shape(f)


def skin_impedance(f):
    """Internal impedance of the skin layer per metre, Rs (1 + j) sqrt(f / f_ref)."""
    return R_SKIN * (1 + 1j) * np.sqrt(np.asarray(f, dtype=float) / F_REF)


# ----------------------------------------------------------------------------
# Multiconductor line
# ----------------------------------------------------------------------------

def line_admittance(f, capacitance, length=LENGTH):
    """Y parameters of a uniform coupled line, near ports first.

    With Z = z_int + jw L and Y = y C, and L C = 1 / v^2 in a homogeneous
    dielectric, the eigenvectors T of C diagonalise Z Y at every frequency,
    so each mode m is a scalar line with z_m = z_int + jw / (v^2 c_m), y_m = y c_m.
    """
    # the DC point is taken at 1 Hz, where the line is already its DC resistance
    f = np.maximum(np.asarray(f, dtype=float), 1.0)
    w = 2 * np.pi * f
    modal_c, modes = np.linalg.eigh(capacitance)
    z = (R_DC + skin_impedance(f))[:, None] + 1j * w[:, None] / (velocity() ** 2 * modal_c)
    y = (1j * w * permittivity(f) / EPS_R)[:, None] * modal_c
    gamma = np.sqrt(z * y)
    zc = np.sqrt(z / y)
    own = 1 / (zc * np.tanh(gamma * length))
    across = -1 / (zc * np.sinh(gamma * length))

    def physical(modal):
        return np.einsum("ij,fj,kj->fik", modes, modal, modes)

    near, far = physical(own), physical(across)
    return np.block([[near, far], [far, near]])


def network(f, count=3, name="data group"):
    """S parameters between Z_PORT ports: near ends 0..n-1, then far ends."""
    y = line_admittance(f, capacitance_matrix(count))
    s = skrf.network.y2s(y, z0=Z_PORT)
    return skrf.Network(f=np.asarray(f, dtype=float), s=s, z0=Z_PORT, f_unit="Hz",
                        name=name)


def data_terms(f):
    """Data S21, data S11 and NEXT from neighbour a to the data near end."""
    s = network(f).s
    near, far = DATA, DATA + len(LINES)
    return s[:, far, near], s[:, near, near], s[:, near, 0]


def loss_db(f=F_REF):
    through, _, _ = data_terms(np.atleast_1d(f))
    return -20 * np.log10(np.abs(through))


# ----------------------------------------------------------------------------
# Rational fits for the ladder
# ----------------------------------------------------------------------------

def _fit_band(points=400):
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), points)


def skin_cells():
    """Resistances of parallel R-L cells (per metre) whose series sum follows
    the skin impedance. Cell k is R_k || L_k with R_k / L_k = 2 pi SKIN_POLES[k]."""
    f = _fit_band()
    w = 2 * np.pi * f
    target = skin_impedance(f)
    corner = 2 * np.pi * SKIN_POLES
    basis = (1j * w[:, None] / corner) / (1 + 1j * w[:, None] / corner)

    # weight each part by the line's own total, so loss and delay are both held
    inductance = Z_LINE / velocity()
    real_weight = 1 / (R_DC + target.real)
    imag_weight = 1 / (w * inductance + target.imag)
    matrix = np.vstack([basis.real * real_weight[:, None], basis.imag * imag_weight[:, None]])
    rhs = np.concatenate([target.real * real_weight, target.imag * imag_weight])
    resistance, _ = nnls(matrix, rhs)
    return resistance, resistance / corner


def skin_fit_impedance(f, resistance, inductance):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return np.sum(1j * w[:, None] * inductance * resistance
                  / (resistance + 1j * w[:, None] * inductance), axis=1)


def debye_branches():
    """Fractions of the reference capacitance: a bare part and series R-C
    branches with time constants 1 / (2 pi DEBYE_POLES), fitted to eps(f) / EPS_R."""
    f = _fit_band()
    w = 2 * np.pi * f
    target = 1j * w * permittivity(f) / EPS_R
    tau = 1 / (2 * np.pi * DEBYE_POLES)
    basis = np.hstack([1j * w[:, None], 1j * w[:, None] / (1 + 1j * w[:, None] * tau)])
    weight = 1 / np.abs(target)
    matrix = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    rhs = np.concatenate([(target * weight).real, (target * weight).imag])
    fraction, _ = nnls(matrix, rhs)
    return fraction[0], fraction[1:], tau


def debye_fit_admittance(f, bare, fraction, tau):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return 1j * w * (bare + np.sum(fraction / (1 + 1j * w[:, None] * tau), axis=1))


def fit_errors():
    """Worst relative errors of the fits over FIT_BAND."""
    f = _fit_band()
    w = 2 * np.pi * f
    resistance, inductance = skin_cells()
    skin = skin_fit_impedance(f, resistance, inductance)
    target = skin_impedance(f)
    bare, fraction, tau = debye_branches()
    shunt = debye_fit_admittance(f, bare, fraction, tau)
    wanted = 1j * w * permittivity(f) / EPS_R
    return {
        "skin_r_error": np.max(np.abs(skin.real - target.real) / (R_DC + target.real)),
        "skin_x_error": np.max(np.abs(skin.imag - target.imag)
                               / (w * Z_LINE / velocity() + target.imag)),
        "dielectric_g_error": np.max(np.abs(shunt.real - wanted.real) / wanted.real),
        "dielectric_c_error": np.max(np.abs(shunt.imag - wanted.imag) / wanted.imag),
    }


# ----------------------------------------------------------------------------
# Ladder netlist
# ----------------------------------------------------------------------------

def _value(x):
    return f"{x:.6g}"


def _skin_subcircuit():
    step = LENGTH / GROUPS
    resistance, inductance = skin_cells()
    lines = [".subckt skin p n", f"r0 p s1 {_value(R_DC * step)}"]
    for k, (r, l) in enumerate(zip(resistance, inductance), start=1):
        tail = "n" if k == len(resistance) else f"s{k + 1}"
        lines.append(f"r{k} s{k} {tail} {_value(r * step)}")
        lines.append(f"l{k} s{k} {tail} {_value(l * step)}")
    return lines + [".ends skin", ""]


def _dielectric_subcircuit(name, ground):
    step = LENGTH / GROUPS
    _, fraction, tau = debye_branches()
    lines = [f".subckt {name} n"]
    for k, (part, t) in enumerate(zip(fraction, tau), start=1):
        cap = part * ground * step
        lines.append(f"r{k} n t{k} {_value(t / cap)}")
        lines.append(f"c{k} t{k} 0 {_value(cap)}")
    return lines + [f".ends {name}", ""]


def _dielectric_name(count, i):
    if count == 1:
        return "dielectric_single"
    return "dielectric_inner" if 0 < i < count - 1 else "dielectric_outer"


def _ladder_body(count, node_names, ends):
    """Element lines for count lines of SECTIONS sections each.

    node_names[i] is the prefix of line i, ends[i] its (near, far) pins.
    """
    capacitance = capacitance_matrix(count)
    inductance = inductance_matrix(capacitance)
    bare, _, _ = debye_branches()
    step = LENGTH / SECTIONS
    per_group = SECTIONS // GROUPS
    ground = capacitance.sum(axis=1)

    def node(i, j):
        if j == 0:
            return ends[i][0]
        if j == SECTIONS:
            return ends[i][1]
        return f"{node_names[i]}{j}"

    lines = []
    for j in range(SECTIONS):
        lines.append(f"* section {j + 1}")
        lossy = j % per_group == (per_group - 1) // 2
        for i in range(count):
            head, tail = node(i, j), node(i, j + 1)
            name = node_names[i]
            if lossy:
                middle = f"{name}{j + 1}s"
                lines.append(f"l{name}{j + 1} {head} {middle} {_value(inductance[i, i] * step)}")
                lines.append(f"x{name}{j + 1} {middle} {tail} skin")
            else:
                lines.append(f"l{name}{j + 1} {head} {tail} {_value(inductance[i, i] * step)}")
        for i in range(count):
            for k in range(i + 1, count):
                coupling = inductance[i, k] / np.sqrt(inductance[i, i] * inductance[k, k])
                lines.append(f"k{node_names[i]}{node_names[k]}{j + 1} "
                             f"l{node_names[i]}{j + 1} l{node_names[k]}{j + 1} "
                             f"{_value(coupling)}")

    # shunt capacitance at every node, half a section at each end
    lines.append("* shunt")
    for j in range(SECTIONS + 1):
        share = 0.5 if j in (0, SECTIONS) else 1.0
        for i in range(count):
            cap = bare * ground[i] * step * share
            lines.append(f"cg{node_names[i]}{j} {node(i, j)} 0 {_value(cap)}")
            for k in range(i + 1, count):
                if capacitance[i, k] != 0:
                    lines.append(f"cm{node_names[i]}{node_names[k]}{j} {node(i, j)} "
                                 f"{node(k, j)} {_value(-capacitance[i, k] * step * share)}")
        if j % per_group == per_group // 2:
            for i in range(count):
                lines.append(f"xd{node_names[i]}{j} {node(i, j)} {_dielectric_name(count, i)}")
    return lines


def ladder_text():
    rule = "* " + "-" * 76
    lines = [rule, "* channel.sp : 25 mm stripline ladders for data group and clock pair", rule,
             "* Generated by `python3 -m gemtwin.channel` from gemtwin/channel.py.",
             "* Do not edit: change the model and regenerate.",
             f"* {SECTIONS} LC sections per line, loss lumped in {GROUPS} groups, "
             f"{len(SKIN_POLES)} skin cells,",
             f"* {len(DEBYE_POLES)} dielectric branches. Ground is node 0.",
             ""]
    # the skin chain and dielectric branches of one lumped loss group
    lines += [rule, "* Loss of one group", rule]
    lines += _skin_subcircuit()
    group = capacitance_matrix(3).sum(axis=1)
    lines += _dielectric_subcircuit("dielectric_outer", group[0])
    lines += _dielectric_subcircuit("dielectric_inner", group[1])
    lines += _dielectric_subcircuit("dielectric_single", capacitance_matrix(1)[0, 0])

    lines += [rule, "* Data line between neighbours a and b", rule,
              ".subckt channel dn df an af bn bf"]
    lines += _ladder_body(3, ["a", "d", "b"], [("an", "af"), ("dn", "df"), ("bn", "bf")])
    lines += [".ends channel", ""]

    lines += [rule, "* One uncoupled line", rule, ".subckt stripline n f"]
    lines += _ladder_body(1, ["w"], [("n", "f")])
    lines += [".ends stripline", ""]

    lines += [rule, "* Forwarded clock pair, length matched", rule,
              ".subckt clock_pair pn pf nn nf",
              "xp pn pf stripline",
              "xn nn nf stripline",
              ".ends clock_pair", ""]
    return "\n".join(lines)


def write_ladder(path=LADDER_FILE):
    Path(path).write_text(ladder_text())
    return path


# ----------------------------------------------------------------------------
# Waveforms from the model
# ----------------------------------------------------------------------------

EDGE      = 15e-12      # s, 0 to 100% ramp of the bench source
UI        = 62.5e-12    # s
AMPLITUDE = 0.7         # V, open-circuit source
START     = 100e-12     # s
STEP      = 0.5e-12     # s
WINDOW    = 8192e-12    # s
F_MODEL   = 200e9       # Hz, S21 is taken as zero above
LONG      = 3e-9        # s, a step within the FFT window


def trapezoid(t, width, edge=EDGE, start=START, amplitude=AMPLITUDE):
    """Source as ngspice PULSE draws it, width measured at half amplitude."""
    rise = np.clip((t - start) / edge, 0, 1)
    fall = np.clip((t - start - width) / edge, 0, 1)
    return amplitude * (rise - fall)


def model_response(width, edge=EDGE, term=0):
    """Far-end data voltage for a Z_PORT source of the trapezoid into the data
    near end, every other port terminated; term picks S21 (0) or NEXT (1)."""
    count = int(round(WINDOW / STEP))
    t = np.arange(count) * STEP
    source = trapezoid(t, width, edge)
    f = np.fft.rfftfreq(count, STEP)
    inside = f <= F_MODEL
    transfer = np.zeros(len(f), dtype=complex)
    through, _, crosstalk = data_terms(f[inside])
    transfer[inside] = (through, crosstalk)[term]
    # a matched source launches half its open-circuit voltage
    return t, np.fft.irfft(np.fft.rfft(source) * transfer / 2, count)


def pulse_figures(t, v):
    peak = np.argmax(v)
    return {"peak": v[peak], "peak_time": t[peak]}


def step_figures(t, v, final=None):
    """20-to-80% rise of a step, measured against its value 1 ns after the start."""
    if final is None:
        final = np.interp(START + 1e-9, t, v)
    low = t[np.argmax(v >= 0.2 * final)]
    high = t[np.argmax(v >= 0.8 * final)]
    return {"final": final, "rise": high - low, "t50": t[np.argmax(v >= 0.5 * final)]}


# ----------------------------------------------------------------------------
# Ladder runs in ngspice
# ----------------------------------------------------------------------------

PORTS = ("dn", "df", "an", "af", "bn", "bf")


def _instance(tag, driven=None, source=None, loads=None):
    """A channel instance whose ports are Z_PORT terminations, one of them driven."""
    loads = loads or {}
    nodes = {port: f"{tag}_{port}" for port in PORTS}
    lines = [f"x{tag} " + " ".join(nodes[p] for p in PORTS) + " channel"]
    for port in PORTS:
        if port == driven:
            lines.append(f"v{tag} {tag}_src 0 {source}")
            lines.append(f"rs{tag} {tag}_src {nodes[port]} {Z_PORT:g}")
        else:
            lines.append(f"r{tag}_{port} {nodes[port]} 0 {Z_PORT:g}")
        lines += [line.format(node=nodes[port]) for line in loads.get(port, [])]
    return lines


def _pulse_source(width, edge=EDGE, amplitude=AMPLITUDE):
    flat = width - edge
    return f"pulse(0 {amplitude:g} {START:g} {edge:g} {edge:g} {flat:g} 1)"


def _run(title, body, control, folder):
    deck = "\n".join([title, f".include {LADDER_FILE}", *body, ".control", *control,
                      "rusage all", ".endc", ".end", ""])
    folder = RUN_DIR / folder
    figures = spice.run(deck, folder)
    return folder, figures


def _read_columns(path, columns):
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise spice.SimulationError(f"ngspice wrote no waveform to {path}")
    data = np.loadtxt(path)
    return [data[:, k] for k in columns]


def ladder_transient(folder="transient", stop=2e-9):
    """Ladder pulse, step and NEXT step, each into its own copy of the channel."""
    long_step = _pulse_source(LONG)
    body = (_instance("p", "dn", _pulse_source(UI)) + _instance("s", "dn", long_step)
            + _instance("x", "an", long_step))
    control = [f"tran {STEP:g} {stop:g} 0 {STEP:g}",
               "wrdata wave.txt v(p_df) v(s_df) v(x_dn)"]
    folder, _ = _run("channel ladder transient", body, control, folder)
    t, pulse, step, crosstalk = _read_columns(folder / "wave.txt", (0, 1, 3, 5))
    return t, pulse, step, crosstalk


def ladder_ac(folder="ac", points=20):
    """Ladder S21, S11 and NEXT from an AC run."""
    body = _instance("t", "dn", "dc 0 ac 2") + _instance("x", "an", "dc 0 ac 2")
    control = [f"ac dec {points} 10meg 50g",
               "wrdata ac.txt v(t_df) v(t_dn) v(x_dn)"]
    folder, _ = _run("channel ladder ac", body, control, folder)
    f, s21r, s21i, s11r, s11i, nr, ni = _read_columns(folder / "ac.txt", (0, 1, 2, 4, 5, 7, 8))
    return f, s21r + 1j * s21i, s11r + 1j * s11i - 1, nr + 1j * ni


def ladder_cpu(folder="cpu", stop=15e-9):
    """CPU seconds of a ladder-only transient with every line switching."""
    clock = f"pulse(0 {AMPLITUDE:g} 0 {EDGE:g} {EDGE:g} {UI - EDGE:g} {2 * UI:g})"
    slow = f"pulse(0 {AMPLITUDE:g} 0 {EDGE:g} {EDGE:g} {3 * UI - EDGE:g} {6 * UI:g})"
    body = ["xc dn df an af bn bf channel",
            f"vd sd 0 {clock}", f"rdn sd dn {Z_PORT:g}", f"rdf df 0 {Z_PORT:g}",
            f"va sa 0 {slow}", f"ran sa an {Z_PORT:g}", f"raf af 0 {Z_PORT:g}",
            f"rbn bn 0 {Z_PORT:g}", f"vb sb 0 {slow}", f"rbf sb bf {Z_PORT:g}",
            "xk pn pf nn nf clock_pair",
            f"vp sp 0 {clock}", f"rpn sp pn {Z_PORT:g}", f"rpf pf 0 {Z_PORT:g}",
            f"rnn nn 0 {Z_PORT:g}", f"rnf nf 0 {Z_PORT:g}"]
    control = [f"tran {STEP:g} {stop:g} 0 {STEP:g}",
               "meas tran ladder_far_peak max v(df)"]
    folder, figures = _run("channel ladder cpu", body, control, folder)
    log = (folder / "deck.log").read_text()
    found = {}
    for line in log.splitlines():
        if line.startswith("Total analysis time") or line.startswith("Circuit Equations"):
            key, value = line.split("=")
            found[key.strip()] = float(value)
    return found


# ----------------------------------------------------------------------------
# Far-end pad reflection
# ----------------------------------------------------------------------------

PAD = 150e-15            # F, pad and ESD at each end
LAUNCH_EDGE = 25e-12     # s, 0 to 100%, so 15 ps from 20 to 80%


def reflection(folder="reflection"):
    """Near-pad voltage with the far pad capacitance, less the same run without it.

    A 0.7 V step behind Z_PORT launches about 350 mV at the near pad. Both
    runs keep the near pad, so only the far pad's reflection remains.
    """
    step = _pulse_source(LONG, edge=LAUNCH_EDGE)
    near_pad = {"dn": [f"c{{node}} {{node}} 0 {PAD:g}"]}
    both_pads = {"dn": near_pad["dn"], "df": [f"c{{node}} {{node}} 0 {PAD:g}"]}
    body = _instance("r", "dn", step, both_pads) + _instance("m", "dn", step, near_pad)
    control = [f"tran {STEP:g} 1.2n 0 {STEP:g}", "wrdata near.txt v(r_dn) v(m_dn)"]
    folder, _ = _run("channel far pad reflection", body, control, folder)
    t, with_pad, without_pad = _read_columns(folder / "near.txt", (0, 1, 3))
    difference = with_pad - without_pad
    peak = np.argmax(np.abs(difference))
    edge = START + LAUNCH_EDGE / 2
    launched = np.interp(edge + LAUNCH_EDGE, t, without_pad)
    return {"reflection_launch_mv": 1e3 * launched,
            "reflection_peak_mv": 1e3 * difference[peak],
            "reflection_peak_time_ps": 1e12 * (t[peak] - edge),
            "reflection_peak_ui": (t[peak] - edge) / UI}


# ----------------------------------------------------------------------------
# Plot and command line
# ----------------------------------------------------------------------------

PLOT_FILE = spice.ROOT / "doc" / "channel_loss.png"


def plot(path=PLOT_FILE, with_ladder=True):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.logspace(7, np.log10(50e9), 400)
    through, _, crosstalk = data_terms(f)
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.semilogx(f / 1e9, 20 * np.log10(np.abs(through)), color="C0", label="S21 data, model")
    axis.semilogx(f / 1e9, 20 * np.log10(np.abs(crosstalk)), color="C1", label="NEXT a to d, model")
    if with_ladder:
        fl, s21, _, next_ = ladder_ac()
        axis.semilogx(fl / 1e9, 20 * np.log10(np.abs(s21)), "C0--", label="S21, ladder")
        axis.semilogx(fl / 1e9, 20 * np.log10(np.abs(next_)), "C1--", label="NEXT, ladder")
    axis.axvline(F_REF / 1e9, color="0.6", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_ylim(-70, 2)
    axis.set_title(f"25 mm stripline, {loss_db(F_REF)[0]:.2f} dB at 8 GHz", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the channel ladder and report the model.")
    parser.add_argument("--reflection", action="store_true",
                        help="far-end pad reflection seen at the near pad")
    parser.add_argument("--plot", action="store_true", help=f"write {PLOT_FILE.name}")
    parser.add_argument("--cpu", action="store_true", help="time a 15 ns ladder transient")
    args = parser.parse_args(argv)

    figures = {"loss_8ghz_db": loss_db(F_REF)[0]}
    figures.update(fit_errors())
    try:
        write_ladder()
        if args.plot:
            plot()
        if args.reflection:
            figures.update(reflection())
        if args.cpu:
            start = _child_cpu()
            found = ladder_cpu()
            figures["ladder_equations"] = found.get("Circuit Equations", float("nan"))
            figures["ladder_analysis_s"] = found.get("Total analysis time (seconds)", float("nan"))
            figures["ladder_cpu_s"] = _child_cpu() - start
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
