# Measurement script tests

.PHONY: test-post

test: test-post

test-post:
	$(PYTHON) -m pytest -q tests/test_post.py tests/test_psrr.py tests/test_loadstep.py tests/test_kick.py tests/test_modelfit.py tests/test_datasheet.py
