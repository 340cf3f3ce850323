# Measurement script tests

.PHONY: test-post

test: test-post

test-post:
	$(PYTHON) -m pytest -q tests/test_post.py tests/test_modelfit.py tests/test_datasheet.py
