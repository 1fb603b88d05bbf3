# ------------------------------------------------------------------------------
# bomvar: every test function in tests/ asserts something
# ------------------------------------------------------------------------------
"""A test that asserts nothing passes whatever the code does (the review of the
first cut, F8).  Each test function must hold an assert, a pytest.raises, a
numpy.testing check or a call of a helper of this folder that asserts."""

import ast
import glob
import os

TESTS = os.path.dirname(os.path.abspath(__file__))
CHECKS = ("assert", "pytest.raises", "np.testing.", "assert_refused(", "figures(")


def test_every_test_function_asserts():
    bare = []
    files = sorted(glob.glob(os.path.join(TESTS, "test_*.py")))
    assert len(files) >= 8
    for path in files:
        tree = ast.parse(open(path, encoding="utf-8").read())
        for node in ast.walk(tree):
            if isinstance(node, ast.FunctionDef) and node.name.startswith("test"):
                body = ast.unparse(node)
                if not any(c in body for c in CHECKS):
                    bare.append(f"{os.path.basename(path)}::{node.name}")
    assert bare == []


def test_the_search_finds_a_bare_test():
    # The same search on a test that asserts nothing finds it.
    node = ast.parse("def test_bare():\n    x = 1\n").body[0]
    assert not any(c in ast.unparse(node) for c in CHECKS)
