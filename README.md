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

The table gives the figures that the lane has met or measured so far, with
the specification's limit. "Schematic" means a transistor-level ngspice run of
the hand-written blocks with estimated wire loads (no layout exists); "model"
means the statistical model built from block runs at that corner. Rows that
are not met or not built yet are listed in `signoff/pending`, and the
datasheet (`doc/datasheet.rst`) has the block figures.

The lane, model, quadrature, logic and ctle_cases rows come from a whole
`.ci/run` on a clean clone of commit b23a2c6 (`signoff run`, all four
corners), run on this machine with 8 cores. The lane bench runs the whole
transistor lane through the channel with PRBS7 both ways at once for 144 UI
after 2.25 ns of settling, on the codes that the logic trained on the model
at that corner. ngspice's devices are noiseless in transient, so a run of a
few hundred bits proves no low error rate.

That run ended SIGNOFF FAIL on one item: model_agreement at ff_cold, 306%.
Training there took step code 29, and the model held the echo only at step
codes 8, 16 and 24 and extrapolated beyond them, so it promised a 100.8 mV
eye where the transistors gave 24.8 mV (still 0 errors both ways). The
model now measures step codes 0 and 31 as well, in windows after the
held-out window so that the other windows keep their place. Single model
bench runs with that change gave the CI run's figures at ss_hot (83.4 mV,
0.480 UI) and took step 31, now a measured code, at ff_cold (44.1 mV). The
fix has not been through a whole CI run yet.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Source | Bits |
|---|---|---|---|---|---|---|---|
| PRBS7 errors received, both ways at once | 0 | 0 | 0 | 0 | 0 | schematic | 136 to 144 |
| PRBS7 errors at the far slicer, both ways at once | 0 | 0 | 0 | 0 | 0 | schematic | 136 to 144 |
| PRBS7 bits checked, received / sent | 136 / 136 | 136 / 144 | 136 / 136 | 144 / 136 | at least 127 | schematic | |
| Far slicer opening | 66.0 mV | 42.3 mV | 75.8 mV | 105.5 mV | none | schematic | 136 |
| Power of one end, energy over 32 Gb/s | 3.91 mW, 0.122 pJ/bit | 3.43 mW, 0.107 pJ/bit | 2.76 mW, 0.086 pJ/bit | 5.45 mW, 0.170 pJ/bit | 0.5 pJ/bit at tt (stretch 0.35) | schematic | 136 |
| Model against transistors, eye height | 3.5 % | 11.6 % | 0.05 % | 306 % (missed, see above) | 20 % | model and schematic | 136 |
| Sampling instant, model against lane, worst comparator | 2.50 ps | 0.51 ps | 0.35 ps | 0.79 ps | 3 ps | model and schematic | 136 |
| Trained rot, launch, step, tail | 23, 2, 22, 5 | 46, 7, 14, 8 | 32, 0, 16, 7 | 11, 0, 29, 12 | none | logic on the model | |
| Statistical eye height at 1e-12, comparator inputs | 62.6 mV | 83.4 mV | 85.7 mV | 15.7 mV | 30 mV at ss_hot and ss_cold | model | statistical |
| Statistical eye width at 1e-12 | 0.524 UI | 0.480 UI | 0.496 UI | 0.468 UI | 0.35 UI at ss_hot and ss_cold (stretch 0.5) | model | statistical |
| rck quarter-position error, 8 codes in all quadrants | 0.28 ps | 1.03 ps | 0.56 ps | 0.22 ps | 3 ps (own row) | schematic | 8 codes |
| Far level droop over 1024 far zeros, CTLE output | 0.08 % | 0.18 % | 0.18 % | 0.02 % | 1 % (own row) | schematic | 1152 |
| Far swing change between local 0 and 1 | 0.07 % | 0.27 % | 0.32 % | 0.07 % | 1 % (own row) | schematic | step |

The model's rates are estimates. They assume the CTLE's input-referred noise
from a `.noise` run (1.5 to 1.8 mV rms), 1.0 mV rms of comparator noise, 0.5
ps rms of random jitter and a duty residue of half a dcc step. The eye is low
at ff_cold because the residual echo at the sampling instants spreads over
55 mV there, against 27 to 37 mV at the other corners (no row holds the eye at
ff_cold). The model's eye figures above were made with the step table of
codes 8 to 24.

The logic bench (no corners) gave 0 failures in 7 cases and 0 unknown outputs
after reset. In the same run the planted logic fault (a PRBS7 checker tap one
bit off) and the planted circuit fault (the CTLE's ref branch capacitor a
decade small, which takes the model's eye height to 0 mV at ss_hot and
ss_cold) were both caught.

### How the codes are found

The lane bench first makes the model's block runs at its corner, builds the
model, and runs the logic's training (the RTL of `rtl/` in Icarus through
cocotb, two ends against each other) on that model: duty calibration, offset
calibration at mid, rotator training, echo calibration, bit slip and the far
end's training. The transistor deck then runs with every trim, rot, step,
tail, launch and dcc code from training, dac 0 and peak 2. The bench
compares the model with the transistor run on the same bits (eye height at
the comparator inputs, model noise off) and the model's sampling instants
with the lane's own.

### CPU

The table gives the CPU time of each bench at each corner in the same whole
run, with every run on its own core (lane and model block runs from the CPU
time that they print, the others from their run folders' times). The two
planted faults reran the model bench at ss_hot and ss_cold and the logic
bench, 8.6 minutes of wall time side by side. The lane holds 2,580 devices
and its deck costs about 4.5 CPU s a UI at tt (197 UI).

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lane, whole bench | 25.9 min | 24.6 min | 25.7 min | 33.3 min |
| lane, transistor deck alone | 15.5 min | 14.5 min | 15.5 min | 22.5 min (2 ps failed, 1.5 ps) |
| lane, model block runs | 9.5 min | 9.0 min | 9.2 min | 9.9 min |
| model, block runs | 9.3 min | 8.9 min | 9.3 min | 10.2 min |
| quadrature | about 4 min | about 4 min | about 4 min | about 4 min |
| ctle_cases | under 1 min | under 1 min | under 1 min | under 1 min |
| logic (no corners) | about 2 min | | | |

The whole `.ci/run` took 42.6 minutes of wall time and 187 CPU minutes
(204 and 226 in the two runs before), within the 45 minutes on 8 cores and
the 200 CPU minutes that a 2-core CI machine allows, but not the 30 minutes
aimed at. The lane bench misses its 20 CPU minutes a corner after three
recorded attempts (`doc/failures.rst`, section 8, and the pending list), and
the model bench its 8 minutes a corner. Device evaluation of the deck and
the model's block runs, which the lane, model and fault runs each repeat,
take most of it.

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
each at `CORNER=tt` unless another corner is given. `make crossed` runs every
block testbench at the eight crossed corners outside CI (about 60 minutes on
three cores, datasheet section 10).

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
