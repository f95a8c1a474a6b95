# OWN MEASURE OF LU.b AND THE WIDE-LINE SPACE RULES (needs the klayout Python module)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
RULES_GDS      ?= build/layout/mlrow.gds
RULES_TOP      ?= mlrow
RULES_REQUIRE  ?= LU.b,M1.e,M1.f,M2.e,M2.f

.PHONY: rules rules-test

rules: $(RULES_GDS)
	$(KLAYOUT_PYTHON) layout/rules.py --require $(RULES_REQUIRE) $(RULES_GDS) $(RULES_TOP)

rules-test:
	$(KLAYOUT_PYTHON) tests/rules_test.py
