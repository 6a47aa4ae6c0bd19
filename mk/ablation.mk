# Ablation of the compensation, outside CI: each variant is a patched copy of
# the sources under build/ablation, run through the stability bench on its
# schematics at both output voltages (vsel 0 for 1.2 V, 1 for 1.0 V).
# A variant that misses a row makes signoff exit 1, which must not stop the table.
ABLATION_VARIANTS := baseline ccf_out rcf_short cm2_out filter_out
ABLATION_CORNERS := tt fast_hot
ABLATION_SETTINGS := 0 1
ABLATION_SOURCES := Makefile xschem spice benches meas signoff mk tests tools layout

ablation_patch_baseline :=
ablation_patch_ccf_out := tests/faults/ccf_missing.patch
ablation_patch_rcf_short := tests/ablation/rcf_short.patch
ablation_patch_cm2_out := tests/ablation/cm2_out.patch
ablation_patch_filter_out := tests/ablation/filter_out.patch

.PHONY: ablation
ablation: $(ABLATION_VARIANTS:%=build/ablation/%/.netlist)
	rm -rf build/ablation/runs
	mkdir -p build/ablation/runs
	for setting in $(ABLATION_SETTINGS); do for variant in $(ABLATION_VARIANTS); do \
	  for corner in $(ABLATION_CORNERS); do echo $$variant $$corner $$setting; done; done; done | \
	  xargs -P 3 -n 3 sh -c 'cd build/ablation/$$0 && signoff sim signoff/skaldo.toml stability \
	    --schematic --corner $$1 --at vsel=$$2 --samples 0 --out ../runs/$$0_$$1_vsel$$2 \
	    > ../runs/$$0_$$1_vsel$$2.log 2>&1; true'
	for setting in $(ABLATION_SETTINGS); do \
	  tclsh tools/ablation/table.tcl build/ablation $$setting $(ABLATION_VARIANTS) -- $(ABLATION_CORNERS) \
	    | tee build/ablation/table_vsel$$setting.txt; done

# The copy is made afresh each time, so a stale patch never stacks
build/ablation/%/.netlist: FORCE
	rm -rf build/ablation/$*
	mkdir -p build/ablation/$*
	cp -r $(ABLATION_SOURCES) build/ablation/$*/
	$(if $(ablation_patch_$*),patch -p1 -d build/ablation/$* < $(ablation_patch_$*))
	$(MAKE) -C build/ablation/$* netlist
	touch $@

.PHONY: FORCE
FORCE:
