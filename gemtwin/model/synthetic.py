# ----------------------------------------------------------------------------
# synthetic.py : analytic receiver tables with known answers
# ----------------------------------------------------------------------------
import numpy as np

from gemtwin.model.pulses import UI

STEP = 0.5e-12
ROT_STEP = 125e-12 / 64
LAUNCH_STEP = UI / 6


def raised(times, centre, half_width):
    """cos^2 bump, zero beyond half_width from its centre."""
    x = (np.asarray(times) - centre) / half_width
    return np.where(np.abs(x) < 1, np.cos(np.pi * x / 2) ** 2, 0.0)


def tables(cursor=0.08, far_peak=250e-12, isi=(), echo_step=0.004, echo_tail=0.003,
           echo_edge=0.03, edge_width=10e-12, best_step=16, best_tail=8, best_launch=3,
           best_rot=20, comparator_offsets=(0.010, -0.006, 0.018, -0.014), trim_step=0.002,
           dac_step=0.0008, dc_offset=0.0, cal_offset=0.0, supply_offset_per_volt=0.1,
           supply_difference=0.0, noise=0.0006, comparator_noise=0.001, duty_noise=0.001,
           jitter=0.5e-12, duty_residue=0.4e-12, best_dcc=8, duty_slope=0.005,
           crosstalk=0.0, rotator_inl=0.0):
    """Tables of an analytic receiver.

    The far pulse is a cos^2 bump one UI in half width, so its cursors one
    UI away are zero. isi[m] adds a cursor m + 1 UI after the main one. The
    echo is (step - best_step)*echo_step and (tail - best_tail)*echo_tail
    times bumps, plus an edge residue echo_edge*(w(u) - w(u - UI)) that
    follows each local transition. At best_launch the local edges sit half a
    UI from every sampling instant at best_rot.
    """
    length = 24 * UI
    grid = STEP * np.arange(int(length / STEP) + 1)

    # far cursor and ISI
    far_start = far_peak - 2 * UI
    far_times = far_start + grid
    far_values = cursor * raised(far_times, far_peak, UI)
    for index, amount in enumerate(isi):
        far_values += amount * raised(far_times, far_peak + (index + 1) * UI, UI)

    # sampling instants: comparator c at quarter positions, rot steps 125/64 ps
    codes = np.arange(64)
    sample_times = np.array([far_peak + comparator * UI + (codes - best_rot) * ROT_STEP
                             + rotator_inl * np.sin(2 * np.pi * codes / 64)
                             for comparator in range(4)])

    # local launch: at best_launch the pad edges are UI/2 from the instants
    launch_times = far_peak + UI / 2 + (np.arange(8) - best_launch) * LAUNCH_STEP

    # echo relative to the local pad edge
    echo_start = -UI
    echo_times = echo_start + grid
    bump = raised(echo_times, UI / 2, UI)
    tail_shape = np.where(echo_times > UI, np.exp(-(echo_times - UI) / (3 * UI)), 0.0)
    edge = echo_edge * (raised(echo_times, 0.0, edge_width) - raised(echo_times, UI, edge_width))
    step_codes = np.array([0.0, best_step, 31.0])
    tail_codes = np.array([0.0, best_tail, 15.0])
    step_values = np.array([(code - best_step) * echo_step * bump + edge for code in step_codes])
    tail_values = np.array([(code - best_tail) * echo_tail * tail_shape + edge for code in tail_codes])

    # crosstalk: near-end neighbours only, a bump at their launch plus the line
    neighbour_starts = np.full(4, -UI)
    neighbour_values = np.array([crosstalk * raised(-UI + grid, UI, UI) * (index % 2 == 0)
                                 for index in range(4)])
    neighbour_launches = np.full(4, 0.3 * UI)

    trims = np.arange(64)
    trim_offsets = np.array([offset + (trims - 32) * trim_step for offset in comparator_offsets])
    dac_offsets = np.arange(-128, 128) * dac_step
    duty_inputs = (np.arange(16) - best_dcc - 0.3) * duty_slope

    values = {"pulse_step": STEP, "far_start": far_start, "far_values": far_values,
              "echo_start": echo_start, "echo_step_codes": step_codes,
              "echo_step_values": step_values, "echo_tail_codes": tail_codes,
              "echo_tail_values": tail_values, "step_reference": float(best_step),
              "tail_reference": float(best_tail), "neighbour_starts": neighbour_starts,
              "neighbour_values": neighbour_values, "neighbour_launches": neighbour_launches,
              "launch_times": launch_times, "sample_times": sample_times,
              "dac_offsets": dac_offsets, "trim_offsets": trim_offsets,
              "duty_inputs": duty_inputs, "cal_offset": cal_offset, "dc_offset": dc_offset,
              "supply_offset_per_volt": supply_offset_per_volt,
              "supply_difference": supply_difference, "noise_ctle": noise,
              "noise_comparator": comparator_noise, "noise_duty": duty_noise,
              "jitter_rms": jitter, "duty_residue": duty_residue, "peak": 2.0,
              "turn": 125e-12}
    notes = {"source": "synthetic", "best": {"step": best_step, "tail": best_tail,
                                             "launch": best_launch, "rot": best_rot,
                                             "dcc": best_dcc}}
    return values, notes
