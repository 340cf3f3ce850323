# Kit rule script tests

.PHONY: test-rules

test: test-rules

test-rules:
	$(PYTHON) -m pytest -v tests/test_kit_rules.py
