# Known-answer tests of the measurement scripts
TEST_DECKS := $(wildcard tests/cases/*.sp)
TEST_LOGS := $(TEST_DECKS:tests/cases/%.sp=build/tests/%.log)

.PHONY: test
test: $(TEST_LOGS)
	tclsh tests/run.tcl

# ngspice can exit 0 after a failed command, so its log is searched too
build/tests/%.log: tests/cases/%.sp
	@mkdir -p build/tests
	cd build/tests && ngspice -b ../../tests/cases/$*.sp > $*.out 2>&1
	@if grep -i -E 'error|cannot|not found' build/tests/$*.out; then exit 1; fi
	mv build/tests/$*.out $@
