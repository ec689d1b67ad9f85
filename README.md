# Gemtwin

Gemtwin is a simultaneous-bidirectional die-to-die lane on the ASAP7 predictive
PDK. One single-ended 50 ohm package wire carries 16 Gb/s NRZ in each direction
at once. The far end forwards an 8 GHz clock on a matched pair, this end samples
the far data with a rotated copy of that clock and launches its own data from
the unrotated copy, so the lane needs no PLL. A 1/8-scale replica driver into a
resistor ladder removes this end's own signal from the line, and a peaking CTLE
with an offset-margining DAC feeds four quarter-rate StrongARM comparators. The
rotator interpolates four 8 GHz phases, and a second divider makes the four
sampling clocks from the rotated pair. The circuits are hand-written SPICE on
LVT FinFETs at 0.7 V, the channel is a coupled RLGC model of a 25 mm
organic-package stripline, the logic that trains the lane is SystemVerilog,
and the testbenches, the model and the measurements are Python.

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
 ckp/ckn ═► clk_receiver ─► clk_dcc ─┬─► clk_divider ─► tx_clock_buffer ─► tx_serializer
 8 GHz pair                duty trim  │    4 GHz I/Q
                                      └─► clk_rotator ─► clk_divider (RX copy) ─► comparators, retimer
                                          8 GHz polyphase,  rck_0..270
                                          two interpolators

 rtl/ (16 lanes): 32:8 and 8:32 stages, PRBS7/31, bit slip, error counters,
 code registers and decoders, training engine on the configuration clock
```

## Results

The table gives every figure that the lane has met or measured so far, with the
specification's limit. "Schematic" means a transistor-level ngspice run of the
hand-written blocks with estimated wire loads (no layout exists). Rows that are
not met or not built yet are listed in `signoff/pending`.

The lane rows come from a whole `.ci/run` on a clean clone, which ends in
`signoff run signoff/gemtwin.toml` (bench `lane`, `benches/lane.py`). The
bench runs the whole
transistor lane through the channel with PRBS7 both ways at once for 160 UI
after 2 ns of settling. ngspice's
devices are noiseless in transient, so a run of a few hundred bits proves no
low error rate.

| Figure | Result | Limit | Source | Bits | Command |
|---|---|---|---|---|---|
| PRBS7 errors received, both ways at once, tt | 0 | 0 | schematic | 152 | `signoff run` (bench `lane`) |
| PRBS7 errors at the far slicer, both ways at once, tt | 0 | 0 | schematic | 152 | `signoff run` (bench `lane`) |
| PRBS7 bits checked each way after settling, tt | 152 | at least 127 | schematic | 152 | `signoff run` (bench `lane`) |
| Energy, one end over 32 Gb/s, tt | 0.112 pJ/bit (3.57 mW) | 0.5 pJ/bit (stretch 0.35) | schematic | 152 | `signoff run` (bench `lane`) |
| PRBS7 errors received / sent, ss_cold | 0 / 0 | 0 | schematic | 152 | `signoff run` (bench `lane`) |
| PRBS7 errors received / sent, ff_cold | 0 / 0 | 0 | schematic | 152 | `signoff run` (bench `lane`) |
| PRBS7 errors received / sent, ss_hot | words out of order / 0 | 0 | schematic | 152 | `signoff run` (bench `lane`) |
| CTLE gain, pad - ref to outp - outn, DC / 8 GHz, peak code 2, tt | 0.678 / 1.645 (7.7 dB) | none | schematic | AC | `make ctle` |
| CTLE output common mode, tt | 0.465 V | none | schematic | DC | `make ctle` |
| Far level droop over 1024 far zeros, CTLE output, worst corner | 0.19 % | 1 % (own row) | schematic | 1152 | `signoff run` (bench `ctle_cases`) |
| Far swing change between local 0 and 1, worst corner | 0.32 % | 1 % (own row) | schematic | step | `signoff run` (bench `ctle_cases`) |
| Serializer setup / hold at the 4:1 mux, worst stream, tt | 105.5 / 81.9 ps | none | schematic | 64 | `make serializer` |
| Margin DAC range / largest step, nominal devices, tt | 112.2 mV / 1.25 mV | 75 mV / 2 mV over 8 seeds (bench not built) | schematic | DC | `make dac` |
| Rotator largest step / INL, nominal devices, tt | 3.23 ps / 12.2 ps | 3 ps at the slow corners (bench not built) | schematic | 128 codes | `make rotator` |
| Comparator trim range / step at mid code, tt | -61.4 to +59.1 mV / 1.95 mV | 10 mV after trim (bench not built) | schematic | DC | `make comparator` |
| Channel loss at 8 GHz | 7.0 dB | 7 dB | model | AC | `make channel` |
| Far-pad reflection at the near pad | -9.5 mV at 5.5 UI | 5 mV booked in the echo budget | model | step | `make reflection` |

The energy figure counts every supply current of the lane's twelve blocks,
the forwarded-clock path included, over the 32 Gb/s carried both ways. The
bench's own sources and the 32:8 stand-in flip-flops have their own supply.

Until the logic and the model exist, the lane bench finds its own codes. A
3.5 ns run of the lane deck at rot 0 and launch 0 maps the far eye at the CTLE
output against sampling phase. A short comparator run finds the aperture
(the delay from the clock crossing to the effective sampling instant) by
bisection. The rotator code is the one whose four sampling instants see the
widest worst-case opening, first on the rotator's nominal 1.95 ps step and
then with the rotator block's own delays at that code. The launch code is the
one whose echo edges lie furthest from the four sampling instants, from the
TX clock buffer's delay at each of its 8 codes. Every other code is at its
mid or nominal value: trims at 32, step 16, tail 8, dcc 8, peak 2, dac 0.

At ss_hot the received bits are right, but comparators 2 and 3 take the bit
after the one they should, because the rotator's rck_180 and rck_270 sit about
27 ps off their quarter positions, so the bench counts every received bit of
the window as wrong. That row stands in `signoff/pending`.

The table below gives the wall time of each bench at each corner in that
whole run on 8 cores, with every run on its own core and a 1 ps lane step
(2 ps stopped the ff_cold lane at power-up). The lane's plan was 10 CPU
minutes at tt. It is missed because the lane holds about 3,900 BSIM-CMG
devices and each costs about 8 us an evaluation. The whole `.ci/run` took
about 62 minutes against the 40 planned.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lane | 58 min | 55 min | 59 min | 61 min |
| ctle_cases | 35 s | 32 s | 34 s | 30 s |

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
(`make ctle`, `make ctle-cases`, `make dac`, `make rotator`, `make quadrature`,
`make model`, `make logic`, `make logic-reset`, and others in the Makefile),
each at `CORNER=tt` unless another corner is given.

## Tools

The project needs ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 PDK
under `PDK_ROOT`, Icarus Verilog 13 (`iverilog`, `vvp`), Python 3.11 with
NumPy, SciPy, scikit-rf, matplotlib, pytest and cocotb 2.1 (installed by the
make targets from `requirements.txt`), and `signoff`, the project's sign-off
command. Only SIGNOFF PASS, the last line of `signoff run`, is signed off.
SIGNOFF OPEN means that every failing item stands on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, `lane.sp` above them, and the generated channel ladder |
| `rtl/` | the 16-lane logic in SystemVerilog |
| `benches/lane.py` | the lane testbench (bench `lane` of the sign-off) |
| `benches/model.py`, `benches/logic.py`, `benches/quadrature.py` | the model, logic and rotator quadrature benches |
| `benches/blocks/` | block testbenches |
| `benches/rtl/` | Icarus testbench modules: the analog stand-in driven by the model, two ends against each other, the reset test |
| `benches/behavioural/` | behavioural stand-ins used to prove the lane testbench |
| `gemtwin/` | channel model, code maps, PRBS, bit comparison, measurements, plots and the training harness |
| `gemtwin/model/` | block runs, pulse responses, statistical eye and the bit-by-bit model |
| `tools/` | generators of the rotator, DAC, TX clock buffer and serializer netlists |
| `tests/` | pytest tests, their own inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `doc/` | datasheet, design review record, design failures and plots |
