# Source stamps of the documents

.PHONY: test-stamps

test: test-stamps

# Check the digest and the stamps, then the documents themselves
test-stamps:
	$(PYTHON) -m pytest -q tests/test_staleness.py
