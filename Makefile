# skaldo build: netlists, logic, tests and the main run
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := stage1 buffer stage2 pass divider trimdac levelshift calswitch sense vinok biasgate
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist clean enable signoff
.DELETE_ON_ERROR:

all: netlist layout

netlist: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist is checked for its subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o $(abspath build/netlist) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# Main job: the whole regulator from enable at typical
enable: all
	signoff sim signoff/skaldo.toml enable --corner tt --samples 0

# Every configuration, as CI runs it
signoff: all
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

clean:
	rm -rf build

# block fragments (logic, measurements)
-include mk/*.mk

# Regular schematics are typed out by scripts and committed with them
.PHONY: schematics
schematics:
	tclsh tools/schematic/divider.tcl
	tclsh tools/schematic/trimdac.tcl > tools/schematic/trimdac.txt
	for cell in levelshift calswitch trimdac vinok; do \
	  tclsh tools/schematic/mksch.tcl tools/schematic/$$cell.txt xschem/$$cell.sch; done
	tclsh tools/schematic/mkwired.tcl tools/schematic/biasgate.txt xschem/biasgate.sch

# Crossings of the ranges, outside CI: each block's shortest bench once
.PHONY: crossings
crossings: all
	signoff sim benches/crossings/crossings.toml levelshift calswitch dac sense trim stability bias enable \
	  -j $(shell nproc) --samples 0 --out build/crossings | tee build/crossings.log

# Runs recorded in the datasheet, outside CI: SOA warnings at fast_hot, EN high while VDDL ramps
.PHONY: records
# The SOA run's log holds tens of millions of warnings (about 4 GB), so it is
# summarised and removed.
SOA_LOG := build/records/soa/spec/enable/fast_hot_soa/run.log
records: all
	signoff sim benches/records/records.toml enable --corner fast_hot_soa --samples 0 --out build/records/soa | tee build/records-soa.log
	awk -f tools/soa_summary.awk $(SOA_LOG) | sort > build/records/soa_blocks.txt
	rm -f $(SOA_LOG)
	signoff sim benches/records/records.toml vddl_en --corner tt --samples 0 --out build/records/vddl_en | tee build/records-vddl_en.log

# Datasheet plots from the benches at typical; gnuplot-nox comes from the distribution
.PHONY: plots
PLOT_BENCHES := stability load_step dropout dac enable
plots: all
	command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive \
	  apt-get install -y -qq --no-install-recommends gnuplot-nox >/dev/null; }
	signoff sim signoff/skaldo.toml $(PLOT_BENCHES) --corner tt --samples 0 -j 5 --out build/plots
	tclsh tools/plots/data.tcl build/plots/spec build/plots/data
	gnuplot -e "data='build/plots/data'; out='doc'" tools/plots/plots.gp

# The datasheet's table of electrical characteristics, typed out from the
# values of the last `make signoff` (or CI's signoff run) in build/signoff
.PHONY: datasheet-table
datasheet-table:
	tclsh tools/datasheet/table.tcl build/signoff/skaldo/spec/values.csv tools/datasheet/rows.txt doc/datasheet.rst
