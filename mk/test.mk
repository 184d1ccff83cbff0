# ==============================================================================
# test.mk  Project tests with one closing line
# ==============================================================================

TEST_REPORT := $(BUILD)/tests/junit.xml

# Closing line from pytest's JUnit report. A skipped test could not run, so
# it counts as failed; expected misses (xfail) are counted apart.
define TEST_SUMMARY
import sys
import xml.etree.ElementTree as tree

passed = failed = expected = 0
for case in tree.parse(sys.argv[1]).iter("testcase"):
    kinds = {child.tag: child.get("type", "") for child in case}
    if "failure" in kinds or "error" in kinds:
        failed += 1
    elif kinds.get("skipped") == "pytest.xfail":
        expected += 1
    elif "skipped" in kinds:
        failed += 1
    else:
        passed += 1
line = f"tests: {passed} passed, {failed} failed"
print(line + (f", {expected} expected misses" if expected else ""))
sys.exit(1 if failed or not passed else 0)
endef
export TEST_SUMMARY

test: rtl netlists
	@mkdir -p $(dir $(TEST_REPORT))
	@rm -f $(TEST_REPORT)
	-@$(PYTHON) -m pytest -q -p no:cacheprovider --junitxml=$(TEST_REPORT) tests
	@test -s $(TEST_REPORT) || { echo "tests: no report from pytest"; exit 1; }
	@$(PYTHON) -c "$$TEST_SUMMARY" $(TEST_REPORT)
