# ----------------------------------------------------------------------------
# Makefile : Gemtwin lane builds, benches and checks
# ----------------------------------------------------------------------------

PYTHON ?= python3
, := ,
CORNER ?= tt
BLOCK   = $(PYTHON) -m gemtwin.block

.PHONY: deps lane lane-behavioural check test signoff channel reflection \
        clock divider rotator serializer txclock driver replica ctle ctle-cases \
        dac comparator retimer netlists model logic logic-reset flow quadrature crossed \
        offset glitch dac-bench rotator-bench wires duty

# ----------------------------------------------------------------------------
# Main jobs
# ----------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lane: deps
	$(PYTHON) benches/lane.py --corner $(CORNER) --eye build/lane/$(CORNER)/eye.png

lane-behavioural: deps
	$(PYTHON) benches/lane.py --behavioural --corner $(CORNER)

model: deps
	$(PYTHON) benches/model.py --corner $(CORNER)

quadrature: deps
	signoff sim signoff/gemtwin.toml quadrature --corner $(CORNER)

offset: deps
	signoff sim signoff/gemtwin.toml offset --corner $(CORNER)

glitch: deps
	signoff sim signoff/gemtwin.toml glitch --corner $(CORNER)

dac-bench: deps
	signoff sim signoff/gemtwin.toml dac --corner $(CORNER)

duty: deps
	signoff sim signoff/gemtwin.toml duty --corner $(CORNER)

rotator-bench: deps
	signoff sim signoff/gemtwin.toml rotator --corner $(CORNER)

# lane bench with its echo segment and model eye at every corner with the wires
# as built, the hybrid's doubled and the whole lane's doubled, about 6 CPU hours,
# outside CI
wires: deps
	$(PYTHON) -m gemtwin.wires $(if $(filter command line,$(origin CORNER)),--corner $(CORNER))

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

logic: deps
	$(PYTHON) benches/logic.py --trace doc/training_trace.png

# in compile order, because lane_tx.sv and lane_codes.sv hold the packages that
# lane.sv and engine.sv import
RTL_FILES = $(addprefix rtl/,sync_bit.sv crossing.sv prbs_word.sv decoders.sv \
            clock_detector.sv lane_tx.sv lane_rx.sv lane_codes.sv lane.sv engine.sv \
            gemtwin_logic.sv)

logic-reset:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset.vvp -s reset_top $(RTL_FILES) benches/rtl/reset_top.sv
	vvp -n build/logic/reset.vvp

# one lane hardened, then the 16-lane top, through the stock ORFS flow
flow: deps
	$(PYTHON) benches/flow.py

check: deps test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/gemtwin.toml

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

channel:
	$(PYTHON) -m gemtwin.channel --plot

reflection:
	$(PYTHON) -m gemtwin.channel --reflection

# ----------------------------------------------------------------------------
# Block testbenches (one corner, CORNER=tt by default)
# ----------------------------------------------------------------------------
# run_block: testbench, blocks, kit cells

run_block = $(BLOCK) benches/blocks/$(1).cir --corner $(CORNER) --cells $(2) \
            $(if $(3),--kit $(3)) --out build/blocks/$(1)/$(CORNER)

clock:
	$(call run_block,clock_front,clk_receiver$(,)clk_dcc$(,)clk_divider)

divider:
	$(call run_block,clk_divider,clk_divider)

rotator:
	$(PYTHON) benches/quadrature.py sweep --corner $(CORNER)

driver:
	$(call run_block,tx_driver,tx_driver,INVx4_ASAP7_75t_L)

replica:
	$(call run_block,tx_replica,tx_driver$(,)tx_replica$(,)rx_ctle$(,)channel,INVx4_ASAP7_75t_L)
	$(call run_block,hybrid_tail,tx_replica,INVx2_ASAP7_75t_L)

txclock:
	$(call run_block,tx_clock_buffer,tx_clock_buffer,INVx2_ASAP7_75t_L)

serializer:
	$(call run_block,tx_serializer,tx_serializer,INVx2_ASAP7_75t_L$(,)INVx3_ASAP7_75t_L$(,)DFFHQNx1_ASAP7_75t_L)
	$(call run_block,tx_serializer_late,tx_serializer,INVx2_ASAP7_75t_L$(,)INVx3_ASAP7_75t_L$(,)DFFHQNx1_ASAP7_75t_L)

ctle:
	$(call run_block,rx_ctle,rx_ctle)

ctle-cases:
	$(call run_block,ctle_local,rx_ctle)
	$(call run_block,ctle_longrun,rx_ctle)

dac:
	$(call run_block,rx_margin_dac,rx_ctle$(,)rx_margin_dac)

comparator:
	$(call run_block,rx_comparator,rx_comparator,INVx1_ASAP7_75t_L$(,)INVx2_ASAP7_75t_L$(,)DFFHQNx1_ASAP7_75t_L)
	$(call run_block,rx_cmp_trim,rx_comparator,INVx1_ASAP7_75t_L)

retimer:
	$(call run_block,rx_retimer,rx_retimer,INVx1_ASAP7_75t_L$(,)INVx2_ASAP7_75t_L)

# Crossed corners, outside CI
# BLOCK=target on the command line picks one block. BLOCK is also the block
# runner above, so only a command-line value is passed on.

crossed:
	$(PYTHON) -m gemtwin.crossed $(if $(filter command line,$(origin BLOCK)),--block $(BLOCK))

# ----------------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------------

netlists:
	$(PYTHON) tools/make_clk_rotator.py
	$(PYTHON) tools/make_rx_margin_dac.py
	$(PYTHON) -m gemtwin.channel
	$(PYTHON) tools/make_tx_clock_buffer.py
	$(PYTHON) tools/make_tx_serializer.py
