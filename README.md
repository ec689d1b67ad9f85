# Gemtwin

Gemtwin is a simultaneous-bidirectional die-to-die lane on the ASAP7 predictive
PDK. One single-ended 50 ohm package wire carries 16 Gb/s NRZ in each direction
at once. The far end forwards an 8 GHz clock on a matched pair, this end samples
the far data with a rotated copy of that clock and launches its own data from
the unrotated copy, so the lane needs no PLL. A 1/8-scale replica driver into a
resistor ladder removes this end's own signal from the line, and a peaking CTLE
with an offset-margining DAC feeds four quarter-rate StrongARM comparators. The
circuits are hand-written SPICE on LVT FinFETs at 0.7 V, the channel is a
coupled RLGC model of a 25 mm organic-package stripline, and the testbenches,
model and measurements are Python.

## Block diagram

```
 d[7:0] ──► tx_serializer ──► tx_driver (SST 50 ohm, mid idle) ──┬── pad ══ 25 mm line ══ far end
  2 GHz     8:4, retime, 4:1       │ txd                         │          (2 neighbours)
                                   ├──► tx_replica ── ref ───┐   │ pad
                                   │                         ▼   ▼
                                   └──────────────────► rx_ctle (hybrid input) ◄── rx_margin_dac
                                                             │ outp/outn
 rxd[7:0] ◄── rx_retimer ◄── 4 × rx_comparator ◄─────────────┘
  2 GHz           ▲                ▲ rck_0..270 (4 GHz)
                  │                │
 ckp/ckn ═► clk_receiver ─► clk_dcc ─► clk_divider ─┬─► clk_rotator ─► comparators, retimer
 8 GHz pair                 duty trim   4 GHz I/Q   └─► tx_clock_buffer ─► tx_serializer
```

## Results

The table gives every figure that the lane has met or measured so far, with the
specification's limit. "Schematic" means a transistor-level ngspice run of the
hand-written blocks with estimated wire loads (no layout exists). Rows that are
not met or not built yet are listed in `signoff/pending`.

RESULTS_TABLE

## Set-up

On a fresh machine with the tools listed below, two commands cover the normal
use:

```
make lane     # installs the Python packages and runs the lane at typical
make check    # installs the Python packages, runs the tests and the sign-off
```

`make lane` writes its figures to the terminal and its run folder to
`build/lane/tt`. `make check` runs pytest and then
`signoff run signoff/gemtwin.toml`. Block testbenches are make targets
(`make ctle`, `make ctle-cases`, `make serializer`, `make clock`, and others in
the Makefile), each at `CORNER=tt` unless another corner is given.

## Tools

The project needs ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 PDK
under `PDK_ROOT`, Python 3.11 with NumPy, SciPy, scikit-rf, matplotlib and
pytest (installed by the make targets from `requirements.txt`), and `signoff`,
the project's sign-off command. Only SIGNOFF PASS, the last line of
`signoff run`, is signed off. SIGNOFF OPEN means that every failing item stands
on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, `lane.sp` above them, and the generated channel ladder |
| `benches/lane.py` | the lane testbench (bench `lane` of the sign-off) |
| `benches/blocks/` | block testbenches |
| `benches/behavioural/` | behavioural stand-ins used to prove the lane testbench |
| `gemtwin/` | channel model, PRBS, bit comparison, measurements and plots |
| `tools/` | generators of the rotator and DAC netlists |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `doc/` | datasheet, design review record, design failures and plots |
