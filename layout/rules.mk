# OWN MEASURE OF LU.b AND THE WIDE-LINE SPACE RULES ON BOTH DRAWN ROWS AND THE SENSE AMPLIFIER (needs the klayout module)
RULES_ROWS    ?= mlrow mlrep mlsa
RULES_REQUIRE ?= LU.b,M1.e,M1.f,M2.e,M2.f

.PHONY: rules rules-test

rules:
	@status=0; for row in $(RULES_ROWS); do \
	    $(PYTHON_EXE) layout/rules.py --require $(RULES_REQUIRE) build/layout/$$row.gds $$row || status=1; \
	done; exit $$status

rules-test:
	$(PYTHON_EXE) tests/rules_test.py
