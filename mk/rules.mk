# Kit rule script tests

KIT_RULES_LOG := build/gds/kit_rules.log

.PHONY: test-rules check-kit-rules

test: test-rules check-kit-rules

test-rules:
	$(PYTHON) -m pytest -v tests/test_kit_rules.py

# Hold the drawn core to LU.b and the wide-line spaces
# signoff takes no command figures that skip $SIGNOFF_NETLIST, so this stands in
# for the rows lu_tie and wide_space of signoff/tidbuf_core.toml.
check-kit-rules: SHELL := /bin/bash
check-kit-rules: layout
	set -o pipefail; $(PYTHON) layout/kit_rules.py build/gds/tidbuf_core.gds tidbuf_core | tee $(KIT_RULES_LOG)
	awk '$$1 == "lu_tie_um" { found++; if ($$3 + 0 > 20) bad++ } \
	     $$1 == "wide_space_violations" { found++; if ($$3 + 0 != 0) bad++ } \
	     END { if (found != 2 || bad) { print "check-kit-rules: FAIL"; exit 1 } print "check-kit-rules: LU.b and wide-line spaces met" }' $(KIT_RULES_LOG)
