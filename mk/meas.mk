.PHONY: test-meas
test-meas:
	cd $(ROOT) && python3 -m pytest -q -p no:cacheprovider tests/test_*.py

test: test-meas
