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
 code registers and decoders, training engine and eye scan on the
 configuration clock
```

## Results

The table gives the figures that the lane has met or measured so far, with
the specification's limit. "Schematic" means a transistor-level ngspice run of
the hand-written blocks with estimated wire loads (no layout exists); "model"
means the statistical model built from block runs at that corner. Rows that
are not met or not built yet are listed in `signoff/pending`, and the
datasheet (`doc/datasheet.rst`) has the block figures.

Every figure in the table comes from the whole CI run of 59860f3 below, on
this machine, on the netlists shipped now (the transistor figures are the
same as in the run of 56395be on the same netlists). The lane bench runs the whole
transistor lane through the channel on the codes that the logic trained on
the model at that corner. After 2.25 ns of settling the far end idles at
mid for 130 UI while this end sends PRBS7, which gives the echo residue, and
then both ends send PRBS7 for 144 UI. ngspice's devices
are noiseless in transient, so a run of a few hundred bits proves no low
error rate.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Source | Bits |
|---|---|---|---|---|---|---|---|
| PRBS7 errors received, both ways at once | 0 | 0 | 0 | 0 | 0 | schematic | 136 |
| PRBS7 errors at the far slicer, both ways at once | 0 | 0 | 0 | 0 | 0 | schematic | 136 to 144 |
| PRBS7 bits checked, received / sent | 136 / 144 | 136 / 136 | 136 / 144 | 136 / 136 | at least 127 | schematic | |
| Energy over 32 Gb/s, one end | 0.170 pJ/bit | 0.140 pJ/bit | 0.130 pJ/bit | 0.225 pJ/bit | 0.5 pJ/bit at tt (stretch 0.35) | schematic | 136 |
| Eye height at the comparator inputs, transistors / model | 165.8 / 160.0 mV | 176.5 / 178.5 mV | 191.1 / 190.3 mV | 153.2 / 150.6 mV | none | schematic and model | 136 |
| Model against transistors, eye height | 3.5 % | 1.2 % | 0.4 % | 1.7 % | 20 % | model and schematic | 136 |
| Sampling instant, model against lane, worst comparator | 0.10 ps | 0.25 ps | 0.34 ps | 0.24 ps | 3 ps | model and schematic | 136 |
| Trained rot, launch; step, fastgain, fasttime, slowgain, slowtime, tap, skewrise, skewfall (codes are retrained for each netlist) | 32, 5; 19, 8, 6, 6, 3, 0, 3, 3 | 32, 4; 8, 8, 5, 8, 3, 0, 1, 3 | 10, 0; 7, 9, 4, 10, 4, 0, 4, 3 | 23, 4; 24, 9, 4, 9, 5, 0, 7, 1 | none | logic on the model | |
| Statistical eye height at 1e-12, trained codes (model's best codes) | 99.9 (103.7) mV | 96.3 (103.9) mV | 113.8 (114.8) mV | 59.8 (70.8) mV | 30 mV at ss_hot and ss_cold | model | statistical |
| Statistical eye width at 1e-12, trained codes (model's best codes) | 0.580 (0.592) UI | 0.504 (0.480) UI | 0.372 (0.520) UI | 0.084 (0.528) UI | 0.35 UI at ss_hot and ss_cold (stretch 0.5) | model | statistical |
| Eye scan against the statistical eye at 1e-3, height (scan / statistical) | 0.9 % (150.0 / 148.7 mV) | 1.7 % (149.5 / 152.0 mV) | 0.9 % (171.0 / 172.5 mV) | 1.6 % (133.6 / 135.7 mV) | 20 % | model, engine in Icarus | 32,768 a point, 185 points |
| Eye scan against the statistical eye at 1e-3, width (scan / statistical) | 0.012 UI (0.744 / 0.756) | 0.005 UI (0.685 / 0.680) | 0.017 UI (0.643 / 0.660) | 0.010 UI (0.282 / 0.272) | 0.1 UI | model, engine in Icarus | 32,768 a point, 185 points |
| rck quarter-position error, 8 codes in all quadrants | 0.24 ps | 0.38 ps | 0.29 ps | 0.19 ps | 3 ps (own row) | schematic | 8 codes |
| Far level droop over 1024 far zeros, CTLE output | 0.08 % | 0.18 % | 0.18 % | 0.02 % | 1 % (own row) | schematic | 1152 |
| Far swing change between local 0 and 1 | 0.07 % | 0.27 % | 0.32 % | 0.07 % | 1 % (own row) | schematic | step |
| Comparator offset after trim, 16 seeds of 4 | 11.33 mV (missed) | | | | 10 mV at tt | schematic | 64 comparators |
| Comparator offset at trim 32, 16 seeds of 4 | 41.5 mV | | | | reported | schematic | 64 comparators |
| Margin DAC range, smaller sign, worst of 8 seeds | 102.8 mV | 99.3 mV | 93.1 mV | 104.9 mV | at least 75 mV | schematic | 256 codes |
| Margin DAC largest step, worst of 8 seeds | 1.61 mV | 1.47 mV | 1.54 mV | 1.70 mV | 2 mV | schematic | 256 codes |
| Clock faults while codes step with skewed pins | 0 | 0 | 0 | 0 | 0 | schematic | every carry |
| Duty error after duty calibration, 4 seeds | | 0.84 ps | 0.71 ps | | 2 ps at ss_hot and ss_cold (own row) | schematic | 4 seeds |
| UI width spread at the pad, 4 seeds, launch 0, 4, 7, trained width codes | | no figure (bench stops) | 26.3 ps (missed) | | 6.25 ps (own row) | schematic | 4 seeds |
| Pad edge-phase peak to peak, PRBS7, 4 seeds | | no figure | 13.2 ps (missed) | | 6.25 ps (own row) | schematic | 128 UI a seed |
| Echo residue at the lane's sampling instants, far end idle | 28.9 mV | 30.0 mV | 37.6 mV | 34.3 mV | 20 mV (missed, pending) | schematic | 130 |
| Model's residue on the same bits at the lane's instants, difference | 29.4 mV, 0.5 mV | 21.3 mV, 8.8 mV | 21.0 mV, 16.6 mV | 36.4 mV, 2.1 mV | 3 mV (own row, missed at ss_hot and ss_cold, pending) | model and schematic | 130 |
| Rotator largest step, 128 codes, nominal and 4 seeds | | 2.90 ps | 2.74 ps | | 3 ps, monotonic, 128 codes | schematic | one turn and the wrap, 5 runs |

The model's rates are estimates. They assume the CTLE's input-referred noise
from a `.noise` run (1.4 to 1.7 mV rms over the corners), 1.0 mV rms of
comparator noise, 0.5 ps rms of random jitter and a duty residue of half a
dcc step. The model's front-end runs drive the echo through the
serializer's own predriver, taken from the netlist, and its rotator table
comes from edges at least one 4 GHz period after each code change. The TX
clock buffer interpolates two phases of the divider's 4 GHz quadrature 1 UI
apart instead of five delay lines, a departure from the plan reviewed in
`doc/design_review.rst`, section 6.

The logic bench (no corners) gave 0 failures in 14 cases and 0 unknown
outputs, among them the replica optimum off the search grid, a best tap of
0, the per-lane PRBS seeds, the TX width step, a width step that cannot
succeed and the eye scan's counts against the model's rates. The planted faults are a PRBS7
checker tap one bit off (logic_failures), the CTLE's ref branch capacitor a
decade small (eye_height at ss_hot and ss_cold) and a margin DAC bus switch
on vdd (an own row that repeats dac_monotonic at tt). The layout fault waits
for the logic's flow, whose 16-lane top does not route yet (datasheet
section 6.1).

The echo residue misses its 20 mV at every corner. The lane trains its
replica codes on the model, whose residue misses the transistors' by 8.8 mV
at ss_hot and 16.6 mV at ss_cold, so the trained codes sit away from the
replica's best fit there. At tt and ff_cold the model agrees within 2.1 mV,
and the residue there is what the replica's terms leave of the line's
skin-effect tail (datasheet section 5.1). The offset row is missed because the offset bench
reads with the local PRBS7 on the replica at its reset codes, whose mission
mean at the CTLE output sits up to 9.75 mV from the idle level where the
trims are found (pending list).

### How the codes are found

The lane bench first makes the model's block runs at its corner (or reads
them, when the model bench at the same corner has made them already),
builds the model, and runs the logic's training (the RTL of `rtl/` in Icarus through
cocotb, two ends against each other) on that model: duty calibration, offset
calibration at mid, rotator training, echo calibration, bit slip and the far
end's training. The transistor deck then runs with every trim, rot,
launch, dcc and replica code from training, dac 0 and peak 2. After
settling the far end idles at mid for 130 local bits while this end sends
PRBS7, and the echo residue is read there at the lane's own sampling
instants. Then the far end starts its PRBS7 and the bits are counted. The bench
compares the model with the transistor run on the same bits (eye height at
the comparator inputs, model noise off) and the model's sampling instants
with the lane's own.

### CPU budget

The whole CI must stay within 330 CPU minutes and 60 minutes of wall time on
8 cores, since a later CI machine may have only 2 cores. The table gives the
share of each bench, every corner included, for the whole specification:
the parts built now, the rotator bench inside CI, the OpenROAD flow with its
layout fault and the eye scan. A bench is held to its share and a miss is
listed in `signoff/pending`.

| Bench | Runs | Share a run | Share in all |
|---|---|---|---|
| lane, with its echo segment and model block runs | 4 corners | 28 min | 112 min |
| model, with the eye scan | 4 corners | 8 min | 32 min |
| rotator, one turn and the wrap, nominal and 4 seeds | 2 corners | 13 min | 26 min |
| txwidth, 4 seeds | 2 corners | 8 min | 16 min |
| dac, 8 seeds | 4 corners | 3 min | 12 min |
| glitch | 4 corners | 2.5 min | 10 min |
| quadrature | 4 corners | 1.5 min | 6 min |
| offset, 16 seeds | tt | 5 min | 5 min |
| duty, 4 seeds | 2 corners | 1.5 min | 3 min |
| ctle_cases | 4 corners | 0.5 min | 2 min |
| logic | no corners | 3 min | 3 min |
| OpenROAD flow of the 16-lane logic | slow and fast | 20 min | 20 min |
| planted faults: CTLE (model at ss_hot and ss_cold), DAC (tt), logic, layout | 5 runs | | 27 min |
| pytest | | | 2 min |
| Total | | | 276 min |

### CPU

The lane and model benches at one corner share one set of block runs
(`gemtwin/model/cache.py`): the first to ask makes them and the other reads
the receiver from its file, and each prints `model_built_here`. In a
`signoff sim` run of the model bench at tt on the working tree, a second run
that read the first one's block runs gave the same figures in 6.3 CPU
minutes against 17.8 (both beside two flow runs on the same cores).

The table gives the CPU time of each bench at each corner as it printed it in
the whole CI run of 59860f3 below, with up to eight runs sharing the 8
cores. The model's figures are its printed `cpu_block_runs_s`, the sum of
its block runs, and `training_scan_cpu_s`, the logic's training and the eye
scan in Icarus (with the margin map at ss_hot).

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lane, whole bench | 25.3 min | 23.8 min | 24.8 min | 30.4 min |
| model, block runs | 8.7 min | 7.6 min | 7.9 min | 11.4 min |
| model, training and eye scan | 2.5 min | 3.2 min | 2.7 min | 2.8 min |
| rotator | | 12.4 min | 13.7 min | |
| txwidth | | stopped in its table deck | 26.1 min | |
| dac | 2.9 min | 2.8 min | 2.9 min | 3.0 min |
| glitch | 2.1 min | 1.9 min | 2.2 min | 2.2 min |
| quadrature | 1.2 min | 1.1 min | 1.2 min | 1.2 min |
| offset | 4.9 min | | | |
| duty | | 1.4 min | 1.4 min | |
| logic (no corners) | 4.4 min | | | |
| flow (no corners, 4 threads) | 44.5 min, stopped in the top's global routing | | | |

The whole `.ci/run` on a clean clone of 59860f3 (CI=true, empty HOME) ran
pytest (556 passed) and every bench, the flow included, and ended SIGNOFF
FAIL: with the CTLE's ref capacitor planted, the model bench stopped when it
found the statistical eye closed at the scan's ratio, so eye_height gave no
value instead of failing. `/usr/bin/time -v` gave 70.7 minutes of wall time
on 8 cores and 334.4 CPU minutes (19,847 s user, 217 s system), of which
the flow took 44.5. The model bench now keeps its eye figures when the scan
cannot be compared, and the flow bench stands outside the sign-off
configuration until the top routes (commit 9920ffc). The whole `.ci/run` on a clean clone of 9920ffc then ended SIGNOFF OPEN (exit 0) with pytest 556 passed, spec 33 of 44 items passed and every failing item on the pending list, and faults 3 of 3 caught. `/usr/bin/time -v` gave 68.8 minutes of wall time on 8 cores and 300.8 CPU minutes (17,972 s user, 74 s system).

The whole `.ci/run` on a clean clone of 6a12d5f (code registers in the
lanes, block runs shared) ended SIGNOFF OPEN (exit 0) with pytest 569
passed, spec 33 of 44 and every failing item on the pending list, and faults
3 of 3 caught, in 91.1 minutes of wall time and 390.4 CPU minutes. Every
bench printed about 1.6 times its CPU of the run of 9920ffc (dac 4.8 against
2.9 minutes, logic 538 s against 266, neither changed), so the machine ran
slower. The model bench read the lane bench's block runs at every corner and
took 6.7, 7.5, 6.6 and 6.8 CPU minutes at tt, ss_hot, ss_cold and ff_cold,
within its 8; the lane bench took 38.9, 36.3, 38.7 and 44.9.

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
each at `CORNER=tt` unless another corner is given, and so are the sign-off
benches `make offset`, `make glitch`, `make duty` and `make dac-bench`. `make
rotator-bench` runs the rotator bench of the sign-off with its four
mismatch seeds, and `make flow` the logic's OpenROAD flow (bench `flow`,
run folder `build/flow`). `make
wires` runs the lane bench, whose echo segment gives the residue, and the
model's eye at every corner with the wires as built, with the hybrid's wire
loads doubled and with every wire load doubled (about 6 CPU hours). `make crossed` runs every
block testbench at the eight crossed corners outside CI (about 60 minutes on
three cores, datasheet section 10).

## Tools

The project needs ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 PDK
under `PDK_ROOT`, Icarus Verilog 13 (`iverilog`, `vvp`), Python 3.11 with
NumPy, SciPy, scikit-rf, matplotlib, pytest and cocotb 2.1 (installed by the
make targets from `requirements.txt`), Yosys with read_slang and OpenROAD
with the OpenROAD-flow-scripts of its asap7 platform under `FLOW_HOME` (the
logic's flow), and `signoff`, the project's sign-off command. Only SIGNOFF PASS, the last line of `signoff run`, is signed off.
SIGNOFF OPEN means that every failing item stands on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, `lane.sp` above them, and the generated channel ladder |
| `rtl/` | the 16-lane logic in SystemVerilog |
| `benches/lane.py` | the lane testbench (bench `lane` of the sign-off) |
| `benches/model.py`, `benches/logic.py`, `benches/quadrature.py` | the model, logic and rotator quadrature benches |
| `benches/offset.py`, `benches/dac.py`, `benches/glitch.py`, `benches/rotator.py` | the comparator offset, margin DAC, clock glitch and rotator step benches, with mismatch seeds where the rows ask for them |
| `benches/blocks/` | block testbenches, whose bit stimuli `gemtwin/stimuli.py` expands at run time |
| `benches/flow.py`, `flow/` | the logic's flow bench, its script, ORFS configurations and SDC |
| `benches/rtl/` | Icarus testbench modules: the analog stand-in driven by the model, two ends against each other, the reset test |
| `benches/behavioural/` | behavioural stand-ins used to prove the lane testbench |
| `gemtwin/` | channel model, code maps, PRBS, bit comparison, measurements, plots and the training harness |
| `gemtwin/model/` | block runs, pulse responses, statistical eye and the bit-by-bit model |
| `tools/` | generators of the rotator, DAC, TX clock buffer and serializer netlists |
| `tests/` | pytest tests, their own inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration (`gemtwin.toml`), the specification's limits and the pending list |
| `doc/` | datasheet, design review record, design failures and plots |
