CONFIG := signoff/weyhybrid.toml
PYTHON ?= python3
# the kit's layout scripts need the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIM := signoff sim $(CONFIG)
CORNERS_OP := ss_cold ff_hot
CYCLES ?= 128
DBFS ?= -6.02
# whole tone periods in the record; empty for those nearest 200 kHz
PERIODS ?=
# records at another level or tone keep their own plots
TONE_SUFFIX := $(if $(filter -6.02,$(DBFS)),,_$(subst -,m,$(DBFS))dbfs)$(if $(PERIODS),_$(PERIODS)periods)

.PHONY: all setup rtl gds test unit signoff typical crossed op noise tone tone-split overload power-down cal-sequence model-plot model-record dc-plot settling-plot flow layout-plot clean

all: rtl

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

LOGIC := rtl/capture.sv rtl/recombine.sv rtl/divider.sv rtl/calibration.sv rtl/decimator.sv rtl/weyhybrid_logic.sv

# rtl, the model and their benches must compile cleanly, and the logic must synthesise
rtl: build/rtl/codes_tb.vvp build/rtl/logic_tb.vvp build/rtl/model_tb.vvp build/rtl/synth.log

build/rtl/codes_tb.vvp: rtl/capture.sv rtl/recombine.sv benches/codes_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/logic_tb.vvp: $(LOGIC) model/weyhybrid_model.sv model/logic_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/model_tb.vvp: $(LOGIC) model/weyhybrid_model.sv model/model_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/synth.log: $(LOGIC)
	mkdir -p build/rtl
	yosys -q -p "read_slang $(LOGIC); hierarchy -check -top weyhybrid_logic; synth -top weyhybrid_logic -flatten; tee -o $@ stat" > /dev/null

# drawn blocks, and their extracted netlists with parallel fingers merged, which the benches simulate
gds: build/gds/residue_amp.gds build/extracted/residue_amp_merged.spice

build/gds/residue_amp.gds: layout/residue_amp.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/residue_amp.py $@

build/extracted/residue_amp_merged.spice: build/gds/residue_amp.gds spice/residue_amp.spice python/weyhybrid/fingers.py
	signoff extract signoff/residue_amp.toml residue_amp -D merged= --out build/signoff/extract
	$(PYTHON) python/weyhybrid/fingers.py build/extracted/residue_amp.spice $@

unit: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: gds
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

# the converter and its blocks at the typical corner; rows that wait for unbuilt parts are listed after
typical: setup rtl gds
	signoff run signoff/typical/typical.toml
	@echo "Still open (signoff/pending, key and reason):"
	@grep -v '^#' signoff/pending | sed '/^ *$$/d'

# each block's shortest bench at the crossings of process, supply, temperature and passives
crossed: gds
	signoff run signoff/crossed/crossed.toml

# operating points of every OTA in both phases
op:
	for corner in $(CORNERS_OP); do $(SIM) op_ota_int1 op_ota_int2 op_residue --corner $$corner --schematic; done

# a short record shows tracking only; its picture goes to doc/plots
# in-band noise of INT1, an estimate from .noise since transient devices are silent
noise:
	$(SIM) int1_noise --corner tt,ss_hot,ff_hot

tone: rtl gds
	WEYHYBRID_TONE_CYCLES=$(CYCLES) WEYHYBRID_TONE_DBFS=$(DBFS) WEYHYBRID_TONE_PERIODS=$(PERIODS) $(SIM) adc_tone --corner tt
	mkdir -p doc/plots
	$(PYTHON) benches/plot_tone.py build/signoff/weyhybrid.sim.adc_tone/spec/adc_tone/tt/samples.txt doc/plots/tone_tt_$(CYCLES)$(TONE_SUFFIX).png \
	  "whole circuit, extracted residue amplifier, tt, $(DBFS) dBFS tone, $(CYCLES) cycles"
	if [ $(CYCLES) -ge 512 ]; then $(PYTHON) benches/plot_tone.py build/signoff/weyhybrid.sim.adc_tone/spec/adc_tone/tt/samples.txt \
	  doc/plots/tone_spectrum_tt_$(CYCLES)$(TONE_SUFFIX).png "whole circuit, extracted residue amplifier, tt, $(DBFS) dBFS, $(CYCLES) samples" --spectrum; fi

# the last tone record split by the loop's equations, with G = 2 and each G given in GAINS
GAINS ?=
tone-split:
	$(PYTHON) benches/record_split.py build/signoff/weyhybrid.sim.adc_tone/spec/adc_tone/tt/samples.txt 2 $(GAINS)

# the whole circuit with the logic in the loop through overload and back, at the four locked corners
overload: rtl gds
	$(SIM) overload --corner tt,ss_hot,ss_cold,ff_hot

# the whole circuit into power-down and back, at the four locked corners
power-down: rtl gds
	$(SIM) power_down --corner tt,ss_hot,ss_cold,ff_hot --at wake=1

# the whole circuit through the start of a calibration, with the controls that the logic's RTL drives in Icarus
cal-sequence: rtl gds
	$(SIM) cal_sequence --corner tt
	mkdir -p doc/plots
	$(PYTHON) benches/plot_tone.py build/signoff/weyhybrid.sim.cal_sequence/spec/cal_sequence/tt/cal_sequence.txt doc/plots/cal_sequence_tt.png \
	  "whole circuit, extracted residue amplifier, tt, 16 + 24 cycles, controls from the logic's RTL" --calibration

# the model's calibrated spectrum at tt, with that corner's block runs
model-plot: rtl gds
	$(SIM) model --corner tt
	mkdir -p doc/plots
	$(PYTHON) benches/plot_model.py spectrum build/signoff/weyhybrid.sim.model/spec/model/tt/model_codes.txt doc/plots/model_spectrum_tt.png \
	  "model, tt block runs, -6 dBFS, 2^14 samples after calibration"

# the model with its noise off on the input of the 1024-cycle transistor tone, for the two SNDRs side by side
model-record: rtl gds
	WEYHYBRID_TONE_DBFS=$(DBFS) WEYHYBRID_TONE_PERIODS=$(PERIODS) $(SIM) model_record --corner tt

# mean code against DC input, transistors and model, from the adc_dc runs of the last make signoff
dc-plot:
	mkdir -p doc/plots
	$(PYTHON) benches/plot_model.py dc build/signoff/weyhybrid/spec/adc_dc doc/plots/dc_codes.png \
	  "adc_dc, signoff run, extracted residue amplifier"

# residue settling of the residue_step cases at both slow corners, extracted residue amplifier
settling-plot: gds
	$(SIM) residue_step --corner ss_hot,ss_cold
	mkdir -p doc/plots
	$(PYTHON) benches/plot_model.py settling build/signoff/weyhybrid.sim.residue_step/spec/residue_step doc/plots/residue_settling.png \
	  "residue_step, signoff sim, extracted residue amplifier"

# the logic through the stock OpenROAD flow alone, as make signoff runs it
flow: rtl
	$(SIM) flow --corner tt

# picture of the drawn residue amplifier for the datasheet
layout-plot: build/gds/residue_amp.gds
	$(KLAYOUT_PYTHON) layout/residue_amp.py build/gds/residue_amp.gds --png doc/plots/residue_amp_layout.png

clean:
	rm -rf build
