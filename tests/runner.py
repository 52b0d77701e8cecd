import shutil
import sys


def run(namespace, work):
    """Runs every test_ function of a test file in turn, then removes its scratch folder; exits 1 on a failure."""
    tests = [(name, item) for name, item in list(namespace.items()) if name.startswith("test_") and callable(item)]
    failed = 0
    try:
        for name, test in tests:
            try:
                test()
            except AssertionError as error:
                failed += 1
                print(f"FAIL {name}: {error}")
            else:
                print(f"ok   {name}")
    finally:
        shutil.rmtree(work)
    print(f"{len(tests) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
